Ambraq pfd into the cp for the model: reset overlap and charge per cycle with ref and div aligned
* scripts/model_bench.py appends the analysis.

vsup vdd 0 {vdd}
vhalf half 0 {vdd/2}
ven en 0 {vdd}
vcode ctop 0 {vdd}
xbias en vbn vbcp vdd 0 bias

* ref and div at 50 MHz, aligned, 100 ps edges through 300 Ohm
vref refsrc 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rref refsrc ref 300
vdiv divsrc 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rdiv divsrc div 300

* pfd into the cp at code 32, cp into the loop filter with the estimated vctrl load
xdut ref div up dn upb dnb vdd 0 pfd
xcp up upb dn dnb en 0 0 0 0 0 ctop vbcp cpout vdd 0 cp
vcharge cpout vctrl 0
xlpf vctrl 0 lpf
cwire vctrl 0 0.35p
.ic v(vctrl)={vdd/2} v(xlpf.zero)={vdd/2}
