* Ambraq duty trim of the four phases by the logic's successive approximation


* Band and vctrl where the loop locks at the corner's divide ratio (benches/loop_presets.toml)
.param band={ratio == 12 ? 0 : ratio == 8 ? 15 : 6}
.param vc0={ratio == 12 ? 0.485 : ratio == 8 ? 0.542 : 0.559}
.param b0={band - 2*floor(band/2)} b1={floor(band/2) - 2*floor(band/4)}
.param b2={floor(band/4) - 2*floor(band/8)} b3={floor(band/8)}
.param period={1/(50e6*ratio)}
vperiod per 0 {period}

* Periods from the ring's kick to the first reading, and from each trim change to the next reading
.param settle=6 resettle=2
vsettle nsettle 0 {settle}
vresettle nresettle 0 {resettle}

* Two modes, altered by the search below. In mode 0 the bias and ring are off and each detector
* reads a DC level (level0..3, shares of vdd) through its own filter. In mode 1 the ring runs and
* each detector hangs on its phase as in the top, with its clock held low.
.param mode=0
.param bias_on={mode}
.param level0=0.5 level1=0.5 level2=0.5 level3=0.5
.param value0=32 value1=32 value2=32 value3=32

.include $ROOT/benches/quad_fixture.sp

* reference clock, 50 MHz, through a driver resistance. In mode 0 its one edge comes at 0.2 ns,
* since the detector's input sits at its operating point until then. In mode 1 its first edge
* lies past the run, since its breakpoints among the ring's edges stopped a run on a timestep too
* small.
vclk clks 0 pulse(0 {vdd} {mode ? 1 : 0.2n} 100p 100p 9.9n 20n)
rclk clks clk 500

* detectors at the vdd/2 tap
.subckt detsource phase level in mode=0
rphase phase in {mode ? 100 : 1e9}
rlevel level in {mode ? 1e9 : 100}
.ends
vl0 l0 0 {level0*vdd}
vl1 l1 0 {level1*vdd}
vl2 l2 0 {level2*vdd}
vl3 l3 0 {level3*vdd}
xs0 ph0 l0 din0 detsource mode={mode}
xs1 ph90 l1 din1 detsource mode={mode}
xs2 ph180 l2 din2 detsource mode={mode}
xs3 ph270 l3 din3 detsource mode={mode}
xdet0 din0 clk 0 0 dh0 vdd 0 duty_det
xdet1 din1 clk 0 0 dh1 vdd 0 duty_det
xdet2 din2 clk 0 0 dh2 vdd 0 duty_det
xdet3 din3 clk 0 0 dh3 vdd 0 duty_det

.save v(ph0) v(ph90) v(ph180) v(ph270) v(dh0) v(dh1) v(dh2) v(dh3) v(vdd)

.control
set num_threads=1
option noinit
set wr_vecnames
shell rm -f duty_search.txt duty_run.dat

* Vectors that outlive a transient must exist before the first one.
let low = vector(4)*0 + 0.47
let high = vector(4)*0 + 0.53
let threshold = vector(4)*0
let value = vector(4)*0 + 32
let mean = vector(4)*0
let decide = vector(4)*0
let supply = 0
let vset = 0
let level = 0
let bisect = 0
let phase = 0
let step = 0
let bit = 0
let weight = 0
let v0 = 0
let v1 = 0
let v2 = 0
let v3 = 0
let l0 = 0
let l1 = 0
let l2 = 0
let l3 = 0
let settle = 0
let resettle = 0
let window = 0
let from = 0
let stop = 0
let tend = 0
let tstep = 0
let half = 0
let magnitude = vector(4)*0
let sign = vector(4)*0
let vb0 = 0
let vb1 = 0
let vb2 = 0
let vb3 = 0
let vb4 = 0
let vs = 0
let r1 = 0
let r5 = 0
let failed = 0

* Detector thresholds. Eight halvings of 0.47 to 0.53 of vdd find where each detector's decision
* turns to 0.3 mV (0.02% of duty), with a DC level on its input and one clock edge at 0.2 ns,
* read 2 ns after it. The range holds the 0.495 to 0.504 of the fixed-seed samples at ss with
* room, and its levels are those of nine halvings of 0.44 to 0.56, so the thresholds found are
* the same. Each halving alters the level sources and runs a transient of its own, whose
* operating point the latch starts from, so no earlier decision biases the edge; the deck is
* loaded once for all eight. A maximum step of 200 ps moved thresholds by up to 5 mV between trap
* and Gear and stopped trap on a timestep too small in two of ten samples at ss. At 20 ps both
* methods agree to the last bit, and Gear is kept for these runs because it never stopped.
alterparam mode=0
reset
option method=gear
let vset = @vsup[dc]
while bisect < 8
  let level = (low + high)/2
  let l0 = level[0]*vset
  let l1 = level[1]*vset
  let l2 = level[2]*vset
  let l3 = level[3]*vset
  alter vl0 dc = $&l0
  alter vl1 dc = $&l1
  alter vl2 dc = $&l2
  alter vl3 dc = $&l3
  tran 5p 2.2n 0 20p
  let supply = mean(v(vdd))
  let decide[0] = v(dh0)[length(v(dh0)) - 1] gt supply/2
  let decide[1] = v(dh1)[length(v(dh1)) - 1] gt supply/2
  let decide[2] = v(dh2)[length(v(dh2)) - 1] gt supply/2
  let decide[3] = v(dh3)[length(v(dh3)) - 1] gt supply/2
  let high = decide*level + (1 - decide)*high
  let low = decide*low + (1 - decide)*level
  let bisect = bisect + 1
