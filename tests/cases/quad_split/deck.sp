* quad at ss, sample 3
.option seed=3 reltol=1e-3
.param vdd=1.14
.include cells.spice
vsup vdd 0 {vdd}
xbias bias_en vbn vbcp vdd 0 bias
xrctl vcsrc vctrl 0 rppd w=5u l=1.5u b=0 m=1
xring s4n s4p s1p s1n s2p s2n s3p s3n s4p s4n vctrl band0 band1 band2 band3 0 0 vbn vdd 0 ring
.subckt trimcode m0 m1 m2 m3 m4 sign vdd value=32
vs sign 0 {value >= 32 ? 0 : vdd}
.ends
xtrim0 t0m0 t0m1 t0m2 t0m3 t0m4 t0s vdd trimcode value={value0}
xbuf0 s1p s1n ph0 t0m0 t0m1 t0m2 t0m3 t0m4 t0s vbn vdd 0 cml2cmos
xbuf90 s3p s3n ph90 t1m0 t1m1 t1m2 t1m3 t1m4 t1s vbn vdd 0 cml2cmos
xbuf180 s1n s1p ph180 t2m0 t2m1 t2m2 t2m3 t2m4 t2s vbn vdd 0 cml2cmos
xbuf270 s3n s3p ph270 t3m0 t3m1 t3m2 t3m3 t3m4 t3s vbn vdd 0 cml2cmos
xbufd2 s2n s2p dummy2 0 0 0 0 0 0 vbn vdd 0 cml2cmos
xc0 ph0 0 cap_cmim w=5.77u l=5.77u m=1
xcd4n dummy4n 0 cap_cmim w=5.77u l=5.77u m=1
.save v(ph0) v(ph90) v(ph180) v(ph270) v(s1p) v(s1n) v(s3p) v(s3n)
.tran {period/100} {25*period} 0 {period/100}

.control
set num_threads=1
run
set wr_vecnames
wrdata quad.dat v(ph0) v(ph90) v(ph180) v(ph270) v(s1p) v(s1n) v(s3p) v(s3n)
.endc
.end
