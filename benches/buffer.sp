* phase_buffer input offsets, pre-amplifier gain and ring-node load

* supply and bias
vsup vdd 0 {vdd}
xbias vdd vbn vbcp vdd 0 bias

* Ring node pairs: the common mode sits voff under vdd and the differential input vd splits about
* it. Each cell sees its pair through an rppd of the new ring's load (0.4 of today's RL unit).
voff vdd cm 0.3
vd d 0 0 ac 1
ep sp cm d 0 0.5
en sn cm d 0 -0.5

.subckt ringpair sp sn inp inn
xrp sp ap 0 rppd w=1u l=2.2u b=0 m=1
xrn sn an 0 rppd w=1u l=2.2u b=0 m=1
vip ap inp 0
vin an inn 0
.ends

* Four cells, one a ring stage, every trim at code 0. Each phase carries 50 fF of PHY load and 10 fF
* of wire, as in the top.
xr1 sp sn in1p in1n ringpair
xr2 sp sn in2p in2n ringpair
xr3 sp sn in3p in3n ringpair
xr4 sp sn in4p in4n ringpair
xb1 in1p in1n ph1p ph1n 0 0 0 0 0 0 0 0 0 0 0 0 vbn vdd 0 phase_buffer
xb2 in2p in2n ph2p ph2n 0 0 0 0 0 0 0 0 0 0 0 0 vbn vdd 0 phase_buffer
xb3 in3p in3n ph3p ph3n 0 0 0 0 0 0 0 0 0 0 0 0 vbn vdd 0 phase_buffer
xb4 in4p in4n ph4p ph4n 0 0 0 0 0 0 0 0 0 0 0 0 vbn vdd 0 phase_buffer

.subckt phyload out
xc out 0 cap_cmim w=5.77u l=5.77u m=1
cw out 0 10f
.ends
xl1p ph1p phyload
xl1n ph1n phyload
xl2p ph2p phyload
xl2n ph2n phyload
xl3p ph3p phyload
xl3n ph3n phyload
xl4p ph4p phyload
xl4n ph4n phyload

.control
set num_threads=1

* Offsets at the middle of the common-mode range. A phase's input offset is the input, in its own
* sense, at which its output crosses vdd/2: inp - inn for outp, inn - inp for outn. The sweep's
* 0.1 mV steps are interpolated, and an output that does not cross within 15 mV fails the run.
dc vd -15m 15m 0.1m
meas dc pre1 when v(xb1.pp)=v(xb1.pn)
meas dc pre2 when v(xb2.pp)=v(xb2.pn)
meas dc pre3 when v(xb3.pp)=v(xb3.pn)
meas dc pre4 when v(xb4.pp)=v(xb4.pn)
meas dc cross1p when v(ph1p)=vdd/2
meas dc cross1n when v(ph1n)=vdd/2
meas dc cross2p when v(ph2p)=vdd/2
meas dc cross2n when v(ph2n)=vdd/2
meas dc cross3p when v(ph3p)=vdd/2
meas dc cross3n when v(ph3n)=vdd/2
meas dc cross4p when v(ph4p)=vdd/2
meas dc cross4n when v(ph4n)=vdd/2

* Each value is printed under its figure's name. unlet drops the previous one first, so a value
* whose measure failed is never printed in its place.
foreach name pre1 pre2 pre3 pre4
  unlet preamp_offset_mv
  let preamp_offset_mv = 1000*$name
  print preamp_offset_mv
end
foreach name cross1p cross2p cross3p cross4p
  unlet phase_offset_mv
  let phase_offset_mv = 1000*$name
  print phase_offset_mv
end
foreach name cross1n cross2n cross3n cross4n
  unlet phase_offset_mv
  let phase_offset_mv = -1000*$name
  print phase_offset_mv
end

* One estimate of each standard deviation a die, for the rows to average over the dies. The phases
* spread about their own mean, which removes the systematic offset that all of them share; the
* pre-amplifier's is zero by symmetry, so its four offsets spread about zero. Dividing by c4 of
* eight values about their mean (0.9650) and of four about zero (0.9400) makes each estimate
* unbiased for normal offsets. Every measure enters the expressions, so one that failed leaves the
* figure undefined.
let mean_phase = (cross1p + cross2p + cross3p + cross4p - cross1n - cross2n - cross3n - cross4n)/8
let spread = (cross1p - mean_phase)^2 + (cross2p - mean_phase)^2 + (cross3p - mean_phase)^2
let spread = spread + (cross4p - mean_phase)^2 + (cross1n + mean_phase)^2 + (cross2n + mean_phase)^2
let spread = spread + (cross3n + mean_phase)^2 + (cross4n + mean_phase)^2
let offset_sigma_mv = 1000*sqrt(spread/7)/0.9650
print offset_sigma_mv
let preamp_sigma_mv = 1000*sqrt((pre1^2 + pre2^2 + pre3^2 + pre4^2)/4)/0.9400
print preamp_sigma_mv

* Gain of the pre-amplifier and the capacitance one ring node sees, small signal at 600 MHz about
* the balanced point, at the edges and middle of the common-mode range. Every value is printed,
* so the least gain and the greatest capacitance hold their rows.
foreach offset 0.2 0.3 0.4
  alter voff dc = $offset
  ac lin 1 600e6 600e6
  unlet preamp_gain
  unlet input_ff
  let preamp_gain = mag((v(xb1.pp) - v(xb1.pn))/(v(in1p) - v(in1n)))
  print preamp_gain
  let input_ff = 1e15*imag(i(v.xr1.vip)/v(in1p))/(2*pi*real(frequency))
  print input_ff
  unlet input_ff
  let input_ff = 1e15*imag(i(v.xr1.vin)/v(in1n))/(2*pi*real(frequency))
  print input_ff
end
.endc
.end
