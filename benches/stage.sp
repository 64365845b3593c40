Ambraq ring_stage gain, swing and tail bias

* supply and bias
vsup vdd 0 {vdd}
vdut vddut vdd 0
xbias vdd vbn vbcp vdd 0 bias

* driving stage, one input swept about the output common mode, both through one RL unit
.param vcm={vdd*(1 - 0.25/1.2)}
vcm dn 0 {vcm}
vdif dp dn 0
xrp dp drvp 0 rppd w=1u l=5.5u b=0 m=1
xrn dn drvn 0 rppd w=1u l=5.5u b=0 m=1
xdrv drvp drvn inp inn vmid 0 0 0 0 0 0 vbn vdd 0 ring_stage
vmid vmid 0 {vdd/2}

* stage under test with its own supply branch
xdut inp inn outp outn vmid 0 0 0 0 track fast vbn vddut 0 ring_stage

* track rises slowly, then falls with fast asserted
vtrack track 0 pwl(0 0 1u 0 1.0002u {vdd} 72u {vdd} 72.0002u 0)
vfast fast 0 pwl(0 0 70u 0 70.0002u {vdd})

* next stage and two buffer inputs on each output
xnext outp outn nextp nextn vmid 0 0 0 0 0 0 vbn vdd 0 ring_stage
xbufp outp outn bufp 0 0 0 0 0 0 vbn vdd 0 cml2cmos
xbufn outn outp bufn 0 0 0 0 0 0 vbn vdd 0 cml2cmos
xcbp bufp 0 cap_cmim w=5.77u l=5.77u m=1
xcbn bufn 0 cap_cmim w=5.77u l=5.77u m=1

.control
set num_threads=1

* Results that outlive an analysis must exist before the first one.
let itail_ua = -1
let headroom_v = -1
let vbn_v = -1
let vout_cm_v = -1
let a0 = -1
let swing_v = -1

* tail current and tail drain voltage at balance
op
let itail_ua = -1e6*i(vdut)
let headroom_v = v(xdut.tail)
let vbn_v = v(vbn)
let vout_cm_v = v(outp)

* gain at the balanced point, swing fully switched
dc vdif -0.3 0.3 0.002
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let gain = deriv(vout)/deriv(vin)
meas dc gain0 find gain at=0
meas dc outmax max v(outp)
meas dc outmin min v(outp)
let a0 = gain0
let swing_v = outmax - outmin

* tracking gate: starved rise, fast fall
tran 20n 73u 0 50n
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
let tg = v(xdut.tg)
meas tran rise_start when tg=$&low rise=1
meas tran rise_end when tg=$&high rise=1
meas tran fall_start when tg=$&high fall=1
meas tran fall_end when tg=$&low fall=1
let ramp_us = (rise_end - rise_start)*1e6
let fast_ns = (fall_end - fall_start)*1e9

echo a0 = $&a0
echo swing_v = $&swing_v
echo itail_ua = $&itail_ua
echo headroom_v = $&headroom_v
echo vbn_v = $&vbn_v
echo vout_cm_v = $&vout_cm_v

* a ramp that fast had to finish is no figure
if rise_end < 70e-6
  echo track_ramp_us = $&ramp_us
else
  echo stage: starved ramp not done when fast rose
end
echo track_fast_ns = $&fast_ns
.endc
.end
