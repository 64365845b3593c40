Ambraq loop settling with behavioural oscillator and dividers
.include ../spice/behavioural.spice

* preset codes and oscillator fit (defaults; loop_bench.py appends the corner's own)
.param ratio=10 band=6 icp=16 vc0=0.6 tref=1.5n tcp=30n f0=500e6 kvco=250e6 cvctrl=350f ddelay=1p dedge=30p

.include loop_sources.sp

* the analog top on transistors, less the ring, its buffers, the dividers and the duty detectors.
* The four detectors on ref moved the offset by 0.74 ps at tt and tripled the run (doc/loop.rst).
xbias bias_en vbn vbcp vdd 0 bias
xpfd ref div up dn upb dnb vdd 0 pfd
xcp up upb dn dnb cp_en icp0 icp1 icp2 icp3 icp4 icp5 vbcp vctrl vdd 0 cp
xlpf vctrl 0 lpf
xwindow vctrl ref vc_preset vhi vlo vdd 0 vctrl_window

* oscillator and dividers fitted at the corner: ph0 stands for the ring's output
xvco vctrl ph0 div vdd 0 vco_div_behav f0={f0} kvco={kvco} vc0={vc0} cin={cvctrl} n={ratio}
+ ddelay={ddelay} dedge={dedge}

* estimated wire loads of the top on the nets kept here
cw_vctrl vctrl 0 20f
cw_vbn vbn 0 30f
cw_vbcp vbcp 0 10f
cw_div div 0 10f
cw_up up 0 3f
cw_dn dn 0 3f

.ic v(vctrl)={vc0} v(xlpf.zero)={vc0}
* cp pass logic as it stands with en low; without it the operating point at ss does not converge
.ic v(xcp.enb)={vdd} v(xcp.ub)={vdd} v(xcp.db)={vdd} v(xcp.ux)=0 v(xcp.dx)=0 v(xcp.udb)={vdd} v(xcp.ddb)={vdd}
.ic v(xcp.uon)=0 v(xcp.don)=0 v(xcp.uonb)={vdd} v(xcp.donb)={vdd} v(xcp.ucut)=0 v(xcp.dcut)=0 v(xcp.ucutb)={vdd} v(xcp.dcutb)={vdd}

.control
set num_threads=1
save v(ref) v(div) v(ph0) v(vctrl)
tran 10p 4u 0 100p
wrdata loop.dat v(ref) v(div) v(ph0) v(vctrl)
rusage totaltime
.endc
.end
