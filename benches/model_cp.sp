Ambraq cp, filter and vctrl loads for the model: Icp at code 32, off current, filter R C1 C2
* scripts/model_bench.py appends the analyses.

vsup vdd 0 {vdd}
vhi hisrc 0 {vdd}
rhi hisrc hi 300
ven ensrc 0 {vdd}
ren ensrc en 300
xbias en vbn vbcp vdd 0 bias

* out held by one swept source, each cp read through its own 0 V source
vout o 0 {vdd/2}
vm1 o1 o 0
vm2 o2 o 0
vm3 o3 o 0

* code 32: up leg alone, down leg alone, both legs off while enabled
xup hi 0 0 hi en 0 0 0 0 0 hi vbcp o1 vdd 0 cp
xdn 0 hi hi 0 en 0 0 0 0 0 hi vbcp o2 vdd 0 cp
xoff 0 hi 0 hi en 0 0 0 0 0 hi vbcp o3 vdd 0 cp

* filter alone, read from its impedance
vfilter filt 0 dc {vdd/2} ac 1
xlpf filt 0 lpf

* vctrl loads besides the ring: window comparators with the preset switch off, and a cp output
vwin vw 0 dc {vdd/2} ac 0
xwin vw 0 0 whi wlo vdd 0 vctrl_window
vcpl vc 0 dc {vdd/2} ac 0
xcpl 0 hi 0 hi en 0 0 0 0 0 hi vbcp vc vdd 0 cp
