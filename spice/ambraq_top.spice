* Ambraq analog top

.subckt ambraq_top ref ph0 ph90 ph180 ph270 div band0 band1 band2 band3 track fast r0 r1
+ i0 i1 i2 i3 i4 i5 cp_en vc_preset
+ t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5
+ t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5
+ bias_en vhi vlo dsel_hi dsel_lo duty_hi0 duty_hi1 duty_hi2 duty_hi3 vdd vss

* bias
xbias bias_en vbn vbcp vdd vss bias

* ring, closed here with its one inversion; stage 1 gives ph0/ph180 and stage 3 ph90/ph270
xring s4n s4p s1p s1n s2p s2n s3p s3n s4p s4n vctrl band0 band1 band2 band3 track fast vbn vdd vss ring

* phase buffers
xbuf0   s1p s1n ph0   t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 vbn vdd vss cml2cmos
xbuf90  s3p s3n ph90  t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 vbn vdd vss cml2cmos
xbuf180 s1n s1p ph180 t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 vbn vdd vss cml2cmos
xbuf270 s3n s3p ph270 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5 vbn vdd vss cml2cmos

* divider feed and dummies
* Every ring node carries exactly two buffer inputs, so stages 2 and 4 get dummies at trim code 0.
xbufdiv s2p s2n divclk vss vss vss vss vss vss vbn vdd vss cml2cmos
xdummy2 s2n s2p dummy2 vss vss vss vss vss vss vbn vdd vss cml2cmos
xdummy4 s4p s4n dummy4 vss vss vss vss vss vss vbn vdd vss cml2cmos
xdummy4b s4n s4p dummy4b vss vss vss vss vss vss vbn vdd vss cml2cmos

* dividers
xdiv2 divclk half vdd vss div2
xdiv456 half r0 r1 div vdd vss div456

* pfd, charge pump, filter
xpfd ref div up dn upb dnb vdd vss pfd
xcp up upb dn dnb cp_en i0 i1 i2 i3 i4 i5 vbcp vctrl vdd vss cp
xlpf vctrl vss lpf

* tracking window and preset
xwindow vctrl ref vc_preset vhi vlo vdd vss vctrl_window

* duty detectors
xduty0 ph0 ref dsel_hi dsel_lo duty_hi0 vdd vss duty_det
xduty1 ph90 ref dsel_hi dsel_lo duty_hi1 vdd vss duty_det
xduty2 ph180 ref dsel_hi dsel_lo duty_hi2 vdd vss duty_det
xduty3 ph270 ref dsel_hi dsel_lo duty_hi3 vdd vss duty_det

* estimated wire loads
cw_vctrl vctrl vss 20f
cw_vbn vbn vss 30f
cw_vbcp vbcp vss 10f
cw_divclk divclk vss 5f
cw_half half vss 5f
cw_div div vss 10f
cw_up up vss 3f
cw_dn dn vss 3f
cw_ph0 ph0 vss 10f
cw_ph90 ph90 vss 10f
cw_ph180 ph180 vss 10f
cw_ph270 ph270 vss 10f
.ends ambraq_top
