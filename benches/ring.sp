Ambraq ring tuning bands at the window edges


* window points
.param vlo={0.291667*vdd} vmid={0.458333*vdd} vhi={0.625*vdd}

* vctrl starts at vlo and holds it; its first points give the control block below vlo and vhi,
* and the block sets each later level on the fly
.param vc1={vlo} vc2={vhi} vc3={vhi} vc4={vhi} vc5={vhi} vc6={vhi}

* band code at the start of each transient, altered for each pair of bands
.param b0=0 b1=0 b2=0 b3=0
.param t1=1 t2=2 t3=3 t4=4 t5=5 tramp=100p

.include $ROOT/benches/ring_fixture.sp

.control
set num_threads=1
shell rm -f ring_bands.txt

* Vectors that outlive a transient must exist before the first one.
let settle = 2
let counted = 2
let window = 3.05
let tries = 0
let tramp = 100e-12
let period = vector(2)*0 + 1/500e6
let step = 1/(1.2e9*50)
let supply = @vsup[dc]
let points = @vctl[pwl]
let vlevel = vector(2)*0
let vlevel[0] = points[1]
let vlevel[1] = points[5]
let from = 0
let stop = 0
let tset = 0
let tnext = 0
let vfrom = 0
let vto = 0
let found = 0
let fresh = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let failed = 0
let band = 0
let level = 0

* The bands run in pairs, one transient for bands 0 and 1, one for 2 and 3 and so on. Each transient
* starts from the fixture's kick with its even band, and the odd band follows once the run has
* stopped, with bit 0 set. Only bit 0 switches within a transient, and only on: a unit switched off
* pulls its plates up through its 140 kOhm and takes far longer than two periods to settle, which
* took band 8 at vlo 1.0% under its figure from a start of its own (tt, -40 C, bands 7 to 9 in one
* transient). A transient's maximum step is a fiftieth of the vhi period of the band before it,
* which runs faster than both of its own (band 0's from 1.2 GHz). Each level settles for two periods
* of its estimate, the same level's period in the band before with 15 % added, since one band step
* lowers the frequency by 8 to 11 %. Its two counted periods follow the first rising crossing after
* that; the run stops 3.05 estimated periods after the settling and goes on by one estimated period
* at a time, at most three times, until they lie within it.
while band < 16
  let bit0 = band - 2*floor(band/2)
  let bit1 = floor(band/2) - 2*floor(band/4)
  let bit2 = floor(band/4) - 2*floor(band/8)
  let bit3 = floor(band/8)
  let level = 0
  while level < 2
    let fresh = (level = 0) & (bit0 = 0)
    if fresh
      * a new transient from the kick, at vlo
      alterparam b0=$&bit0
      alterparam b1=$&bit1
      alterparam b2=$&bit2
      alterparam b3=$&bit3
      reset
      let from = 4*period[0] + 0.3e-9 + settle*period[0]
    else
      * the running transient goes on: bit 0 set at once, vctrl moved over tramp
      let tset = stop
      let tnext = tset + tramp
      let vfrom = vlevel[1 - level]
      let vto = vlevel[level]
      if level = 0
        alter vb0 dc = $&supply
      end
      alter @vctl[pwl] = [ 0 $&vfrom $&tset $&vfrom $&tnext $&vto ]
      let from = tnext + settle*period[level]
    end
    let stop = from + window*period[level]
    let tries = 0
    let found = 0
    while (found = 0) & (tries < 4)
      delete all
      stop when time gt $&stop
      if fresh & (tries = 0)
        tran $&step 1u 0 $&step
      else
        resume
      end
      let vd = v(s1p) - v(s1n)
      let ta = -1
      let tb = -1
      meas tran ta when vd=0 rise=1 td=$&from
      meas tran tb when vd=0 rise=3 td=$&from
      if (ta > 0) & (tb > ta) & (tb < stop)
        let found = 1
      else
        let stop = stop + period[level]
        let tries = tries + 1
      end
    end
    if found
      let period[level] = (tb - ta)/counted
      let freq = 1e-6/period[level]
      meas tran vavg avg v(vcsrc) from=$&ta to=$&tb
      echo $&band $&vavg $&freq >> ring_bands.txt
      echo band $&band vctrl $&vavg freq_mhz $&freq tries $&tries
    else
      echo ring: band $&band level $&level gave no period
      let failed = failed + 1
    end
    let level = level + 1
  end
  let period = period*1.15
  if bit0
    let step = period[1]/1.15/50
  end
  let band = band + 1
end
echo ring: $&failed points without a period
.endc
.end
