* Codes, reference and supply of the Ambraq loop benches

* code bits
.param b0={floor(band/1)-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)}
+ b2={floor(band/4)-2*floor(band/8)} b3={floor(band/8)-2*floor(band/16)}
.param c0={floor(icp/1)-2*floor(icp/2)} c1={floor(icp/2)-2*floor(icp/4)} c2={floor(icp/4)-2*floor(icp/8)}
+ c3={floor(icp/8)-2*floor(icp/16)} c4={floor(icp/16)-2*floor(icp/32)} c5={floor(icp/32)-2*floor(icp/64)}
.param r0v={ratio==10 ? 1 : 0} r1v={ratio==12 ? 1 : 0}

* supply
vsupply vdd 0 {vdd}

* 50 MHz reference, 100 ps edges through 50 ohm
vref refsource 0 pulse(0 {vdd} {tref} 100p 100p 9.9n 20n)
rref refsource ref 50

* static codes through 1 kohm
vband0 band0s 0 {vdd*b0}
rband0 band0s band0 1k
vband1 band1s 0 {vdd*b1}
rband1 band1s band1 1k
vband2 band2s 0 {vdd*b2}
rband2 band2s band2 1k
vband3 band3s 0 {vdd*b3}
rband3 band3s band3 1k
vicp0 icp0s 0 {vdd*c0}
ricp0 icp0s icp0 1k
vicp1 icp1s 0 {vdd*c1}
ricp1 icp1s icp1 1k
vicp2 icp2s 0 {vdd*c2}
ricp2 icp2s icp2 1k
vicp3 icp3s 0 {vdd*c3}
ricp3 icp3s icp3 1k
vicp4 icp4s 0 {vdd*c4}
ricp4 icp4s icp4 1k
vicp5 icp5s 0 {vdd*c5}
ricp5 icp5s icp5 1k
vr0 r0s 0 {vdd*r0v}
rr0 r0s r0 1k
vr1 r1s 0 {vdd*r1v}
rr1 r1s r1 1k
venable enables 0 {vdd}
rbiasen enables bias_en 1k

* cp enabled after the first ref and div edges have cleared the PFD
vcpen cpens 0 pwl(0 0 {tcp} 0 {tcp+100p} {vdd})
rcpen cpens cp_en 1k
vlow lows 0 0
rpreset lows vc_preset 1k
rtrack lows track 1k
rfast lows fast 1k
rselhi lows dsel_hi 1k
rsello lows dsel_lo 1k
rtrim lows trim 1k
