Ambraq ring tuning bands at the window edges


* window points
.param vlo={0.291667*vdd} vmid={0.458333*vdd} vhi={0.625*vdd}

* vctrl: vlo, then vhi; the later levels lie past the end of each run
.param vc1={vlo} vc2={vhi} vc3={vhi} vc4={vhi} vc5={vhi} vc6={vhi}

* band code and level times, altered for each run
.param b0=0 b1=0 b2=0 b3=0
.param t1=10n t2=20n t3=30n t4=40n t5=50n tramp=100p

.include $ROOT/benches/ring_fixture.sp

.control
set num_threads=1
shell rm -f ring_bands.txt

* Vectors that outlive a transient must exist before the first one.
let settle = 2
let counted = 2
let slack = 1.5
let tramp = 100e-12
let period = vector(2)*0 + 1/500e6
let edge = vector(2)*0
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

* Each band is one transient at vlo and then vhi. A level holds 2 settling and 2 counted
* periods plus slack, sized from the band before with 15 % added, since one band step
* lowers the frequency by 8 to 11 %.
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
  let e0 = edge[0]
  let e1 = edge[1] + 1e-9
  let e2 = edge[1] + 2e-9
  let e3 = edge[1] + 3e-9
  let e4 = edge[1] + 4e-9
  alterparam t1=$&e0
  alterparam t2=$&e1
  alterparam t3=$&e2
  alterparam t4=$&e3
  alterparam t5=$&e4
  reset
  let stop = edge[1]
  tran $&step $&stop 0 $&step
  let vd = v(s1p) - v(s1n)
  let level = 0
  while level < 2
    if level = 0
      let from = start + settle*period[0]
    else
      let from = edge[0] + tramp + settle*period[1]
    end
    let ta = -1
    let tb = -1
    meas tran ta when vd=0 rise=1 td=$&from
    meas tran tb when vd=0 rise=3 td=$&from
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
  let period = period*1.15
  let step = period[1]/1.15/50
  let band = band + 1
end
echo ring: $&failed points without a period
.endc
.end
