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
* each power group's current through its 0 V source (scripts/loop_bench.py writes the grouped top)
save i(v.xtop.vp_ring) i(v.xtop.vp_buffers) i(v.xtop.vp_bias) i(v.xtop.vp_dividers)
save i(v.xtop.vp_pfd_cp) i(v.xtop.vp_window) i(v.xtop.vp_detectors)
tran 40p 180n
let supply_w = -i(vsupply)*v(vdd)
meas tran supply_avg avg supply_w from=100n to=180n
let total_mw = supply_avg*1e3
print total_mw
let ring_w = i(v.xtop.vp_ring)*v(vdd)
meas tran ring_avg avg ring_w from=100n to=180n
let ring_mw = ring_avg*1e3
let buffers_w = i(v.xtop.vp_buffers)*v(vdd)
meas tran buffers_avg avg buffers_w from=100n to=180n
let buffers_mw = buffers_avg*1e3
let bias_w = i(v.xtop.vp_bias)*v(vdd)
meas tran bias_avg avg bias_w from=100n to=180n
let bias_mw = bias_avg*1e3
let dividers_w = i(v.xtop.vp_dividers)*v(vdd)
meas tran dividers_avg avg dividers_w from=100n to=180n
let dividers_mw = dividers_avg*1e3
let pfd_cp_w = i(v.xtop.vp_pfd_cp)*v(vdd)
meas tran pfd_cp_avg avg pfd_cp_w from=100n to=180n
let pfd_cp_mw = pfd_cp_avg*1e3
let window_w = i(v.xtop.vp_window)*v(vdd)
meas tran window_avg avg window_w from=100n to=180n
let window_mw = window_avg*1e3
let detectors_w = i(v.xtop.vp_detectors)*v(vdd)
meas tran detectors_avg avg detectors_w from=100n to=180n
let detectors_mw = detectors_avg*1e3
print ring_mw buffers_mw bias_mw dividers_mw pfd_cp_mw window_mw detectors_mw
wrdata power.dat v(ref) v(div) v(ph0) v(xtop.vctrl)
rusage totaltime
.endc
.end
