v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=inn}
C {opin.sym} -200 -360 0 0 {name=p3 lab=s1p}
C {opin.sym} -200 -340 0 0 {name=p4 lab=s1n}
C {opin.sym} -200 -320 0 0 {name=p5 lab=s2p}
C {opin.sym} -200 -300 0 0 {name=p6 lab=s2n}
C {opin.sym} -200 -280 0 0 {name=p7 lab=s3p}
C {opin.sym} -200 -260 0 0 {name=p8 lab=s3n}
C {opin.sym} -200 -240 0 0 {name=p9 lab=s4p}
C {opin.sym} -200 -220 0 0 {name=p10 lab=s4n}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=vctrl}
C {ipin.sym} -400 -180 0 0 {name=p12 lab=band0}
C {ipin.sym} -400 -160 0 0 {name=p13 lab=band1}
C {ipin.sym} -400 -140 0 0 {name=p14 lab=band2}
C {ipin.sym} -400 -120 0 0 {name=p15 lab=band3}
C {ipin.sym} -400 -100 0 0 {name=p16 lab=track}
C {ipin.sym} -400 -80 0 0 {name=p17 lab=fast}
C {ipin.sym} -400 -60 0 0 {name=p18 lab=vbn}
C {iopin.sym} -200 -40 0 0 {name=p19 lab=vdd}
C {iopin.sym} -200 -20 0 0 {name=p20 lab=vss}
T {The ring is left open: the level above ties inp to s4n and inn to s4p.} -400 -480 0 0 0.3 0.3 {}
C {ring_stage.sym} 200 0 0 0 {name=x1}
C {lab_pin.sym} 50 -90 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 50 -70 0 0 {name=l2 lab=inn}
C {lab_pin.sym} 50 -50 0 0 {name=l3 lab=vctrl}
C {lab_pin.sym} 50 -30 0 0 {name=l4 lab=band0}
C {lab_pin.sym} 50 -10 0 0 {name=l5 lab=band1}
C {lab_pin.sym} 50 10 0 0 {name=l6 lab=band2}
C {lab_pin.sym} 50 30 0 0 {name=l7 lab=band3}
C {lab_pin.sym} 50 50 0 0 {name=l8 lab=track}
C {lab_pin.sym} 50 70 0 0 {name=l9 lab=fast}
C {lab_pin.sym} 50 90 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 350 -90 2 0 {name=l11 lab=s1p}
C {lab_pin.sym} 350 -70 2 0 {name=l12 lab=s1n}
C {lab_pin.sym} 350 -50 2 0 {name=l13 lab=vdd}
C {lab_pin.sym} 350 -30 2 0 {name=l14 lab=vss}
C {ring_stage.sym} 600 0 0 0 {name=x2}
C {lab_pin.sym} 450 -90 0 0 {name=l15 lab=s1p}
C {lab_pin.sym} 450 -70 0 0 {name=l16 lab=s1n}
C {lab_pin.sym} 450 -50 0 0 {name=l17 lab=vctrl}
C {lab_pin.sym} 450 -30 0 0 {name=l18 lab=band0}
C {lab_pin.sym} 450 -10 0 0 {name=l19 lab=band1}
C {lab_pin.sym} 450 10 0 0 {name=l20 lab=band2}
C {lab_pin.sym} 450 30 0 0 {name=l21 lab=band3}
C {lab_pin.sym} 450 50 0 0 {name=l22 lab=track}
C {lab_pin.sym} 450 70 0 0 {name=l23 lab=fast}
C {lab_pin.sym} 450 90 0 0 {name=l24 lab=vbn}
C {lab_pin.sym} 750 -90 2 0 {name=l25 lab=s2p}
C {lab_pin.sym} 750 -70 2 0 {name=l26 lab=s2n}
C {lab_pin.sym} 750 -50 2 0 {name=l27 lab=vdd}
C {lab_pin.sym} 750 -30 2 0 {name=l28 lab=vss}
C {ring_stage.sym} 1000 0 0 0 {name=x3}
C {lab_pin.sym} 850 -90 0 0 {name=l29 lab=s2p}
C {lab_pin.sym} 850 -70 0 0 {name=l30 lab=s2n}
C {lab_pin.sym} 850 -50 0 0 {name=l31 lab=vctrl}
C {lab_pin.sym} 850 -30 0 0 {name=l32 lab=band0}
C {lab_pin.sym} 850 -10 0 0 {name=l33 lab=band1}
C {lab_pin.sym} 850 10 0 0 {name=l34 lab=band2}
C {lab_pin.sym} 850 30 0 0 {name=l35 lab=band3}
C {lab_pin.sym} 850 50 0 0 {name=l36 lab=track}
C {lab_pin.sym} 850 70 0 0 {name=l37 lab=fast}
C {lab_pin.sym} 850 90 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 1150 -90 2 0 {name=l39 lab=s3p}
C {lab_pin.sym} 1150 -70 2 0 {name=l40 lab=s3n}
C {lab_pin.sym} 1150 -50 2 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1150 -30 2 0 {name=l42 lab=vss}
C {ring_stage.sym} 1400 0 0 0 {name=x4}
C {lab_pin.sym} 1250 -90 0 0 {name=l43 lab=s3p}
C {lab_pin.sym} 1250 -70 0 0 {name=l44 lab=s3n}
C {lab_pin.sym} 1250 -50 0 0 {name=l45 lab=vctrl}
C {lab_pin.sym} 1250 -30 0 0 {name=l46 lab=band0}
C {lab_pin.sym} 1250 -10 0 0 {name=l47 lab=band1}
C {lab_pin.sym} 1250 10 0 0 {name=l48 lab=band2}
C {lab_pin.sym} 1250 30 0 0 {name=l49 lab=band3}
C {lab_pin.sym} 1250 50 0 0 {name=l50 lab=track}
C {lab_pin.sym} 1250 70 0 0 {name=l51 lab=fast}
C {lab_pin.sym} 1250 90 0 0 {name=l52 lab=vbn}
C {lab_pin.sym} 1550 -90 2 0 {name=l53 lab=s4p}
C {lab_pin.sym} 1550 -70 2 0 {name=l54 lab=s4n}
C {lab_pin.sym} 1550 -50 2 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1550 -30 2 0 {name=l56 lab=vss}
