Ambraq loop bring-up with behavioural blocks swapped out one at a time
.include ../spice/behavioural.spice

* swap 0: behavioural oscillator, dividers, PFD and cp around the transistor filter
* swap 1: transistor cp and bias
* swap 2: transistor PFD
* swap 3: transistor dividers behind one divider buffer
* The whole transistor loop (swap 4) is the loop bench.
.param swap=0 ratio=10 band=6 icp=16 vc0=0.6 tref=3n
.param f0=500e6 kvco=200e6
.param behavioural_cp={swap < 1} behavioural_pfd={swap < 2} behavioural_div={swap < 3}
.param c0={floor(icp/1)-2*floor(icp/2)} c1={floor(icp/2)-2*floor(icp/4)} c2={floor(icp/4)-2*floor(icp/8)}
+ c3={floor(icp/8)-2*floor(icp/16)} c4={floor(icp/16)-2*floor(icp/32)} c5={floor(icp/32)-2*floor(icp/64)}
.param r0v={ratio==10 ? 1 : 0} r1v={ratio==12 ? 1 : 0}

vsupply vdd 0 {vdd}
vref refsource 0 pulse(0 {vdd} {tref} 100p 100p 9.9n 20n)
rref refsource ref 50
vicp0 icp0 0 {vdd*c0}
vicp1 icp1 0 {vdd*c1}
vicp2 icp2 0 {vdd*c2}
vicp3 icp3 0 {vdd*c3}
vicp4 icp4 0 {vdd*c4}
vicp5 icp5 0 {vdd*c5}
vr0 r0 0 {vdd*r0v}
vr1 r1 0 {vdd*r1v}
venable enable 0 {vdd}

* oscillator fitted to the ring bench
xvco vctrl vcoclk vdd 0 vco_behav f0={f0} kvco={kvco} vc0={vc0}

.if (behavioural_div)
xdivider vcoclk div vdd 0 div_behav n={ratio}
.else
xdiv2 vcoclk half vdd 0 div2
xdiv456 half r0 r1 div vdd 0 div456
.endif

.if (behavioural_pfd)
xpfd ref div up dn upb dnb vdd 0 pfd_behav
.else
xpfd ref div up dn upb dnb vdd 0 pfd
.endif

.if (behavioural_cp)
xcp up dn vctrl vdd 0 cp_behav icp={icp*1.25u}
.else
xbias enable vbn vbcp vdd 0 bias
xcp up upb dn dnb enable icp0 icp1 icp2 icp3 icp4 icp5 vbcp vctrl vdd 0 cp
.endif

xlpf vctrl 0 lpf
.ic v(vctrl)={vc0} v(xlpf.zero)={vc0}

.control
set num_threads=1
save v(ref) v(div) v(vcoclk) v(vctrl)
tran 10p 2u
wrdata loop.dat v(ref) v(div) v(vcoclk) v(vctrl)
.endc
.end
