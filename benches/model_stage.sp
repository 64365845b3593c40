Ambraq ring stage for the model, on the ring opened at its closure: gain, 45-degree frequency and
* tracking unit, band and vctrl from sources
* scripts/model_bench.py appends the analyses.

* supply and bias
vsup vdd 0 {vdd}
xbias vdd vbn vbcp vdd 0 bias

* driving stage, its input swept about the output common mode through one RL unit each
.param vcm={vdd*(1 - 0.25/1.2)}
vcm dn 0 {vcm}
vdif dp dn dc 0 ac 1
xrp dp drvp 0 rppd w=1u l=5.5u b=0 m=1
xrn dn drvn 0 rppd w=1u l=5.5u b=0 m=1

* stage 1 drives, stage 2 is measured and stage 3 loads it, with two buffer inputs on each output
xring drvp drvn inp inn outp outn nextp nextn lastp lastn vctl band0 band1 band2 band3 track fast vbn vdd 0
+ ring
xbufp outp outn bufp 0 0 0 0 0 0 vbn vdd 0 cml2cmos
xbufn outn outp bufn 0 0 0 0 0 0 vbn vdd 0 cml2cmos
xcbp bufp 0 cap_cmim w=5.77u l=5.77u m=1
xcbn bufn 0 cap_cmim w=5.77u l=5.77u m=1

* band code and vctrl; with fast held (its DC value), tg follows track. In the transient the
* unit ramps on through the starved driver and switches back through the fast one at 30 us.
vb0 band0 0 0
vb1 band1 0 0
vb2 band2 0 0
vb3 band3 0 0
* vctrl at vmid; the model bench sets it again from the ring bench's window
vctl vctl 0 {vdd/2}
vtrack track 0 dc 0 pwl(0 0 1u 0 1.0002u {vdd} 30u {vdd} 30.0002u 0)
vfast fast 0 dc {vdd} pwl(0 0 30u 0 30.0002u {vdd})

* probe current into outn, for the node capacitance
iprobe 0 outn dc 0 ac 0
