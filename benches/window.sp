Window testbench: trip points on a slow vctrl ramp, preset into 32 pF, kickback

* rppd bodies inside the cells sit on the substrate net

vsup vdd 0 {vdd}
vsup2 vdd2 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk clksrc clk 300

* trip points: vctrl ramps at 50 mV/us through 10k onto 32 pF
vramp ramp 0 pwl(0 {0.25*vdd} 0.2u {0.25*vdd} {0.2u+0.09*vdd/50k} {0.34*vdd}
+ {0.5u+0.09*vdd/50k} {0.66*vdd} {0.5u+0.19*vdd/50k} {0.76*vdd})
rramp ramp vctrl 10k
cramp vctrl 0 32p
xtrip vctrl clk 0 vhi vlo vdd 0 vctrl_window

* preset into 32 pF from 0, then kickback on the held node
vpre pre 0 pwl(0 0 1u 0 1.0001u {vdd} 2u {vdd} 2.0001u 0)
rpre pre preset 300
cpre vhold 0 32p
rhold vhold 0 1e12
xpre vhold clk preset vhi2 vlo2 vdd2 0 vctrl_window

* kickback onto a loop-filter-like node: C2 1 pF, then 20k and 32 pF
cc2 vfilt 0 1p
rfilt vfilt vc1 20k
cc1 vc1 0 32p
rc1 vc1 0 1e12
xfilt vfilt clk preset vhi3 vlo3 vdd2 0 vctrl_window

* vctrl load of the comparators and the preset switch, at vmid
vload vload 0 dc {0.458333*vdd} ac 1
xload vload clk 0 vhi4 vlo4 vdd2 0 vctrl_window

* Gear integration: with the trapezoidal rule the ss run stopped at 2.73 us on a timestep too
* small at clk
.option method=gear

* both held nodes start empty
.ic v(vhold)=0 v(vfilt)=0 v(vc1)=0

.control
set num_threads=1
ac lin 1 2meg 2meg
let vctrl_load_ff = imag(-i(vload))/(2*pi*2e6)*1e15
print vctrl_load_ff
tran 0.1n 5.4u
meas tran vsupply avg v(vdd) from=0.1u to=0.2u
meas tran isup avg i(vsup) from=0.1u to=0.2u
meas tran thi when v(vhi)=0.55 rise=last
meas tran tlo when v(vlo)=0.55 fall=last
meas tran vhitrip find v(vctrl) at=thi
meas tran vlotrip find v(vctrl) at=tlo
meas tran vpreset find v(vhold) at=2u
meas tran vpresetc1 find v(vc1) at=2u
meas tran kmax max v(vhold) from=3u to=3.02u
meas tran kmin min v(vhold) from=3u to=3.02u
meas tran kfmax max v(vfilt) from=3u to=3.02u
meas tran kfmin min v(vfilt) from=3u to=3.02u
meas tran hold1 avg v(vhold) from=2.5u to=2.52u
meas tran hold2 avg v(vhold) from=4.5u to=4.52u
let vhi_trip_v = vhitrip
let vlo_trip_v = vlotrip
let preset_v = vpreset
let preset_c1_v = vpresetc1
let kick_mv = (kmax - kmin) * 1e3
let kick_c2_mv = (kfmax - kfmin) * 1e3
let leak_na = (hold2 - hold1) / 2e-6 * 32e-12 * 1e9
let power_uw = -isup * vsupply * 1e6
print vhi_trip_v
print vlo_trip_v
print preset_v
print preset_c1_v
print kick_mv
print kick_c2_mv
print leak_na
print power_uw
.endc

.end
