* Ambraq duty trim of the four phases by the logic's successive approximation


* Band and vctrl where the loop locks at the corner's divide ratio (benches/loop_presets.toml)
.param band={ratio == 12 ? 0 : ratio == 8 ? 15 : 6}
.param vc0={ratio == 12 ? 0.485 : ratio == 8 ? 0.542 : 0.559}
.param b0={band - 2*floor(band/2)} b1={floor(band/2) - 2*floor(band/4)}
.param b2={floor(band/4) - 2*floor(band/8)} b3={floor(band/8)}
.param period={1/(50e6*ratio)}
vperiod per 0 {period}

* Periods from the ring's kick to each reading of the search
.param settle=4
vsettle nsettle 0 {settle}

* Two modes, altered by the search below. In mode 0 the bias and ring are off and each detector
* reads a DC level (level0..3, shares of vdd) through its own filter. In mode 1 the ring runs and
* each detector hangs on its phase as in the top, with its clock held low.
.param mode=0
.param bias_on={mode}
.param level0=0.5 level1=0.5 level2=0.5 level3=0.5
.param value0=32 value1=32 value2=32 value3=32
.param start0=0.5 start1=0.5 start2=0.5 start3=0.5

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

* Each detector's filter starts at its input's level. In mode 1 that is the level that the search
* expects the phase's mean to take (start0..3, volts), because a filter still charging draws a
* current through the buffer's output and moves the mean by about 0.7% of its distance.
.ic v(xdet0.a1)={mode ? start0 : level0*vdd} v(xdet0.avg)={mode ? start0 : level0*vdd}
.ic v(xdet1.a1)={mode ? start1 : level1*vdd} v(xdet1.avg)={mode ? start1 : level1*vdd}
.ic v(xdet2.a1)={mode ? start2 : level2*vdd} v(xdet2.avg)={mode ? start2 : level2*vdd}
.ic v(xdet3.a1)={mode ? start3 : level3*vdd} v(xdet3.avg)={mode ? start3 : level3*vdd}

.save v(ph0) v(ph90) v(ph180) v(ph270) v(dh0) v(dh1) v(dh2) v(dh3) v(vdd)

.control
set num_threads=1
option noinit
set wr_vecnames
shell rm -f duty_search.txt duty_first.dat duty_last.dat

* Vectors that outlive a transient must exist before the first one.
let low = vector(4)*0 + 0.47
let high = vector(4)*0 + 0.53
let threshold = vector(4)*0
let value = vector(4)*0 + 32
let mean = vector(4)*0
let start = vector(4)*0
let last = vector(4)*0
let lastvalue = vector(4)*0
let slope = vector(4)*0
let decide = vector(4)*0
let unsettled = vector(4)*0
let differs = vector(4)*0
let supply = 0
let level = 0
let bisect = 0
let phase = 0
let step = 0
let pass = 0
let bit = 0
let weight = 0
let l0 = 0
let l1 = 0
let l2 = 0
let l3 = 0
let s0 = 0
let s1 = 0
let s2 = 0
let s3 = 0
let v0 = 0
let v1 = 0
let v2 = 0
let v3 = 0
let settle = 0
let window = 0
let from = 0
let stop = 0
let tstep = 0
let half = 0
let guard = 0.02
let r1 = 0
let r5 = 0
let failed = 0

* Detector thresholds. Eight halvings of 0.47 to 0.53 of vdd find where each detector's decision
* turns to 0.3 mV (0.02% of duty), with a DC level on its input and one clock edge at 0.2 ns,
* read 2 ns after it. The range holds the 0.495 to 0.504 of the fixed-seed samples at ss with
* room, and its levels are those of nine halvings of 0.44 to 0.56, so the thresholds found are
* the same. Each halving sets the levels, reloads the circuit and runs a transient of its own,
* whose operating point the latch starts from, so no earlier decision biases the edge. A maximum
* step of 200 ps moved thresholds by up to 5 mV between trap and Gear and stopped trap on a
* timestep too small in two of ten samples at ss. At 20 ps both methods agree to the last bit,
* and Gear is kept for these runs because it never stopped.
while bisect < 8
  let level = (low + high)/2
  let l0 = level[0]
  let l1 = level[1]
  let l2 = level[2]
  let l3 = level[3]
  alterparam mode=0
  alterparam level0=$&l0
  alterparam level1=$&l1
  alterparam level2=$&l2
  alterparam level3=$&l3
  reset
  option method=gear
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

* Successive approximation as the logic makes it, on the four phases at once. Each reading is a
* transient of its own at the trial values, from the ring's kick, with every detector's filter
* started at the mean that the search expects, as the logic waits for the filter before it
* decides. Each decision takes duty_hi as the phase's mean voltage over four whole periods
* against the threshold found above times vdd, which is what the settled filter holds. A reading
* whose mean lies nearer its threshold than 2% of its distance from the filter's start is made
* again with the filter started at that mean, at most twice. The seventh reading is the trimmed
* duty. The first and the seventh are written out, and every reading is logged with its window
* and start levels, which the script checks.
let period = @vperiod[dc]
let settle = @vsettle[dc]
let window = 5.5*period
let tstep = period/100
let from = settle*period
let stop = from + window
let step = 0
let start = vector(4)*0 + 0.5*@vsup[dc]
while step < 7
  let v0 = value[0]
  let v1 = value[1]
  let v2 = value[2]
  let v3 = value[3]
  let pass = 0
  while pass < 3
    let s0 = start[0]
    let s1 = start[1]
    let s2 = start[2]
    let s3 = start[3]
    alterparam mode=1
    alterparam value0=$&v0
    alterparam value1=$&v1
    alterparam value2=$&v2
    alterparam value3=$&v3
    alterparam start0=$&s0
    alterparam start1=$&s1
    alterparam start2=$&s2
    alterparam start3=$&s3
    reset
    option method=trap
    tran $&tstep $&stop 0 $&tstep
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
    let unsettled = abs(mean - threshold*supply) lt guard*abs(mean - start)
    if (step > 5) | (vecmax(unsettled) < 0.5) | (pass > 1)
      break
    end
    echo duty: step $&step read again with the filters started at its means
    let start = mean
    let pass = pass + 1
  end
  let decide = mean gt threshold*supply
  echo step $&step value $&value mean $&mean supply $&supply hi $&decide >> duty_search.txt
  echo start $&step $&start >> duty_search.txt
  echo read $&step from $&from to $&stop >> duty_search.txt
  if step = 0
    wrdata duty_first.dat v(ph0) v(ph90) v(ph180) v(ph270)
  end
  if step = 6
    wrdata duty_last.dat v(ph0) v(ph90) v(ph180) v(ph270)
  end

  * keep the trial bit while duty_hi is low, then set the next one; the value never ends at 0
  if step < 6
    * the next start follows the mean along the slope of the last two readings of unequal value,
    * and 0.2% of vdd a step of value after the first reading
    if step = 0
      let slope = vector(4)*0 + 0.002*supply
    else
      let differs = abs(value - lastvalue) gt 0.5
      let slope = differs*(mean - last)/(value - lastvalue + 1 - differs) + (1 - differs)*slope
    end
    let last = mean
    let lastvalue = value

    let bit = 5 - step
    let weight = 2^bit
    let value = value - decide*weight
    if bit > 0
      let value = value + weight/2
    else
      let value = value + (value eq 0)
    end
    let start = last + slope*(value - lastvalue)
  end
  let step = step + 1
end
echo duty: $&failed phases without a duty
.endc
.end
