Ambraq closed loop on transistors
.include ../spice/ambraq_top.spice

* preset codes (defaults; loop_bench.py appends the corner's own)
.param ratio=10 band=6 icp=16 vc0=0.6 tref=1.5n tcp=30n

.include loop_fixture.sp

* start: filter at the preset vctrl, ring kicked off balance
.ic v(xtop.vctrl)={vc0} v(xtop.xlpf.zero)={vc0} v(xtop.s1p)={vdd-0.5} v(xtop.s1n)={vdd}

.control
set num_threads=1
save v(ref) v(div) v(ph0) v(xtop.vctrl)
tran 10p 2u
wrdata loop.dat v(ref) v(div) v(ph0) v(xtop.vctrl)
rusage totaltime
.endc
.end
