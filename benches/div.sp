* div: div2 and div456 at 600 MHz and 900 MHz, and from a cml2cmos buffer at the highest band-0 frequency

.param fa=600e6 fb=900e6 fc=1.15e9 edge=50p
.param r0v={ratio==10 ? vdd : 0} r1v={ratio==12 ? vdd : 0}
.param vh={vdd/2}

* supplies
vdut_a vdda 0 {vdd}
vdut_b vddb 0 {vdd}
vaux vddx 0 {vdd}
vr0 r0 0 {r0v}
vr1 r1 0 {r1v}

* 600 MHz chain
vsrc_a srca 0 pulse(0 {vdd} 1n {edge} {edge} {0.5/fa-edge} {1/fa})
rsrc_a srca drva 200
xdrv1_a drvb_a drva vddx 0 sg13g2_inv_2
xdrv2_a clka drvb_a vddx 0 sg13g2_inv_4
xdiv2_a clka qa vdda 0 div2
xdiv456_a qa r0 r1 outa vdda 0 div456
xload_a loadq_a loadqn_a outa vddx vddx vddx 0 sg13g2_dfrbp_1
* estimated wire to the pfd
cwire_a outa 0 5f

* 900 MHz chain
vsrc_b srcb 0 pulse(0 {vdd} 1n {edge} {edge} {0.5/fb-edge} {1/fb})
rsrc_b srcb drvb 200
xdrv1_b drvb_b drvb vddx 0 sg13g2_inv_2
xdrv2_b clkb drvb_b vddx 0 sg13g2_inv_4
xdiv2_b clkb qb vddb 0 div2
xdiv456_b qb r0 r1 outb vddb 0 div456
xload_b loadq_b loadqn_b outb vddx vddx vddx 0 sg13g2_dfrbp_1
* estimated wire to the pfd
cwire_b outb 0 5f

* buffer-fed chain at 1.15 GHz, band 0 at ff and -40 C: a ring node pair drives the divider
* feed buffer and its dummy, as stage 2 of the ring does
vdut_c vddc 0 {vdd}
xbias vddx vbn vbcp vddx 0 bias
.subckt ringnode inp inn outp outn vbn vdd vss cside=7u
xla vdd outn vss rppd w=1u l=5.5u b=0 m=1
xlb vdd outp vss rppd w=1u l=5.5u b=0 m=1
xca outn vss cap_cmim w={cside} l={cside} m=1
xcb outp vss cap_cmim w={cside} l={cside} m=1
xpa outn inp tail vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
xpb outp inn tail vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
xtail tail vbn vss vss sg13_lv_nmos w=32u l=0.5u ng=16 m=1
.ends
vinp_c sp_c 0 sin({vdd-0.25} 0.25 {fc} 0 0 0)
vinn_c sn_c 0 sin({vdd-0.25} -0.25 {fc} 0 0 0)
xnode_c sp_c sn_c np_c nn_c vbn vddx 0 ringnode
xbuf_c np_c nn_c clkc 0 0 0 0 0 0 vbn vddx 0 cml2cmos
xdummy_c np_c nn_c dummyc 0 0 0 0 0 0 vbn vddx 0 cml2cmos
xdiv2_c clkc qc vddc 0 div2
xdiv456_c qc r0 r1 outc vddc 0 div456
xload_c loadq_c loadqn_c outc vddx vddx vddx 0 sg13g2_dfrbp_1
cwire_c outc 0 5f

* start states 101 and 010, the two states a plain Johnson count by 6 never leaves
.ic v(xdiv456_a.x1.net5)={vdd} v(xdiv456_a.x1.net6)=0
.ic v(xdiv456_a.x2.net5)=0 v(xdiv456_a.x2.net6)={vdd}
.ic v(xdiv456_a.x3.net5)={vdd} v(xdiv456_a.x3.net6)=0
.ic v(xdiv456_b.x1.net5)=0 v(xdiv456_b.x1.net6)={vdd}
.ic v(xdiv456_b.x2.net5)={vdd} v(xdiv456_b.x2.net6)=0
.ic v(xdiv456_b.x3.net5)=0 v(xdiv456_b.x3.net6)={vdd}
.ic v(xdiv456_c.x1.net5)={vdd} v(xdiv456_c.x1.net6)=0
.ic v(xdiv456_c.x2.net5)=0 v(xdiv456_c.x2.net6)={vdd}
.ic v(xdiv456_c.x3.net5)={vdd} v(xdiv456_c.x3.net6)=0

