Ambraq ring opened at its closure and driven by a sine, for the model's wp at the ring's own waveform
* scripts/model_blocks.py (chain_run) sets the sine, the band and vctrl, and appends the analyses.

* supply and bias
vsup vdd 0 {vdd}
xbias vdd vbn vbcp vdd 0 bias

* ideal differential sine about the ring's common mode
vsp inp 0 dc {vdd - 0.25} sin({vdd - 0.25} 0.17 700meg)
vsn inn 0 dc {vdd - 0.25} sin({vdd - 0.25} -0.17 700meg)

* the four stages in a chain, every output loaded as a ring node: next stage and two buffer inputs
xring inp inn ap an bp bn cp cn dp dn vctl band0 band1 band2 band3 0 0 vbn vdd 0 ring
xbap ap an bap 0 0 0 0 0 0 vbn vdd 0 cml2cmos
xban an ap ban 0 0 0 0 0 0 vbn vdd 0 cml2cmos
xbbp bp bn bbp 0 0 0 0 0 0 vbn vdd 0 cml2cmos
xbbn bn bp bbn 0 0 0 0 0 0 vbn vdd 0 cml2cmos
xbcp cp cn bcp 0 0 0 0 0 0 vbn vdd 0 cml2cmos
xbcn cn cp bcn 0 0 0 0 0 0 vbn vdd 0 cml2cmos
xbdp dp dn bdp 0 0 0 0 0 0 vbn vdd 0 cml2cmos
xbdn dn dp bdn 0 0 0 0 0 0 vbn vdd 0 cml2cmos
xcap bap 0 cap_cmim w=5.77u l=5.77u m=1
xcan ban 0 cap_cmim w=5.77u l=5.77u m=1
xcbp bbp 0 cap_cmim w=5.77u l=5.77u m=1
xcbn bbn 0 cap_cmim w=5.77u l=5.77u m=1
xccp bcp 0 cap_cmim w=5.77u l=5.77u m=1
xccn bcn 0 cap_cmim w=5.77u l=5.77u m=1
xcdp bdp 0 cap_cmim w=5.77u l=5.77u m=1
xcdn bdn 0 cap_cmim w=5.77u l=5.77u m=1

* band code and vctrl
vb0 band0 0 0
vb1 band1 0 0
vb2 band2 0 0
vb3 band3 0 0
vctl vctl 0 {vdd/2}
