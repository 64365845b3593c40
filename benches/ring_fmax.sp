Ambraq ring band 0 at both window edges, closed and loaded as in the top
.include $ROOT/build/netlist/loads.spice

* window points, as in the ring bench
.param vlo={0.291667*vdd} vhi={0.625*vdd}

* band 0 at vlo from the start, at vhi from 20 ns
.param b0=0 b1=0 b2=0 b3=0
.param vc1={vlo} vc2={vhi} vc3={vhi} vc4={vhi} vc5={vhi} vc6={vhi}
.param t1=20n t2=60n t3=61n t4=62n t5=63n tramp=100p

.include $ROOT/benches/ring_fixture.sp

.control
set num_threads=1
tran 15p 40n 0 15p
let vd = v(s1p) - v(s1n)

* four periods at each level, after 8 ns of settling
meas tran lo_a when vd=0 rise=1 td=8n
meas tran lo_b when vd=0 rise=5 td=8n
meas tran hi_a when vd=0 rise=1 td=28n
meas tran hi_b when vd=0 rise=5 td=28n
if (lo_b < 20n) & (hi_b < 40n)
  let fmax_lo_mhz = 4e-6/(lo_b - lo_a)
  let fmax_hi_mhz = 4e-6/(hi_b - hi_a)
  let fmax_mhz = max(fmax_lo_mhz, fmax_hi_mhz)
  echo fmax_lo_mhz = $&fmax_lo_mhz
  echo fmax_hi_mhz = $&fmax_hi_mhz
  echo fmax_mhz = $&fmax_mhz
else
  echo ring: band 0 gave no four periods at a window edge
end
.endc
.end
