Ambraq ring stage gain, swing and tail bias, on the ring opened at its closure

* supply and bias
vsup vdd 0 {vdd}
xbias vdd vbn vbcp vdd 0 bias

* driving stage, one input swept about the output common mode, both through one RL unit
.param vcm={vdd*(1 - 0.25/1.2)}
vcm dn 0 {vcm}
vdif dp dn dc 0 ac 1
xrp dp drvp 0 rppd w=1u l=5.5u b=0 m=1
xrn dn drvn 0 rppd w=1u l=5.5u b=0 m=1

* vctrl at vmid of the window, band 0 or 15
vmid vmid 0 {0.458333*vdd}
vband band 0 0

* stage 1 drives, stage 2 is measured and stage 3 loads it; the level above would tie stage 4
* back to stage 1
xring drvp drvn inp inn outp outn nextp nextn lastp lastn vmid band band band band track fast vbn vdd 0 ring

* track rises slowly, then falls with fast asserted
vtrack track 0 pwl(0 0 1u 0 1.0002u {vdd} 72u {vdd} 72.0002u 0)
vfast fast 0 pwl(0 0 70u 0 70.0002u {vdd})

* two buffer inputs on each output
xbufp outp outn bufp 0 0 0 0 0 0 vbn vdd 0 cml2cmos
xbufn outn outp bufn 0 0 0 0 0 0 vbn vdd 0 cml2cmos
xcbp bufp 0 cap_cmim w=5.77u l=5.77u m=1
xcbn bufn 0 cap_cmim w=5.77u l=5.77u m=1

.control
set num_threads=1

* Results that outlive an analysis must exist before the first one.
let headroom_v = -1
let vbn_v = -1
let vout_cm_v = -1
let a0 = -1
let swing_v = -1
let wp = vector(2)*0 - 1
let gwp = vector(2)*0 - 1
let supply = 0
let pass = 0

* tail drain voltage at balance
op
let headroom_v = v(xring.x2.tail)
let vbn_v = v(vbn)
let vout_cm_v = v(outp)
let supply = v(vdd)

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

* wp, where the stage lags 45 degrees, and the gain there, in bands 0 and 15
while pass < 2
  if pass = 1
    alter vband dc = $&supply
  end
  ac dec 40 10meg 20g
  let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
  let phase = 180/pi*cph(gain)
  let magnitude = mag(gain)
  let f45 = -1
  let g45 = -1
  meas ac f45 when phase=-45
  meas ac g45 find magnitude when phase=-45
  let wp[pass] = f45
  let gwp[pass] = g45
  let pass = pass + 1
end
alter vband dc = 0

* tracking gate: starved rise, fast fall
tran 20n 73u 0 50n
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
let tg = v(xring.x2.tg)
meas tran rise_start when tg=$&low rise=1
meas tran rise_end when tg=$&high rise=1
meas tran fall_start when tg=$&high fall=1
meas tran fall_end when tg=$&low fall=1
let ramp_us = (rise_end - rise_start)*1e6
let fast_ns = (fall_end - fall_start)*1e9

echo a0 = $&a0
echo swing_v = $&swing_v
echo headroom_v = $&headroom_v
echo vbn_v = $&vbn_v
echo vout_cm_v = $&vout_cm_v
if (wp[0] > 0) & (wp[1] > 0) & (gwp[0] > 0) & (gwp[1] > 0)
  let wp_b0_mhz = wp[0]*1e-6
  let wp_b15_mhz = wp[1]*1e-6
  let gain_wp_b0 = gwp[0]
  let gain_wp_b15 = gwp[1]
  let gain_wp = min(gwp[0], gwp[1])
  echo wp_b0_mhz = $&wp_b0_mhz
  echo wp_b15_mhz = $&wp_b15_mhz
  echo gain_wp_b0 = $&gain_wp_b0
  echo gain_wp_b15 = $&gain_wp_b15
  echo gain_wp = $&gain_wp
else
  echo stage: no 45-degree point in band 0 or 15
end

* a ramp that fast had to finish is no figure
if rise_end < 70e-6
  echo track_ramp_us = $&ramp_us
else
  echo stage: starved ramp not done when fast rose
end
echo track_fast_ns = $&fast_ns
.endc
.end
