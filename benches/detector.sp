* duty_det taps against sources of known duty

.param fin = {50e6*ratio}
.param period = {1/fin}
.param tedge = 30p

* supply
vsup vdd 0 {vdd}
vhi hi 0 {vdd}

* reference clock, 50 MHz, through a driver resistance
vclk clks 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
rclk clks clk 500

* sources of known duty through 400 Ohm into the PHY load
* Their edges are staggered, because coincident pulse breakpoints stall the time step.
.subckt knownduty out vdd duty=0.5 delay=0
vp s 0 pulse(0 {vdd} {delay} {tedge} {tedge} {duty*period-tedge} {period})
rs s out 400
cl out 0 50f
.ends

* Two cases a tap, 0.3% either side of it on the taps at 51.5% and 48.5% of vdd, and 0.25% either
* side of vdd/2. A tap stuck at vdd/2, or the two select lines swapped, fails at least one case.
xkhi1 khi1 vdd knownduty duty=0.518 delay=0.11n
xkhi2 khi2 vdd knownduty duty=0.512 delay=0.23n
xklo1 klo1 vdd knownduty duty=0.482 delay=0.37n
xklo2 klo2 vdd knownduty duty=0.488 delay=0.51n
xkmid1 kmid1 vdd knownduty duty=0.5025 delay=0.65n
xkmid2 kmid2 vdd knownduty duty=0.4975 delay=0.79n

xdhi1 khi1 clk hi 0 dhi1 vdd 0 duty_det
xdhi2 khi2 clk hi 0 dhi2 vdd 0 duty_det
xdlo1 klo1 clk 0 hi dlo1 vdd 0 duty_det
xdlo2 klo2 clk 0 hi dlo2 vdd 0 duty_det
xdmid1 kmid1 clk 0 0 dmid1 vdd 0 duty_det
xdmid2 kmid2 clk 0 0 dmid2 vdd 0 duty_det

* The averagers start at their final values, so their settling (about 0.6 us by hand) is not part of this check.
.ic v(xdhi1.a1)={0.518*vdd} v(xdhi1.avg)={0.518*vdd} v(xdhi2.a1)={0.512*vdd} v(xdhi2.avg)={0.512*vdd}
.ic v(xdlo1.a1)={0.482*vdd} v(xdlo1.avg)={0.482*vdd} v(xdlo2.a1)={0.488*vdd} v(xdlo2.avg)={0.488*vdd}
.ic v(xdmid1.a1)={0.5025*vdd} v(xdmid1.avg)={0.5025*vdd}
.ic v(xdmid2.a1)={0.4975*vdd} v(xdmid2.avg)={0.4975*vdd}

.save v(dhi1) v(dhi2) v(dlo1) v(dlo2) v(dmid1) v(dmid2)
.tran 20p 42n 0 20p

* decisions after the clock edges at 2 and 22 ns
.meas tran hi1a find v(dhi1) at=21n
.meas tran hi1b find v(dhi1) at=41n
.meas tran hi2a find v(dhi2) at=21n
.meas tran hi2b find v(dhi2) at=41n
.meas tran lo1a find v(dlo1) at=21n
.meas tran lo1b find v(dlo1) at=41n
.meas tran lo2a find v(dlo2) at=21n
.meas tran lo2b find v(dlo2) at=41n
.meas tran mid1a find v(dmid1) at=21n
.meas tran mid1b find v(dmid1) at=41n
.meas tran mid2a find v(dmid2) at=21n
.meas tran mid2b find v(dmid2) at=41n
.meas tran tap_hi_ok param='(hi1a > 0.8*vdd && hi1b > 0.8*vdd && hi2a < 0.2*vdd && hi2b < 0.2*vdd) ? 1 : 0'
.meas tran tap_lo_ok param='(lo1a < 0.2*vdd && lo1b < 0.2*vdd && lo2a > 0.8*vdd && lo2b > 0.8*vdd) ? 1 : 0'
.meas tran tap_mid_ok param='(mid1a > 0.8*vdd && mid1b > 0.8*vdd && mid2a < 0.2*vdd && mid2b < 0.2*vdd) ? 1 : 0'
.meas tran det_window_ok param='tap_hi_ok*tap_lo_ok*tap_mid_ok'

.control
set num_threads=1
.endc
.end
