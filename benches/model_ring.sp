Ambraq ring for the model's capacitance fit: band code, vctrl, track and fast from sources
* scripts/model_bench.py writes the sources (vb0..vb3, vctl, vtrack, vfast) and the analysis.

* Gear integration: with the trapezoidal rule the tt run at 27 C stopped at 92.5 ns, where the
* track step and the vctrl ramp share a breakpoint, on a timestep too small at the bias ladder
.option method=gear

* supply and bias
vsup vdd 0 {vdd}
xbias vdd vbn vbcp vdd 0 bias

* vctrl through about 90 ohm, as in the ring bench
xrctl vcsrc vctrl 0 rppd w=5u l=1.5u b=0 m=1

xring s4n s4p s1p s1n s2p s2n s3p s3n s4p s4n vctrl band0 band1 band2 band3 track fast vbn vdd 0 ring

* two buffer inputs on every node; the stage-4 dummies carry trim +16 for the trim LSB
xbuf0 s1p s1n ph0 0 0 0 0 0 0 vbn vdd 0 cml2cmos
xbuf180 s1n s1p ph180 0 0 0 0 0 0 vbn vdd 0 cml2cmos
xbuf90 s3p s3n ph90 0 0 0 0 0 0 vbn vdd 0 cml2cmos
xbuf270 s3n s3p ph270 0 0 0 0 0 0 vbn vdd 0 cml2cmos
xbufdiv s2p s2n divin 0 0 0 0 0 0 vbn vdd 0 cml2cmos
xbufd2 s2n s2p dummy2 0 0 0 0 0 0 vbn vdd 0 cml2cmos
xbufd4p s4p s4n dummy4p 0 0 0 0 vdd 0 vbn vdd 0 cml2cmos
xbufd4n s4n s4p dummy4n 0 0 0 0 vdd 0 vbn vdd 0 cml2cmos

* 50 fF on every buffer output
xc0 ph0 0 cap_cmim w=5.77u l=5.77u m=1
xc180 ph180 0 cap_cmim w=5.77u l=5.77u m=1
xc90 ph90 0 cap_cmim w=5.77u l=5.77u m=1
xc270 ph270 0 cap_cmim w=5.77u l=5.77u m=1
xcdiv divin 0 cap_cmim w=5.77u l=5.77u m=1
xcd2 dummy2 0 cap_cmim w=5.77u l=5.77u m=1
xcd4p dummy4p 0 cap_cmim w=5.77u l=5.77u m=1
xcd4n dummy4n 0 cap_cmim w=5.77u l=5.77u m=1

* start-up kick on s1p, twin idle device on s1n
vkick kick 0 pwl(0 0 50p 0 100p {vdd} 250p {vdd} 300p 0)
xkickp s1p kick 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xkickn s1n 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
