Ambraq cp testbench: up and down current, mismatch over the vctrl range, off current, first cycle after enable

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
vm4 o4 o 0
vm5 o5 o 0
vm6 o6 o 0

* code 16: up leg alone, then down leg alone
vsup16 vdd16 0 {vdd}
xup16 hi 0 0 hi en 0 0 0 0 hi 0 vbcp o1 vdd16 0 cp
xdn16 0 hi hi 0 en 0 0 0 0 hi 0 vbcp o2 vdd 0 cp

* code 63
xup63 hi 0 0 hi en hi hi hi hi hi hi vbcp o3 vdd 0 cp
xdn63 0 hi hi 0 en hi hi hi hi hi hi vbcp o4 vdd 0 cp

* disabled, code 63, each leg asked on
xoffu hi 0 0 hi 0 hi hi hi hi hi hi vbcp o5 vdd 0 cp
xoffd 0 hi hi 0 0 hi hi hi hi hi hi vbcp o6 vdd 0 cp

* enable step at code 16, up leg on
vstep stepsrc 0 pulse(0 {vdd} 100n 100p 100p 10u 20u)
rstep stepsrc enstep 300
vm7 o7 o 0
xstep hi 0 0 hi enstep 0 0 0 0 hi 0 vbcp o7 vdd 0 cp

* loop filter alone, read from its impedance
vfilter filt 0 dc {vdd/2} ac 1
xlpf filt 0 lpf

.control
set num_threads=1
op
let icp_up_ua = i(vm1) * 1e6
let icp_dn_ua = -i(vm2) * 1e6
let icp63_up_ua = i(vm3) * 1e6
let icp63_dn_ua = -i(vm4) * 1e6
let off_up_na = abs(i(vm5)) * 1e9
let off_dn_na = abs(i(vm6)) * 1e9
let power16_uw = -i(vsup16) * v(vdd) * 1e6
let vbcp_v = v(vbcp)
print icp_up_ua icp_dn_ua icp63_up_ua icp63_dn_ua
print off_up_na off_dn_na power16_uw vbcp_v

* out from 0.25 to 0.75 of vdd, which is 0.3 to 0.9 V at 1.2 V
let sweep_lo = 0.25 * v(vdd)
let sweep_hi = 0.75 * v(vdd)
let sweep_step = 0.025 * v(vdd)
dc vout $&sweep_lo $&sweep_hi $&sweep_step
let up16 = i(vm1)
let dn16 = -i(vm2)
let up63 = i(vm3)
let dn63 = -i(vm4)
let mis16 = 200 * abs(up16 - dn16) / (up16 + dn16)
let mis63 = 200 * abs(up63 - dn63) / (up63 + dn63)
meas dc mismatch_pct max mis16
meas dc mismatch63_pct max mis63

print mismatch_pct mismatch63_pct

* C2 from the impedance at 500 MHz, C1 from 10 kHz, R from 5 MHz once C2 is taken off
ac dec 20 1k 1g
let yfilter = -i(vfilter)
let zfilter = mag(1 / yfilter)
meas ac zhigh find zfilter at=500meg
meas ac zlow find zfilter at=10k
let lpf_c2_pf = 1e12 / (2 * pi * 500e6 * zhigh)
let lpf_c1_pf = 1e12 / (2 * pi * 10e3 * zlow) - lpf_c2_pf
let zseries = 1 / (yfilter - 2 * pi * frequency * j(1) * lpf_c2_pf * 1e-12)
let rseries = real(zseries)
meas ac rzero find rseries at=5meg
let lpf_r_kohm = rzero / 1e3
print lpf_r_kohm lpf_c1_pf lpf_c2_pf

* charge of the first reference cycle after enable against the settled current, which shows
* whether the references stayed alive while en was low
tran 1n 600n
let istep = i(vm7)
meas tran ifinal avg istep from=500n to=600n
meas tran qfirst integ istep from=100n to=120n
let enable_first_cycle_pct = 100 * qfirst / (20n * ifinal)
print enable_first_cycle_pct
.endc
.end
