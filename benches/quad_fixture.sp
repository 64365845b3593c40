* Ambraq ring with its bias, eight buffers and their loads as in the analog top

* supply and bias, enabled by bias_on
vsup vdd 0 {vdd}
ven bias_en 0 {bias_on*vdd}
xbias bias_en vbn vbcp vdd 0 bias
cw_vbn vbn 0 30f

* band code and vctrl held at the loop's preset for the corner, tracking off
vb0 band0 0 {b0*vdd}
vb1 band1 0 {b1*vdd}
vb2 band2 0 {b2*vdd}
vb3 band3 0 {b3*vdd}
vctl vcsrc 0 {vc0}
xrctl vcsrc vctrl 0 rppd w=5u l=1.5u b=0 m=1
cw_vctrl vctrl 0 20f

xring s4n s4p s1p s1n s2p s2n s3p s3n s4p s4n vctrl band0 band1 band2 band3 0 0 vbn vdd 0 ring

* Trim codes from offset-binary values as the logic keeps them (32 is code 0). A value of 32 or
* more gives sign 0, which raises the duty, and magnitude value - 32. Less gives sign 1 and 32 - value.
.subckt trimcode m0 m1 m2 m3 m4 sign vdd value=32
.param mag={value >= 32 ? value - 32 : 32 - value}
vm0 m0 0 {vdd*(mag - 2*floor(mag/2))}
vm1 m1 0 {vdd*(floor(mag/2) - 2*floor(mag/4))}
vm2 m2 0 {vdd*(floor(mag/4) - 2*floor(mag/8))}
vm3 m3 0 {vdd*(floor(mag/8) - 2*floor(mag/16))}
vm4 m4 0 {vdd*floor(mag/16)}
vs sign 0 {value >= 32 ? 0 : vdd}
.ends
xtrim0 t0m0 t0m1 t0m2 t0m3 t0m4 t0s vdd trimcode value={value0}
xtrim1 t1m0 t1m1 t1m2 t1m3 t1m4 t1s vdd trimcode value={value1}
xtrim2 t2m0 t2m1 t2m2 t2m3 t2m4 t2s vdd trimcode value={value2}
xtrim3 t3m0 t3m1 t3m2 t3m3 t3m4 t3s vdd trimcode value={value3}

* phase buffers
xbuf0 s1p s1n ph0 t0m0 t0m1 t0m2 t0m3 t0m4 t0s vbn vdd 0 cml2cmos
xbuf90 s3p s3n ph90 t1m0 t1m1 t1m2 t1m3 t1m4 t1s vbn vdd 0 cml2cmos
xbuf180 s1n s1p ph180 t2m0 t2m1 t2m2 t2m3 t2m4 t2s vbn vdd 0 cml2cmos
xbuf270 s3n s3p ph270 t3m0 t3m1 t3m2 t3m3 t3m4 t3s vbn vdd 0 cml2cmos

* divider feed and dummies, so that every ring node carries two buffer inputs
xbufdiv s2p s2n divin 0 0 0 0 0 0 vbn vdd 0 cml2cmos
xbufd2 s2n s2p dummy2 0 0 0 0 0 0 vbn vdd 0 cml2cmos
xbufd4p s4p s4n dummy4p 0 0 0 0 0 0 vbn vdd 0 cml2cmos
xbufd4n s4n s4p dummy4n 0 0 0 0 0 0 vbn vdd 0 cml2cmos

* PHY load of 50 fF and 10 fF of wire on every phase, 50 fF on the divider feed and the dummies
xc0 ph0 0 cap_cmim w=5.77u l=5.77u m=1
xc90 ph90 0 cap_cmim w=5.77u l=5.77u m=1
xc180 ph180 0 cap_cmim w=5.77u l=5.77u m=1
xc270 ph270 0 cap_cmim w=5.77u l=5.77u m=1
cw0 ph0 0 10f
cw90 ph90 0 10f
cw180 ph180 0 10f
cw270 ph270 0 10f
xcdiv divin 0 cap_cmim w=5.77u l=5.77u m=1
xcd2 dummy2 0 cap_cmim w=5.77u l=5.77u m=1
xcd4p dummy4p 0 cap_cmim w=5.77u l=5.77u m=1
xcd4n dummy4n 0 cap_cmim w=5.77u l=5.77u m=1

* The ring starts from its DC operating point, where the balanced pairs already hold every node at
* its mean level in oscillation, and one charge kick across stage 1 sets it going. A start from
* .ic levels left the varactor coupling caps up to 0.25 V off, which took about 31 ns to leak
* away through rhigh.
ikick s1n s1p pwl(0 0 50p 0 100p {bias_on*100u} 250p {bias_on*100u} 300p 0)
