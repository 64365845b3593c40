* Ambraq four-stage ring

.subckt ring s1p s1n s2p s2n s3p s3n s4p s4n vctrl band0 band1 band2 band3 track fast vbn vdd vss
x1 s4n s4p s1p s1n vctrl band0 band1 band2 band3 track fast vbn vdd vss ring_stage
x2 s1p s1n s2p s2n vctrl band0 band1 band2 band3 track fast vbn vdd vss ring_stage
x3 s2p s2n s3p s3n vctrl band0 band1 band2 band3 track fast vbn vdd vss ring_stage
x4 s3p s3n s4p s4n vctrl band0 band1 band2 band3 track fast vbn vdd vss ring_stage

* estimated wire load
cw1p s1p vss 3f
cw1n s1n vss 3f
cw2p s2p vss 3f
cw2n s2n vss 3f
cw3p s3p vss 3f
cw3n s3n vss 3f
cw4p s4p vss 3f
cw4n s4n vss 3f
.ends ring
