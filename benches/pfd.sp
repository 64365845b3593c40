Ambraq pfd testbench: static offset and reset overlap in lock, a 1 ns lead both ways, cp and filter as load

vsup vdd 0 {vdd}
vhalf half 0 {vdd/2}
ven en 0 {vdd}
vcode ctop 0 {vdd}
xbias en vbn vbcp vdd 0 bias

* ref at 50 MHz, 100 ps edges, 300 Ohm source
vref refsrc 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rref refsrc ref 300

* div: three cycles in lock, one with ref 1 ns ahead, one with div 1 ns ahead
vdiv divsrc 0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0
+ 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0 66n 0 66.1n {vdd} 76n {vdd} 76.1n 0
+ 84n 0 84.1n {vdd} 94n {vdd} 94.1n 0)
rdiv divsrc div 300

* pfd into the cp at code 16, cp into the loop filter
xdut ref div up dn upb dnb vdd 0 pfd
xcp up upb dn dnb en 0 0 0 0 ctop 0 vbcp cpout vdd 0 cp
vcharge cpout vctrl 0
xlpf vctrl 0 lpf
* estimated vctrl load of the varactors, comparators and preset switch
cwire vctrl 0 0.35p
.ic v(vctrl)={vdd/2} v(xlpf.zero)={vdd/2}

.control
set num_threads=1
tran 5p 100n

let upx = v(up) - v(half)
let dnx = v(dn) - v(half)
let upbx = v(upb) - v(half)

* lock: cycle at 45 ns
meas tran lock_ur when upx=0 rise=1 td=44n
meas tran lock_uf when upx=0 fall=1 td=44n
meas tran lock_dr when dnx=0 rise=1 td=44n
meas tran lock_df when dnx=0 fall=1 td=44n
meas tran lock_ubf when upbx=0 fall=1 td=44n

* ref ahead: cycle at 65 ns
meas tran lead_ur when upx=0 rise=1 td=64n
meas tran lead_uf when upx=0 fall=1 td=64n
meas tran lead_dr when dnx=0 rise=1 td=64n
meas tran lead_df when dnx=0 fall=1 td=64n

* div ahead: cycle at 84 ns
meas tran lag_ur when upx=0 rise=1 td=83n
meas tran lag_uf when upx=0 fall=1 td=83n
meas tran lag_dr when dnx=0 rise=1 td=83n
meas tran lag_df when dnx=0 fall=1 td=83n

* charge into the filter: the second and third lock cycles, then the lead cycle
meas tran lock_charge integ i(vcharge) from=24n to=64n
meas tran lead_charge integ i(vcharge) from=64n to=84n

let lock_start = lock_ur
if lock_dr > lock_ur
  let lock_start = lock_dr
end
let lock_end = lock_uf
if lock_df < lock_uf
  let lock_end = lock_df
end
let overlap_ns = (lock_end - lock_start) * 1e9
let lock_up_ns = (lock_uf - lock_ur) * 1e9
let lock_dn_ns = (lock_df - lock_dr) * 1e9
let skew_ps = (lock_ubf - lock_ur) * 1e12

let lead_up_ns = (lead_uf - lead_ur) * 1e9
let lead_dn_ns = (lead_df - lead_dr) * 1e9
let lead_diff_ns = lead_up_ns - lead_dn_ns
let lag_up_ns = (lag_uf - lag_ur) * 1e9
let lag_dn_ns = (lag_df - lag_dr) * 1e9
let lag_diff_ns = lag_dn_ns - lag_up_ns

* the 1 ns lead calibrates the current, so the lock charge a cycle reads as a phase offset
let cycle_charge = lock_charge / 2
let icp_pulse_ua = (lead_charge - cycle_charge) / 1e-9 * 1e6
let phase_offset_ps = cycle_charge / (icp_pulse_ua * 1e-6) * 1e12
let offset_ps = abs(phase_offset_ps)

* a 1 ns lead must show as 0.8 to 1.2 ns more on the right output
let up_ok = 0
if lead_diff_ns > 0.8
  if lead_diff_ns < 1.2
    let up_ok = 1
  end
end
let dn_ok = 0
if lag_diff_ns > 0.8
  if lag_diff_ns < 1.2
    let dn_ok = 1
  end
end

print overlap_ns lock_up_ns lock_dn_ns skew_ps
print lead_up_ns lead_dn_ns lead_diff_ns lag_up_ns lag_dn_ns lag_diff_ns
print icp_pulse_ua phase_offset_ps offset_ps
print up_ok dn_ok
.endc
.end
