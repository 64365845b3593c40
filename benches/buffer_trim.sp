* cml2cmos duty, trim range and load at the corner frequency and at 720 MHz

.param fin = {50e6*ratio}
.param period = {1/fin}
.param fmax = 720e6

* supply and bias
vsup vdd 0 {vdd}
xbias vdd vbn vbcp vdd 0 bias

* ring node pair: RL loads, four tail units, node capacitance for a 45 degree stage at the drive frequency
.subckt ringnode inp inn outp outn vbn vdd vss cside=11u
xla vdd outn vss rppd w=1u l=5.5u b=0 m=1
xlb vdd outp vss rppd w=1u l=5.5u b=0 m=1
xca outn vss cap_cmim w={cside} l={cside} m=1
xcb outp vss cap_cmim w={cside} l={cside} m=1
xpa outn inp tail vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
xpb outp inn tail vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
xtail tail vbn vss vss sg13_lv_nmos w=32u l=0.5u ng=16 m=1
.ends

* drive at the corner frequency (50 MHz times ratio) and at 720 MHz
vinp sp 0 sin({vdd-0.25} 0.25 {fin} 0 0 0)
vinn sn 0 sin({vdd-0.25} -0.25 {fin} 0 0 0)
xda sp sn ap an vbn vdd 0 ringnode cside={11u*sqrt(500e6/fin)}
xdb sp sn bp bn vbn vdd 0 ringnode cside={11u*sqrt(500e6/fin)}
xde sp sn ep en vbn vdd 0 ringnode cside={11u*sqrt(500e6/fin)}
vfp fp 0 sin({vdd-0.25} 0.25 {fmax} 0 0 0)
vfn fn 0 sin({vdd-0.25} -0.25 {fmax} 0 0 0)
xdc fp fn cp cn vbn vdd 0 ringnode cside=9u

* buffers, two on each node pair as in the ring, trim code t5 (sign) t4..t0
vhi hi 0 {vdd}
vdut vdd0 0 {vdd}
vdut720 vdd4 0 {vdd}
vcin ap ap0 0
x0 ap0 an o0 0 0 0 0 0 0 vbn vdd0 0 cml2cmos
x3 ap an o3 hi 0 0 0 0 0 vbn vdd 0 cml2cmos
x1 bp bn o1 hi hi hi hi hi 0 vbn vdd 0 cml2cmos
x2 bp bn o2 hi hi hi hi hi hi vbn vdd 0 cml2cmos
x6 ep en o6 0 hi hi hi hi 0 vbn vdd 0 cml2cmos
x7 ep en o7 0 hi hi hi hi hi vbn vdd 0 cml2cmos
x4 cp cn o4 0 0 0 0 0 0 vbn vdd4 0 cml2cmos
x5 cp cn o5 0 0 0 0 0 0 vbn vdd 0 cml2cmos

* PHY load estimate, 50 fF a phase
c0 o0 0 50f
c1 o1 0 50f
c2 o2 0 50f
c3 o3 0 50f
c4 o4 0 50f
c5 o5 0 50f
c6 o6 0 50f
c7 o7 0 50f

.save v(o0) v(o1) v(o2) v(o3) v(o4) v(o6) v(o7) v(ap) v(cp) v(vbn) i(vdut) i(vdut720) i(vcin)
.tran 4p 100n

