* phase_buffer trim range and LSB in duty at the corner's frequency, power and large-signal load

.param fin = {50e6*ratio}
.param period = {1/fin}
.param settle = {5*period}
.param periods = 8

* The control section reads the parameters from these nodes
vfin fin 0 {fin}
vsettle settle 0 {settle}
vperiods periods 0 {periods}

* supply and bias
vsup vdd 0 {vdd}
xbias vdd vbn vbcp vdd 0 bias

* Ring node pair: 0.45 V peak to peak on each node about vdd - 0.3 V, through an rppd of the new
* ring's load (0.4 of today's RL unit), one pair of resistors a cell
vsp sp 0 sin({vdd-0.3} 0.225 {fin} 0 0 0)
vsn sn 0 sin({vdd-0.3} -0.225 {fin} 0 0 0)
.subckt ringpair sp sn inp inn
xrp sp ap 0 rppd w=1u l=2.2u b=0 m=1
xrn sn an 0 rppd w=1u l=2.2u b=0 m=1
vip ap inp 0
vin an inn 0
.ends

* Signed trim code as the logic drives it: t5 is the sign (0 raises the duty), t4..t0 the magnitude
.subckt code t0 t1 t2 t3 t4 t5 value=0
.param mag={abs(value)}
v0 t0 0 {vdd*(mag - 2*floor(mag/2))}
v1 t1 0 {vdd*(floor(mag/2) - 2*floor(mag/4))}
v2 t2 0 {vdd*(floor(mag/4) - 2*floor(mag/8))}
v3 t3 0 {vdd*(floor(mag/8) - 2*floor(mag/16))}
v4 t4 0 {vdd*floor(mag/16)}
v5 t5 0 {value < 0 ? vdd : 0}
.ends

.subckt phyload out
xc out 0 cap_cmim w=5.77u l=5.77u m=1
cw out 0 10f
.ends

* Seven cells: outp at the codes the figures read, outn at code 0 in every cell. The cell at code 0
* has its own supply, for its power.
.subckt trimcell sp sn outp outn vbn vdd value=0
xr sp sn inp inn ringpair
xc tp0 tp1 tp2 tp3 tp4 tp5 code value={value}
xb inp inn outp outn tp0 tp1 tp2 tp3 tp4 tp5 0 0 0 0 0 0 vbn vdd 0 phase_buffer
xlp outp phyload
xln outn phyload
.ends
vdd0 vdd0 0 {vdd}
xm31 sp sn om31 on1 vbn vdd trimcell value=-31
xm1 sp sn om1 on2 vbn vdd trimcell value=-1
x0 sp sn o0 on3 vbn vdd0 trimcell value=0
xp1 sp sn op1 on4 vbn vdd trimcell value=1
xp15 sp sn op15 on5 vbn vdd trimcell value=15
xp16 sp sn op16 on6 vbn vdd trimcell value=16
xp31 sp sn op31 on7 vbn vdd trimcell value=31

.save v(vdd) v(fin) v(settle) v(periods) v(om31) v(om1) v(o0) v(op1) v(op15) v(op16) v(op31) v(on1) v(on2) v(on3) v(on4) v(on5) v(on6) v(on7)
+ v(x0.inp) i(vdd0) i(v.x0.xr.vip)
.tran {period/200} {settle + (periods + 1)*period} 0 {period/200}

.control
set num_threads=1
run
let tstart = v(settle)[0]
let n = v(periods)[0]
let half = v(vdd)[0]/2
let vsupply = v(vdd)[0]
let f = v(fin)[0]
let tend = tstart + n/f