.tran 20p {22*ratio/fa}

* divide ratio, 16 output periods against 120 input periods
.meas tran ina_0 when v(clka)=vh rise=10
.meas tran ina_1 when v(clka)=vh rise=130
.meas tran outa_0 when v(outa)=vh rise=4
.meas tran outa_1 when v(outa)=vh rise=20
.meas tran ratio_measured param='(outa_1-outa_0)/16/((ina_1-ina_0)/120)'

.meas tran inb_0 when v(clkb)=vh rise=10
.meas tran inb_1 when v(clkb)=vh rise=130
.meas tran outb_0 when v(outb)=vh rise=4
.meas tran outb_1 when v(outb)=vh rise=20
.meas tran ratio_900 param='(outb_1-outb_0)/16/((inb_1-inb_0)/120)'
.meas tran ratio_ok param='abs(ratio_measured-ratio) < 1e-3 && abs(ratio_900-ratio) < 1e-3 ? 1 : 0'

* div2 alone
.meas tran qa_0 when v(qa)=vh rise=10
.meas tran qa_1 when v(qa)=vh rise=50
.meas tran qb_0 when v(qb)=vh rise=10
.meas tran qb_1 when v(qb)=vh rise=50
.meas tran qb_fall when v(qb)=vh fall=10
.meas tran div2_ratio_600 param='(qa_1-qa_0)/40/((ina_1-ina_0)/120)'
.meas tran div2_ratio_900 param='(qb_1-qb_0)/40/((inb_1-inb_0)/120)'
.meas tran div2_ok param='abs(div2_ratio_600-2) < 1e-3 && abs(div2_ratio_900-2) < 1e-3 ? 1 : 0'
.meas tran div2_duty_900_pct param='100*((qb_fall-qb_0)/((qb_1-qb_0)/40) - floor((qb_fall-qb_0)/((qb_1-qb_0)/40)))'

* buffer-fed chain: div2 and the whole chain count exactly, and div2 toggles on every buffer edge
.meas tran inc_0 when v(clkc)=vh rise=20
.meas tran inc_1 when v(clkc)=vh rise=260
.meas tran qc_0 when v(qc)=vh rise=10
.meas tran qc_1 when v(qc)=vh rise=130
.meas tran outc_0 when v(outc)=vh rise=4
.meas tran outc_1 when v(outc)=vh rise=20
.meas tran div2_ratio_fast param='(qc_1-qc_0)/120/((inc_1-inc_0)/240)'
.meas tran ratio_fast param='(outc_1-outc_0)/16/((inc_1-inc_0)/240)'
.meas tran buffer_mhz param='240/(inc_1-inc_0)/1e6'
.meas tran fast_ok param='abs(div2_ratio_fast-2) < 1e-3 && abs(ratio_fast-ratio) < 1e-3 && abs(buffer_mhz*1e6/fc-1) < 1e-3 ? 1 : 0'

* clock to out, taken modulo one input period
.meas tran clk_to_out_ps param='1e12*((outa_0-ina_0) - floor((outa_0-ina_0)/((ina_1-ina_0)/120))*((ina_1-ina_0)/120))'
.meas tran div2_delay_ps param='1e12*((qa_0-ina_0) - floor((qa_0-ina_0)/((ina_1-ina_0)/120))*((ina_1-ina_0)/120))'

* power of div2 and div456 at 600 MHz
.meas tran idut_a avg i(vdut_a) from={6*ratio/fa} to={18*ratio/fa}
.meas tran power_uw param='-1e6*idut_a*vdd'

.end
