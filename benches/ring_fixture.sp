* Ambraq ring with its bias, eight buffers and their loads, vctrl levels and band code

* supply and bias
vsup vdd 0 {vdd}
xbias vdd vbn vbcp vdd 0 bias

* band code, tracking held off
vb0 band0 0 {b0*vdd}
vb1 band1 0 {b1*vdd}
vb2 band2 0 {b2*vdd}
vb3 band3 0 {b3*vdd}

* vctrl through about 90 ohm, one level per interval
vctl vcsrc 0 pwl(0 {vc1} {t1} {vc1} {t1+tramp} {vc2} {t2} {vc2} {t2+tramp} {vc3}
+ {t3} {vc3} {t3+tramp} {vc4} {t4} {vc4} {t4+tramp} {vc5} {t5} {vc5} {t5+tramp} {vc6})
xrctl vcsrc vctrl 0 rppd w=5u l=1.5u b=0 m=1

xring s4n s4p s1p s1n s2p s2n s3p s3n s4p s4n vctrl band0 band1 band2 band3 0 0 vbn vdd 0 ring

* two buffer inputs on every node: phases on stages 1 and 3, divider feed on 2, dummies
xbuf0 s1p s1n ph0 0 0 0 0 0 0 vbn vdd 0 cml2cmos
xbuf180 s1n s1p ph180 0 0 0 0 0 0 vbn vdd 0 cml2cmos
xbuf90 s3p s3n ph90 0 0 0 0 0 0 vbn vdd 0 cml2cmos
xbuf270 s3n s3p ph270 0 0 0 0 0 0 vbn vdd 0 cml2cmos
xbufdiv s2p s2n divin 0 0 0 0 0 0 vbn vdd 0 cml2cmos
xbufd2 s2n s2p dummy2 0 0 0 0 0 0 vbn vdd 0 cml2cmos
xbufd4p s4p s4n dummy4p 0 0 0 0 0 0 vbn vdd 0 cml2cmos
xbufd4n s4n s4p dummy4n 0 0 0 0 0 0 vbn vdd 0 cml2cmos

* 50 fF on every buffer output
xc0 ph0 0 cap_cmim w=5.77u l=5.77u m=1
xc180 ph180 0 cap_cmim w=5.77u l=5.77u m=1
xc90 ph90 0 cap_cmim w=5.77u l=5.77u m=1
xc270 ph270 0 cap_cmim w=5.77u l=5.77u m=1
xcdiv divin 0 cap_cmim w=5.77u l=5.77u m=1
xcd2 dummy2 0 cap_cmim w=5.77u l=5.77u m=1
xcd4p dummy4p 0 cap_cmim w=5.77u l=5.77u m=1
xcd4n dummy4n 0 cap_cmim w=5.77u l=5.77u m=1

* start-up kick: one short pulse pulls s1p down, s1n carries the same device idle
vkick kick 0 pwl(0 0 50p 0 100p {vdd} 250p {vdd} 300p 0)
xkickp s1p kick 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xkickn s1n 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
