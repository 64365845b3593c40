Bias testbench: replica swing loop and cp reference under ring and cp gate load

* rppd bodies inside the cells sit on the substrate net

vsup vdd 0 {vdd}
vload vddl 0 {vdd}
ven ensrc 0 pulse(0 {vdd} 200n 100p 100p 10u 20u)
ren ensrc en 1k
xdut en vbn vbcp vdd 0 bias

* ring and buffer tails, 24 units
xtails tails vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 m=24
rtails vddl tails 250

* tail unit under a quarter-scale half stage
xq1 vddl q1 0 rppd w=1u l=5.5u b=0 m=1
xq2 q1 q2 0 rppd w=1u l=5.5u b=0 m=1
xq3 q2 q3 0 rppd w=1u l=5.5u b=0 m=1
xq4 q3 qd 0 rppd w=1u l=5.5u b=0 m=1
xqin qd vddl qs 0 sg13_lv_nmos w=4u l=0.13u
viu qs qt 0
xqtail qt vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=4

* cp DAC gates, 64 units, and one unit at a cascode-source level
xcpload cpload vbcp 0 0 sg13_lv_nmos w=1u l=2u m=64
rcpload vddl cpload 5k
xcpunit cpd vbcp 0 0 sg13_lv_nmos w=1u l=2u
vcp cpd 0 {0.3*vdd}

.control
set num_threads=1
tran 0.5n 3u
meas tran iu avg i(viu) from=2.5u to=3u
let dropnow = v(vdd) - v(xdut.rep)
meas tran drop avg dropnow from=2.5u to=3u
meas tran icp avg i(vcp) from=2.5u to=3u
meas tran isup avg i(vsup) from=2.5u to=3u
meas tran vsupply avg v(vdd) from=2.5u to=3u
meas tran vbnfinal avg v(vbn) from=2.5u to=3u
meas tran vbcpfinal avg v(vbcp) from=2.5u to=3u
meas tran vbnoff max v(vbn) from=100n to=200n
meas tran vbcpoff max v(vbcp) from=100n to=200n
let vbnerr = abs(v(vbn) - vbnfinal) / vbnfinal
meas tran tsettle when vbnerr=0.01 cross=last
let vbcperr = abs(v(vbcp) - vbcpfinal) / vbcpfinal
meas tran tsettlecp when vbcperr=0.01 cross=last
let iu_ua = iu * 1e6
let drop_v = drop
let icp_lsb_ua = -icp * 1e6
let settle_us = (tsettle - 200n) * 1e6
let settle_cp_us = (tsettlecp - 200n) * 1e6
let power_uw = -isup * vsupply * 1e6
let vbn_v = vbnfinal
let vbcp_v = vbcpfinal
let vbn_off_mv = vbnoff * 1e3
let vbcp_off_mv = vbcpoff * 1e3
print iu_ua
print drop_v
print icp_lsb_ua
print settle_us
print settle_cp_us
print power_uw
print vbn_v
print vbcp_v
print vbn_off_mv
print vbcp_off_mv
.endc

.end
