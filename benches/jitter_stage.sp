Ambraq ring stage 1 held at points of the cycle: noise current into its output pair
* scripts/jitter_bench.py appends the preset, the held levels and the analyses.

.param band=6 vc0=0.6 vbn0=0.5 vip=0.95 vin=0.95
.param b0={floor(band/1)-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)}
+ b2={floor(band/4)-2*floor(band/8)} b3={floor(band/8)-2*floor(band/16)}

vsup vdd 0 {vdd}
vb0 band0 0 {b0*vdd}
vb1 band1 0 {b1*vdd}
vb2 band2 0 {b2*vdd}
vb3 band3 0 {b3*vdd}
vctl vctrl 0 {vc0}

* vbn held quiet at the bias cell's level: the bias's noise is counted from its own run
vbias vbn 0 {vbn0}

* ring opened at its closure, stage 1 inputs held at the transient's levels
vip inp 0 {vip}
vin inn 0 {vin}
xring inp inn s1p s1n s2p s2n s3p s3n s4p s4n vctrl band0 band1 band2 band3 0 0 vbn vdd 0 ring

* the two buffers of stage 1 and their 50 fF loads
xbuf0 s1p s1n ph0 0 0 0 0 0 0 vbn vdd 0 cml2cmos
xbuf180 s1n s1p ph180 0 0 0 0 0 0 vbn vdd 0 cml2cmos
xc0 ph0 0 cap_cmim w=5.77u l=5.77u m=1
xc180 ph180 0 cap_cmim w=5.77u l=5.77u m=1

* differential probe: current into s1p and out of s1n
ikn s1n s1p dc 0 ac 1
