* Ambraq analog top with its codes, reference, supply and PHY loads

.include loop_sources.sp

* 10 GOhm from every node to ground: the operating point of the whole top at ss does not converge
* without it at Icp code 10, whose off DAC units leave nodes floating, nor with 1 TOhm once the
* bank's off plates are switched to vdd
.option rshunt=1e10

* DUT, trims at code 0
xtop ref ph0 ph90 ph180 ph270 div band0 band1 band2 band3 track fast r0 r1
+ icp0 icp1 icp2 icp3 icp4 icp5 cp_en vc_preset
+ trim trim trim trim trim trim trim trim trim trim trim trim
+ trim trim trim trim trim trim trim trim trim trim trim trim
+ bias_en vhi vlo dsel_hi dsel_lo duty_hi0 duty_hi1 duty_hi2 duty_hi3 vdd 0 ambraq_top

* PHY load
cload0 ph0 0 50f
cload90 ph90 0 50f
cload180 ph180 0 50f
cload270 ph270 0 50f

* cp pass logic as it stands with en low; without it the operating point at ss does not converge
.ic v(xtop.xcp.enb)={vdd} v(xtop.xcp.ub)={vdd} v(xtop.xcp.db)={vdd} v(xtop.xcp.ux)=0 v(xtop.xcp.dx)=0 v(xtop.xcp.udb)={vdd} v(xtop.xcp.ddb)={vdd}
.ic v(xtop.xcp.uon)=0 v(xtop.xcp.don)=0 v(xtop.xcp.uonb)={vdd} v(xtop.xcp.donb)={vdd} v(xtop.xcp.ucut)=0 v(xtop.xcp.dcut)=0 v(xtop.xcp.ucutb)={vdd} v(xtop.xcp.dcutb)={vdd}
