Ambraq pfd into the cp at the loop's Icp code and vctrl, for the agreement bench's model run
* scripts/agree_bench.py appends the analysis and the code and vctrl parameters.

.param icp=16 vc0=0.6
.param c0={floor(icp/1)-2*floor(icp/2)} c1={floor(icp/2)-2*floor(icp/4)} c2={floor(icp/4)-2*floor(icp/8)}
+ c3={floor(icp/8)-2*floor(icp/16)} c4={floor(icp/16)-2*floor(icp/32)} c5={floor(icp/32)-2*floor(icp/64)}

vsup vdd 0 {vdd}
ven en 0 {vdd}
xbias en vbn vbcp vdd 0 bias

* code bits
vicp0 icp0 0 {vdd*c0}
vicp1 icp1 0 {vdd*c1}
vicp2 icp2 0 {vdd*c2}
vicp3 icp3 0 {vdd*c3}
vicp4 icp4 0 {vdd*c4}
vicp5 icp5 0 {vdd*c5}

* ref at 50 MHz, 100 ps edges, 300 Ohm source
vref refsrc 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rref refsrc ref 300

* div: three cycles in lock, one with ref 1 ns ahead, one in lock, one with div 1 ns ahead and one
* in lock, so that each measured cycle starts 18 ns after any step of vctrl
vdiv divsrc 0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0
+ 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0 66n 0 66.1n {vdd} 76n {vdd} 76.1n 0
+ 85n 0 85.1n {vdd} 95n {vdd} 95.1n 0 104n 0 104.1n {vdd} 114n {vdd} 114.1n 0
+ 125n 0 125.1n {vdd})
rdiv divsrc div 300

* pfd into the cp, cp into the loop filter
xdut ref div up dn upb dnb vdd 0 pfd
xcp up upb dn dnb en icp0 icp1 icp2 icp3 icp4 icp5 vbcp cpout vdd 0 cp
vcharge cpout vctrl 0
xlpf vctrl 0 lpf
* estimated vctrl load of the varactors, comparators and preset switch
cwire vctrl 0 0.35p
.ic v(vctrl)={vc0} v(xlpf.zero)={vc0}
