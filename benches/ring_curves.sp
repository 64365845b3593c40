Ambraq ring local Kvco at vlo, vmid and vhi in every band, and vctrl load


* window points, as in the ring bench
.param vlo={0.291667*vdd} vmid={0.458333*vdd} vhi={0.625*vdd}

* vctrl levels: 20 mV either side of vlo, vmid and vhi
.param dv=0.02
.param vc1={vlo-dv} vc2={vlo+dv} vc3={vmid-dv} vc4={vmid+dv} vc5={vhi-dv} vc6={vhi+dv}

* band code and level times, altered for each run
.param b0=0 b1=0 b2=0 b3=0
.param t1=10n t2=20n t3=30n t4=40n t5=50n tramp=100p

.include $ROOT/benches/ring_fixture.sp

.control
set num_threads=1
shell rm -f ring_bands.txt

* Vectors that outlive a transient must exist before the first one.
let settle = 2
let counted = 4
let slack = 1.5
let tramp = 100e-12
let period = vector(6)*0 + 1/500e6
let period0 = vector(6)*0
let edge = vector(6)*0
let dwell = vector(6)*0
let cload = vector(3)*0 - 1
let step = 1/(1.2e9*50)
let stop = 0
let start = 0
let e0 = 0
let e1 = 0
let e2 = 0
let e3 = 0
let e4 = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let failed = 0
let band = 0

* Each band is one transient over five vctrl levels. A level holds 2 settling
* and 4 counted periods plus slack, sized from the band before with 15 %
* added, since one band step lowers the frequency by about 11 %.
while band < 16
  let bit0 = band - 2*floor(band/2)
  let bit1 = floor(band/2) - 2*floor(band/4)
  let bit2 = floor(band/4) - 2*floor(band/8)
  let bit3 = floor(band/8)
  alterparam b0=$&bit0
  alterparam b1=$&bit1
  alterparam b2=$&bit2
  alterparam b3=$&bit3
  let start = 4*period[0] + 0.3e-9
  let edge[0] = start + (settle + counted + slack)*period[0]
  let edge[1] = edge[0] + tramp + (settle + counted + slack)*period[1]
  let edge[2] = edge[1] + tramp + (settle + counted + slack)*period[2]
  let edge[3] = edge[2] + tramp + (settle + counted + slack)*period[3]
  let edge[4] = edge[3] + tramp + (settle + counted + slack)*period[4]
  let edge[5] = edge[4] + tramp + (settle + counted + slack)*period[5]
  let e0 = edge[0]
  let e1 = edge[1]
  let e2 = edge[2]
  let e3 = edge[3]
  let e4 = edge[4]
  alterparam t1=$&e0
  alterparam t2=$&e1
  alterparam t3=$&e2
  alterparam t4=$&e3
  alterparam t5=$&e4
  reset
  let stop = edge[5]
  tran $&step $&stop 0 $&step
  let vd = v(s1p) - v(s1n)
  let level = 0
  while level < 6
    if level = 0
      let from = start + settle*period[0]
    else
      let from = edge[level - 1] + tramp + settle*period[level]
    end
    let ta = -1
    let tb = -1
    meas tran ta when vd=0 rise=1 td=$&from
    meas tran tb when vd=0 rise=5 td=$&from
    let late = edge[level]
    if (ta > 0) & (tb > ta) & (tb < late)
      let period[level] = (tb - ta)/counted
      let freq = 1e-6/period[level]
      meas tran vlevel avg v(vcsrc) from=$&ta to=$&tb
      echo $&band $&vlevel $&freq >> ring_bands.txt
      echo band $&band vctrl $&vlevel freq_mhz $&freq
    else
      echo ring: band $&band level $&level gave no period
      let failed = failed + 1
    end
    let level = level + 1
  end
  if band = 0
    let period0 = period
  end
  let period = period*1.15
  let step = period[5]/1.15/50
  let band = band + 1
end
echo ring: $&failed points without a period

* vctrl load in band 0. Each 40 mV step is ramped over two periods, and the
* charge is averaged over four whole periods on either side, less the DC
* current of the first window.
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
let tramp = 2*period0[2]
let dwell[0] = 1.1*period0[0]
let dwell[1] = 1.1*period0[1]
let dwell[2] = 1.1*period0[2]
let dwell[3] = 1.1*period0[2]
let dwell[4] = 1.1*period0[4]
let dwell[5] = 1.1*period0[5]
let start = 4*dwell[0] + 0.3e-9
let edge[0] = start + (settle + counted + slack)*dwell[0]
let edge[1] = edge[0] + tramp + (settle + counted + slack)*dwell[1]
let edge[2] = edge[1] + tramp + (settle + counted + slack)*dwell[2]
let edge[3] = edge[2] + tramp + (settle + counted + slack)*dwell[3]
let edge[4] = edge[3] + tramp + (settle + counted + slack)*dwell[4]
let edge[5] = edge[4] + tramp + (settle + counted + slack)*dwell[5]
let e0 = edge[0]
let e1 = edge[1]
let e2 = edge[2]
let e3 = edge[3]
let e4 = edge[4]
alterparam tramp=$&tramp
alterparam t1=$&e0
alterparam t2=$&e1
alterparam t3=$&e2
alterparam t4=$&e3
alterparam t5=$&e4
reset
let step = period0[5]/50
let stop = edge[5]
tran $&step $&stop 0 $&step
let vd = v(s1p) - v(s1n)
let charge = -integ(i(vctl))
let current = -i(vctl)
let pair = 0
while pair < 3
  let level = 2*pair
  let froma = edge[level] - (counted + slack)*dwell[level]
  let fromb = edge[level + 1] - (counted + slack)*dwell[level + 1]
  let latea = edge[level]
  let lateb = edge[level + 1]
  let ta = -1
  let tb = -1
  let tc = -1
  let tdd = -1
  meas tran ta when vd=0 rise=1 td=$&froma
  meas tran tb when vd=0 rise=5 td=$&froma
  meas tran tc when vd=0 rise=1 td=$&fromb
  meas tran tdd when vd=0 rise=5 td=$&fromb
  if (ta > 0) & (tb > ta) & (tb < latea) & (tc > 0) & (tdd > tc) & (tdd < lateb)
    meas tran qa avg charge from=$&ta to=$&tb
    meas tran qb avg charge from=$&tc to=$&tdd
    meas tran ia avg current from=$&ta to=$&tb
    meas tran va avg v(vcsrc) from=$&ta to=$&tb
    meas tran vb avg v(vcsrc) from=$&tc to=$&tdd
    let cload[pair] = (qb - qa - ia*(tc + tdd - ta - tb)/2)/(vb - va)
  else
    echo ring: vctrl load step $&pair gave no period
  end
  let pair = pair + 1
end
let cvctrl_lo_ff = cload[0]*1e15
let cvctrl_mid_ff = cload[1]*1e15
let cvctrl_hi_ff = cload[2]*1e15
if (cload[0] > 0) & (cload[1] > 0) & (cload[2] > 0)
  echo cvctrl_lo_ff = $&cvctrl_lo_ff
  echo cvctrl_mid_ff = $&cvctrl_mid_ff
  echo cvctrl_hi_ff = $&cvctrl_hi_ff
else
  echo ring: vctrl load not measured
end
.endc
.end
