Ambraq closed loop on transistors
.include ../spice/ring.spice
.include ../spice/ambraq_top.spice

* preset codes (defaults; loop_bench.py appends the corner's own)
.param ratio=10 band=6 icp=16 vc0=0.6 tref=1.5n tcp=30n

.include loop_fixture.sp

* start: filter at the preset vctrl, ring kicked off balance
.ic v(xtop.vctrl)={vc0} v(xtop.xlpf.zero)={vc0} v(xtop.s1p)={vdd-0.5} v(xtop.s1n)={vdd}
* cp pass logic as it stands with en low; without it the operating point at ss does not converge
.ic v(xtop.xcp.enb)={vdd} v(xtop.xcp.ub)={vdd} v(xtop.xcp.db)={vdd} v(xtop.xcp.ux)=0 v(xtop.xcp.dx)=0 v(xtop.xcp.udb)={vdd} v(xtop.xcp.ddb)={vdd}
.ic v(xtop.xcp.uon)=0 v(xtop.xcp.don)=0 v(xtop.xcp.uonb)={vdd} v(xtop.xcp.donb)={vdd} v(xtop.xcp.ucut)=0 v(xtop.xcp.dcut)=0 v(xtop.xcp.ucutb)={vdd} v(xtop.xcp.dcutb)={vdd}

.control
set num_threads=1
save v(ref) v(div) v(ph0) v(xtop.vctrl)
tran 10p 2u
wrdata loop.dat v(ref) v(div) v(ph0) v(xtop.vctrl)
rusage totaltime
.endc
.end
