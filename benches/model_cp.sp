Ambraq cp, filter and vctrl loads for the model: Icp at each code of the table, off current, filter R C1 C2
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

* code bits from one code voltage, so that a single dc sweep steps the code
vcode code 0 32
bc0 c0 0 v = {vdd} * (floor(v(code) + 0.01) - 2 * floor(v(code) / 2 + 0.005))
bc1 c1 0 v = {vdd} * (floor(v(code) / 2 + 0.005) - 2 * floor(v(code) / 4 + 0.002))
bc2 c2 0 v = {vdd} * (floor(v(code) / 4 + 0.002) - 2 * floor(v(code) / 8 + 0.001))
bc3 c3 0 v = {vdd} * (floor(v(code) / 8 + 0.001) - 2 * floor(v(code) / 16 + 0.0005))
bc4 c4 0 v = {vdd} * (floor(v(code) / 16 + 0.0005) - 2 * floor(v(code) / 32 + 0.0002))
bc5 c5 0 v = {vdd} * (floor(v(code) / 32 + 0.0002) - 2 * floor(v(code) / 64 + 0.0001))

* up leg alone and down leg alone at the code; both legs off while enabled at code 32
xup hi 0 0 hi en c0 c1 c2 c3 c4 c5 vbcp o1 vdd 0 cp
xdn 0 hi hi 0 en c0 c1 c2 c3 c4 c5 vbcp o2 vdd 0 cp
xoff 0 hi 0 hi en 0 0 0 0 0 hi vbcp o3 vdd 0 cp

* filter alone, read from its impedance
vfilter filt 0 dc {vdd/2} ac 1
xlpf filt 0 lpf

* vctrl loads besides the ring: window comparators with the preset switch off, and a cp output
vwin vw 0 dc {vdd/2} ac 0
xwin vw 0 0 whi wlo vdd 0 vctrl_window
vcpl vc 0 dc {vdd/2} ac 0
xcpl 0 hi 0 hi en 0 0 0 0 0 hi vbcp vc vdd 0 cp