end
let threshold = (low + high)/2
echo threshold $&threshold >> duty_search.txt

* Successive approximation as the logic makes it, on the four phases at once, in one transient
* that stops after each decision, drives the next trial values into the trim and resumes. Each
* decision takes duty_hi as the phase's mean voltage over four whole periods against the threshold
* found above times vdd, which is what the detector's filter would settle to. The seventh reading
* is the trimmed duty. The ring starts from its operating point and settles within three periods of
* its kick at ss, and a trim step settles within one period, so the first reading follows six
* periods and each later one two periods at its new values. Each reading is logged with its window,
* which the script takes the duty from.
let period = @vperiod[dc]
let settle = @vsettle[dc]*period
let resettle = @vresettle[dc]*period
let window = 5.5*period
let tstep = period/100
let from = settle
let stop = settle + window
let tend = stop + 6*(resettle + window)
let step = 0
alterparam mode=1
alterparam value0=32
alterparam value1=32
alterparam value2=32
alterparam value3=32
reset
option method=trap
stop when time gt $&stop
tran $&tstep $&tend 0 $&tstep
while step < 7
  let supply = mean(v(vdd))
  let half = supply/2
  let phase = 0
  while phase < 4
    if phase = 0
      let wave = v(ph0)
    end
    if phase = 1
      let wave = v(ph90)
    end
    if phase = 2
      let wave = v(ph180)
    end
    if phase = 3
      let wave = v(ph270)
    end
    let r1 = -1
    let r5 = -1
    meas tran r1 when wave=$&half rise=1 td=$&from
    meas tran r5 when wave=$&half rise=5 td=$&from
    if (r1 > 0) & (r5 > r1) & (r5 < stop)
      meas tran average avg wave from=$&r1 to=$&r5
      let mean[phase] = average
    else
      echo duty: phase $&phase gave no four periods at step $&step
      let failed = failed + 1
      let mean[phase] = -1
    end
    let phase = phase + 1
  end
  let decide = mean gt threshold*supply
  echo step $&step value $&value mean $&mean supply $&supply hi $&decide >> duty_search.txt
  echo read $&step from $&from to $&stop >> duty_search.txt

  * keep the trial bit while duty_hi is low, then set the next one; the value never ends at 0
  if step < 6
    let bit = 5 - step
    let weight = 2^bit
    let value = value - decide*weight
    if bit > 0
      let value = value + weight/2
    else
      let value = value + (value eq 0)
    end
    * offset binary to the trim: 32 or more gives sign 0 and magnitude value - 32, less gives
    * sign 1 and 32 - value, as the fixture's trimcode sources
    let sign = value lt 32
    let magnitude = (1 - sign)*(value - 32) + sign*(32 - value)
    let phase = 0
    while phase < 4
      let vb0 = (floor(magnitude[phase]) - 2*floor(magnitude[phase]/2))*supply
      let vb1 = (floor(magnitude[phase]/2) - 2*floor(magnitude[phase]/4))*supply
      let vb2 = (floor(magnitude[phase]/4) - 2*floor(magnitude[phase]/8))*supply
      let vb3 = (floor(magnitude[phase]/8) - 2*floor(magnitude[phase]/16))*supply
      let vb4 = floor(magnitude[phase]/16)*supply
      let vs = sign[phase]*supply
      if phase = 0
        alter @v.xtrim0.vm0[dc] = $&vb0
        alter @v.xtrim0.vm1[dc] = $&vb1
        alter @v.xtrim0.vm2[dc] = $&vb2
        alter @v.xtrim0.vm3[dc] = $&vb3
        alter @v.xtrim0.vm4[dc] = $&vb4
        alter @v.xtrim0.vs[dc] = $&vs
      end
      if phase = 1
        alter @v.xtrim1.vm0[dc] = $&vb0
        alter @v.xtrim1.vm1[dc] = $&vb1
        alter @v.xtrim1.vm2[dc] = $&vb2
        alter @v.xtrim1.vm3[dc] = $&vb3
        alter @v.xtrim1.vm4[dc] = $&vb4
        alter @v.xtrim1.vs[dc] = $&vs
      end
      if phase = 2
        alter @v.xtrim2.vm0[dc] = $&vb0
        alter @v.xtrim2.vm1[dc] = $&vb1
        alter @v.xtrim2.vm2[dc] = $&vb2
        alter @v.xtrim2.vm3[dc] = $&vb3
        alter @v.xtrim2.vm4[dc] = $&vb4
        alter @v.xtrim2.vs[dc] = $&vs
      end
      if phase = 3
        alter @v.xtrim3.vm0[dc] = $&vb0
        alter @v.xtrim3.vm1[dc] = $&vb1
        alter @v.xtrim3.vm2[dc] = $&vb2
        alter @v.xtrim3.vm3[dc] = $&vb3
        alter @v.xtrim3.vm4[dc] = $&vb4
        alter @v.xtrim3.vs[dc] = $&vs
      end
      let phase = phase + 1
    end
    let from = stop + resettle
    let stop = from + window
    delete all
    stop when time gt $&stop
    resume
  end
  let step = step + 1
end
wrdata duty_run.dat v(ph0) v(ph90) v(ph180) v(ph270)
echo duty: $&failed phases without a duty
.endc
.end