* Duty of each output over the measured periods: the mean of the first and last high times
* against the mean period, each high time from a rising vdd/2 crossing to the falling one after it.
* The crossings of the previous output are dropped first, so a failed measure leaves no duty.
foreach out om31 om1 o0 op1 op15 op16 op31 on1 on2 on3 on4 on5 on6 on7
  unlet ra rb fa fb
  meas tran ra when v($out)=$&half rise=1 td=$&tstart
  meas tran rb when v($out)=$&half rise=$&n td=$&tstart
  meas tran fa when v($out)=$&half fall=1 td=$&ra
  meas tran fb when v($out)=$&half fall=1 td=$&rb
  let duty_{$out} = 100*(fa - ra + fb - rb)/2/((rb - ra)/(n - 1))
end

let duty_code0_pct = duty_o0
print duty_code0_pct
let duty_plus31_pct = duty_op31
print duty_plus31_pct
let duty_minus31_pct = duty_om31
print duty_minus31_pct

* Range is the whole span of the code. The LSB is the largest of the steps about code 0 on either
* sign, the carry into the top bit, and the mean step over the span. Larger and smaller of two
* values are (a + b + |a - b|)/2 and (a + b - |a - b|)/2, each under a new name, so a duty that a
* failed measure left undefined leaves the figure undefined too.
let trim_range_pct = duty_op31 - duty_om31
print trim_range_pct
let step_up = abs(duty_op1 - duty_o0)
let step_down = abs(duty_o0 - duty_om1)
let step_carry = abs(duty_op16 - duty_op15)
let step_mean = trim_range_pct/62
let step_a = (step_up + step_down + abs(step_up - step_down))/2
let step_b = (step_carry + step_mean + abs(step_carry - step_mean))/2
let trim_lsb_pct = (step_a + step_b + abs(step_a - step_b))/2
print trim_lsb_pct

* outn sits at code 0 in every cell, so its spread is what one phase's code does to the other
let high2 = (duty_on1 + duty_on2 + abs(duty_on1 - duty_on2))/2
let low2 = (duty_on1 + duty_on2 - abs(duty_on1 - duty_on2))/2
let high3 = (high2 + duty_on3 + abs(high2 - duty_on3))/2
let low3 = (low2 + duty_on3 - abs(low2 - duty_on3))/2
let high4 = (high3 + duty_on4 + abs(high3 - duty_on4))/2
let low4 = (low3 + duty_on4 - abs(low3 - duty_on4))/2
let high5 = (high4 + duty_on5 + abs(high4 - duty_on5))/2
let low5 = (low4 + duty_on5 - abs(low4 - duty_on5))/2
let high6 = (high5 + duty_on6 + abs(high5 - duty_on6))/2
let low6 = (low5 + duty_on6 - abs(low5 - duty_on6))/2
let high7 = (high6 + duty_on7 + abs(high6 - duty_on7))/2
let low7 = (low6 + duty_on7 - abs(low6 - duty_on7))/2
let partner_shift_pct = high7 - low7
print partner_shift_pct

* supply power of the cell at code 0 over the measured periods
meas tran supply avg i(vdd0) from=$&tstart to=$&tend
let power_uw = -1e6*supply*vsupply
print power_uw

* Node swing, and the capacitance of the fundamental that one ring node sees at this swing, from the
* input current and node voltage over exactly the measured periods
meas tran node_max max v(x0.inp) from=$&tstart to=$&tend
meas tran node_min min v(x0.inp) from=$&tstart to=$&tend
let node_swing_v = node_max - node_min
print node_swing_v
let w = 2*pi*f
let icos = i(v.x0.xr.vip)*cos(w*time)
let isin = i(v.x0.xr.vip)*sin(w*time)
let vcos = v(x0.inp)*cos(w*time)
let vsin = v(x0.inp)*sin(w*time)
meas tran ic integ icos from=$&tstart to=$&tend
meas tran is integ isin from=$&tstart to=$&tend
meas tran vc integ vcos from=$&tstart to=$&tend
meas tran vs integ vsin from=$&tstart to=$&tend
let input_swing_ff = 1e15*(ic*vs - is*vc)/(vc^2 + vs^2)/w
print input_swing_ff
.endc
.end
