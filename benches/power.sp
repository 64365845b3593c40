Ambraq supply power in lock
.include ../spice/ambraq_top.spice

* preset codes in lock (defaults; loop_bench.py appends the corner's own)
.param ratio=10 band=6 icp=16 vc0=0.6 tref=1.5n tcp=30n

.include loop_fixture.sp

* start in lock: filter at the locked vctrl, reference aligned with div
* power is averaged over four reference cycles from 100 ns, after the start run's 60 ns
.ic v(xtop.vctrl)={vc0} v(xtop.xlpf.zero)={vc0} v(xtop.s1p)={vdd-0.5} v(xtop.s1n)={vdd}

.control
set num_threads=1
save v(vdd) i(vsupply) v(ref) v(div) v(ph0) v(xtop.vctrl)
tran 40p 180n
let supply_w = -i(vsupply)*v(vdd)
meas tran supply_avg avg supply_w from=100n to=180n
let total_mw = supply_avg*1e3
print total_mw
wrdata power.dat v(ref) v(div) v(ph0) v(xtop.vctrl)
rusage totaltime
.endc
.end