* duty from the vdd/2 crossings over eight cycles after 20 cycles
.meas tran d0_r when v(o0)={vdd/2} rise=1 td={20*period}
.meas tran d0_f when v(o0)={vdd/2} fall=1 td={20*period}
.meas tran d0_r8 when v(o0)={vdd/2} rise=9 td={20*period}
.meas tran d0_f8 when v(o0)={vdd/2} fall=9 td={20*period}
.meas tran d0_t param='(d0_r8 - d0_r)/8'
.meas tran duty_pct param='d0_f > d0_r ? 50*(d0_f - d0_r + d0_f8 - d0_r8)/d0_t : 50*(d0_f - d0_r + d0_f8 - d0_r8)/d0_t + 100'
.meas tran d3_r when v(o3)={vdd/2} rise=1 td={20*period}
.meas tran d3_f when v(o3)={vdd/2} fall=1 td={20*period}
.meas tran d3_r8 when v(o3)={vdd/2} rise=9 td={20*period}
.meas tran d3_f8 when v(o3)={vdd/2} fall=9 td={20*period}
.meas tran duty_plus1_pct param='d3_f > d3_r ? 50*(d3_f - d3_r + d3_f8 - d3_r8)/d0_t : 50*(d3_f - d3_r + d3_f8 - d3_r8)/d0_t + 100'
.meas tran d1_r when v(o1)={vdd/2} rise=1 td={20*period}
.meas tran d1_f when v(o1)={vdd/2} fall=1 td={20*period}
.meas tran d1_r8 when v(o1)={vdd/2} rise=9 td={20*period}
.meas tran d1_f8 when v(o1)={vdd/2} fall=9 td={20*period}
.meas tran duty_max_pct param='d1_f > d1_r ? 50*(d1_f - d1_r + d1_f8 - d1_r8)/d0_t : 50*(d1_f - d1_r + d1_f8 - d1_r8)/d0_t + 100'
.meas tran d2_r when v(o2)={vdd/2} rise=1 td={20*period}
.meas tran d2_f when v(o2)={vdd/2} fall=1 td={20*period}
.meas tran d2_r8 when v(o2)={vdd/2} rise=9 td={20*period}
.meas tran d2_f8 when v(o2)={vdd/2} fall=9 td={20*period}
.meas tran duty_min_pct param='d2_f > d2_r ? 50*(d2_f - d2_r + d2_f8 - d2_r8)/d0_t : 50*(d2_f - d2_r + d2_f8 - d2_r8)/d0_t + 100'
.meas tran lsb_pct param='(duty_max_pct - duty_min_pct)/62'
.meas tran lsb_centre_pct param='duty_plus1_pct - duty_pct'
.meas tran d6_r when v(o6)={vdd/2} rise=1 td={20*period}
.meas tran d6_f when v(o6)={vdd/2} fall=1 td={20*period}
.meas tran d6_r8 when v(o6)={vdd/2} rise=9 td={20*period}
.meas tran d6_f8 when v(o6)={vdd/2} fall=9 td={20*period}
.meas tran duty_plus30_pct param='d6_f > d6_r ? 50*(d6_f - d6_r + d6_f8 - d6_r8)/d0_t : 50*(d6_f - d6_r + d6_f8 - d6_r8)/d0_t + 100'
.meas tran d7_r when v(o7)={vdd/2} rise=1 td={20*period}
.meas tran d7_f when v(o7)={vdd/2} fall=1 td={20*period}
.meas tran d7_r8 when v(o7)={vdd/2} rise=9 td={20*period}
.meas tran d7_f8 when v(o7)={vdd/2} fall=9 td={20*period}
.meas tran duty_minus30_pct param='d7_f > d7_r ? 50*(d7_f - d7_r + d7_f8 - d7_r8)/d0_t : 50*(d7_f - d7_r + d7_f8 - d7_r8)/d0_t + 100'
.meas tran lsb_end_pct param='max(duty_max_pct - duty_plus30_pct, duty_minus30_pct - duty_min_pct)'

* 720 MHz phase
.meas tran d4_r when v(o4)={vdd/2} rise=1 td=40n
.meas tran d4_f when v(o4)={vdd/2} fall=1 td=40n
.meas tran d4_r8 when v(o4)={vdd/2} rise=9 td=40n
.meas tran d4_f8 when v(o4)={vdd/2} fall=9 td=40n
.meas tran d4_t param='(d4_r8 - d4_r)/8'
.meas tran duty_720_pct param='d4_f > d4_r ? 50*(d4_f - d4_r + d4_f8 - d4_r8)/d4_t : 50*(d4_f - d4_r + d4_f8 - d4_r8)/d4_t + 100'
.meas tran f720_mhz param='1e-6/d4_t'
.meas tran o4_min min v(o4) from=40n to=100n
.meas tran o4_max max v(o4) from=40n to=100n
.meas tran swing_720_pct param='100*(o4_max - o4_min)/vdd'

* input swing and supply power
.meas tran in_max max v(ap) from={20*period} to={28*period}
.meas tran in_min min v(ap) from={20*period} to={28*period}
.meas tran in_swing_v param='in_max - in_min'
.meas tran i0 avg i(vdut) from={20*period} to={28*period}
.meas tran power_uw param='-1e6*i0*vdd'
.meas tran i4 avg i(vdut720) from=40n to={40n + 36/fmax}
.meas tran power_720_uw param='-1e6*i4*vdd'

* Input capacitance from the charge that one input draws over eight cycles, both edges, so it
* includes the Miller part that the ring node sees.
.meas tran qin integ par('abs(i(vcin))') from={20*period} to={28*period}
.meas tran cin_ff param='1e15*qin/(16*in_swing_v)'
.control
set num_threads=1
.endc
.end
