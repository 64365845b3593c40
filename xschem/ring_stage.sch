v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 40 0 0 {name=p2 lab=inn}
C {opin.sym} -600 80 0 0 {name=p3 lab=outp}
C {opin.sym} -600 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -600 160 0 0 {name=p5 lab=vctrl}
C {ipin.sym} -600 200 0 0 {name=p6 lab=band0}
C {ipin.sym} -600 240 0 0 {name=p7 lab=band1}
C {ipin.sym} -600 280 0 0 {name=p8 lab=band2}
C {ipin.sym} -600 320 0 0 {name=p9 lab=band3}
C {ipin.sym} -600 360 0 0 {name=p10 lab=track}
C {ipin.sym} -600 400 0 0 {name=p11 lab=fast}
C {ipin.sym} -600 440 0 0 {name=p12 lab=vbn}
C {iopin.sym} -600 480 0 0 {name=p13 lab=vdd}
C {iopin.sym} -600 520 0 0 {name=p14 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=R1 w=1u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -370 0 0 {name=l2 lab=outn}
T {load: one RL unit, 1.49 kOhm} 40 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -400 0 0 {name=R2 w=1u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -430 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 200 -370 0 0 {name=l4 lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l5 lab=outn}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 -170 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=vss}
T {pair: A0 2.1 at 125 C, 167 uA a side} 40 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 220 -170 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 220 -200 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M3 l=0.5u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 80 0 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 120 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l16 lab=vss}
T {tail: four vbn units, 333 uA, swing 0.5 V} 140 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MVN l=1u w=22u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -370 0 0 {name=lv1000 lab=vctrl}
C {lab_pin.sym} 580 -400 0 0 {name=lv1001 lab=outn}
C {lab_pin.sym} 620 -430 0 0 {name=lv1002 lab=vctrl}
C {lab_pin.sym} 620 -400 0 0 {name=lv1003 lab=vctrl}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 800 -400 0 0 {name=MNN l=1u w=1.5u ng=1 m=1 rfmode=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=lv1004 lab=vctrl}
C {lab_pin.sym} 780 -400 0 0 {name=lv1005 lab=outn}
C {lab_pin.sym} 820 -370 0 0 {name=lv1006 lab=vctrl}
C {lab_pin.sym} 820 -400 0 0 {name=lv1007 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 -400 0 0 {name=MAN l=1u w=1.6u ng=1 m=1 rfmode=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 0 {name=lv1008 lab=vctrl}
C {lab_pin.sym} 980 -400 0 0 {name=lv1009 lab=vgn}
C {lab_pin.sym} 1020 -370 0 0 {name=lv1010 lab=vctrl}
C {lab_pin.sym} 1020 -400 0 0 {name=lv1011 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 -600 0 0 {name=CAN model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -630 0 0 {name=lv1012 lab=outn}
C {lab_pin.sym} 1000 -570 0 0 {name=lv1013 lab=vgn}
C {sg13g2_pr/rhigh.sym} 1200 -600 0 0 {name=RAN w=0.5u l=60u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -630 0 0 {name=lv1014 lab=vdd}
C {lab_pin.sym} 1200 -570 0 0 {name=lv1015 lab=vgn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -400 0 0 {name=MVP l=1u w=22u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -370 0 0 {name=lv1016 lab=vctrl}
C {lab_pin.sym} 1480 -400 0 0 {name=lv1017 lab=outp}
C {lab_pin.sym} 1520 -430 0 0 {name=lv1018 lab=vctrl}
C {lab_pin.sym} 1520 -400 0 0 {name=lv1019 lab=vctrl}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1700 -400 0 0 {name=MNP l=1u w=1.5u ng=1 m=1 rfmode=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -430 0 0 {name=lv1020 lab=vctrl}
C {lab_pin.sym} 1680 -400 0 0 {name=lv1021 lab=outp}
C {lab_pin.sym} 1720 -370 0 0 {name=lv1022 lab=vctrl}
C {lab_pin.sym} 1720 -400 0 0 {name=lv1023 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1900 -400 0 0 {name=MAP l=1u w=1.6u ng=1 m=1 rfmode=0 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -430 0 0 {name=lv1024 lab=vctrl}
C {lab_pin.sym} 1880 -400 0 0 {name=lv1025 lab=vgp}
C {lab_pin.sym} 1920 -370 0 0 {name=lv1026 lab=vctrl}
C {lab_pin.sym} 1920 -400 0 0 {name=lv1027 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1900 -600 0 0 {name=CAP model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 -630 0 0 {name=lv1028 lab=outp}
C {lab_pin.sym} 1900 -570 0 0 {name=lv1029 lab=vgp}
C {sg13g2_pr/rhigh.sym} 2100 -600 0 0 {name=RAP w=0.5u l=60u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -630 0 0 {name=lv1030 lab=vdd}
C {lab_pin.sym} 2100 -570 0 0 {name=lv1031 lab=vgp}
T {varactor: PMOS in its own n-well on vctrl, accumulation over the window} 600 -480 0 0 0.2 0.2 {}
T {NMOS slice, inverts near vlo} 800 -480 0 0 0.2 0.2 {}
T {AC-coupled slice at vdd, inverts near vhi; cmim 120 fF, five times its gate} 1000 -680 0 0 0.2 0.2 {}
T {rhigh about 170k, ten times the slice's reactance at wp} 1200 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C0n model=cap_cmim w=3.0u l=3.0u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 0 230 0 0 {name=l30 lab=b0n}
T {bank bit 0: 1 unit, 14 fF, for 6% band overlap on the extracted ring at ss} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MS0n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l31 lab=b0n}
C {lab_pin.sym} -20 320 0 0 {name=l32 lab=band0}
C {lab_pin.sym} 20 350 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l34 lab=vss}
T {switch: 1 um a unit, Ron*Cu near 10 ps} 40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MU0n l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l35 lab=b0n}
C {lab_pin.sym} 180 200 0 0 {name=l36 lab=band0}
C {lab_pin.sym} 220 170 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l38 lab=vdd}
T {pull-up gated by the band bit: an off plate held at vdd through about 140k, far above the unit at wp} 240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=C1n model=cap_cmim w=3.0u l=3.0u m=2 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l39 lab=outn}
C {lab_pin.sym} 400 230 0 0 {name=l40 lab=b1n}
T {bank bit 1: 2 units, 14 fF each} 440 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=MS1n l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 0 {name=l41 lab=b1n}
C {lab_pin.sym} 380 320 0 0 {name=l42 lab=band1}
C {lab_pin.sym} 420 350 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 420 320 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MU1n l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l45 lab=b1n}
C {lab_pin.sym} 580 200 0 0 {name=l46 lab=band1}
C {lab_pin.sym} 620 170 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 620 200 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=C2n model=cap_cmim w=3.0u l=3.0u m=4 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l49 lab=outn}
C {lab_pin.sym} 800 230 0 0 {name=l50 lab=b2n}
T {bank bit 2: 4 units, 14 fF each} 840 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 320 0 0 {name=MS2n l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 0 {name=l51 lab=b2n}
C {lab_pin.sym} 780 320 0 0 {name=l52 lab=band2}
C {lab_pin.sym} 820 350 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 820 320 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MU2n l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 230 0 0 {name=l55 lab=b2n}
C {lab_pin.sym} 980 200 0 0 {name=l56 lab=band2}
C {lab_pin.sym} 1020 170 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1020 200 0 0 {name=l58 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=C3n model=cap_cmim w=3.0u l=3.0u m=8 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l59 lab=outn}
C {lab_pin.sym} 1200 230 0 0 {name=l60 lab=b3n}
T {bank bit 3: 8 units, 14 fF each} 1240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 320 0 0 {name=MS3n l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 0 {name=l61 lab=b3n}
C {lab_pin.sym} 1180 320 0 0 {name=l62 lab=band3}
C {lab_pin.sym} 1220 350 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1220 320 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MU3n l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 230 0 0 {name=l65 lab=b3n}
C {lab_pin.sym} 1380 200 0 0 {name=l66 lab=band3}
C {lab_pin.sym} 1420 170 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1420 200 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1600 200 0 0 {name=C4n model=cap_cmim w=3.0u l=3.0u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=l69 lab=outn}
C {lab_pin.sym} 1600 230 0 0 {name=l70 lab=tn}
T {tracking unit, one bank unit, 14 fF} 1640 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 320 0 0 {name=MS4n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 290 0 0 {name=l71 lab=tn}
C {lab_pin.sym} 1580 320 0 0 {name=l72 lab=tg}
C {lab_pin.sym} 1620 350 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1620 320 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MU4n l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l75 lab=tn}
C {lab_pin.sym} 1780 200 0 0 {name=l76 lab=tg}
C {lab_pin.sym} 1820 170 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1820 200 0 0 {name=l78 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C0p model=cap_cmim w=3.0u l=3.0u m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l79 lab=outp}
C {lab_pin.sym} 0 830 0 0 {name=l80 lab=b0p}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 920 0 0 {name=MS0p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 890 0 0 {name=l81 lab=b0p}
C {lab_pin.sym} -20 920 0 0 {name=l82 lab=band0}
C {lab_pin.sym} 20 950 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 20 920 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MU0p l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l85 lab=b0p}
C {lab_pin.sym} 180 800 0 0 {name=l86 lab=band0}
C {lab_pin.sym} 220 770 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 220 800 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 400 800 0 0 {name=C1p model=cap_cmim w=3.0u l=3.0u m=2 spiceprefix=X}
C {lab_pin.sym} 400 770 0 0 {name=l89 lab=outp}
C {lab_pin.sym} 400 830 0 0 {name=l90 lab=b1p}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 920 0 0 {name=MS1p l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 890 0 0 {name=l91 lab=b1p}
C {lab_pin.sym} 380 920 0 0 {name=l92 lab=band1}
C {lab_pin.sym} 420 950 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 420 920 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MU1p l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 830 0 0 {name=l95 lab=b1p}
C {lab_pin.sym} 580 800 0 0 {name=l96 lab=band1}
C {lab_pin.sym} 620 770 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 620 800 0 0 {name=l98 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 800 800 0 0 {name=C2p model=cap_cmim w=3.0u l=3.0u m=4 spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l99 lab=outp}
C {lab_pin.sym} 800 830 0 0 {name=l100 lab=b2p}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 920 0 0 {name=MS2p l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 890 0 0 {name=l101 lab=b2p}
C {lab_pin.sym} 780 920 0 0 {name=l102 lab=band2}
C {lab_pin.sym} 820 950 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 820 920 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=MU2p l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 830 0 0 {name=l105 lab=b2p}
C {lab_pin.sym} 980 800 0 0 {name=l106 lab=band2}
C {lab_pin.sym} 1020 770 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1020 800 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=C3p model=cap_cmim w=3.0u l=3.0u m=8 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=l109 lab=outp}
C {lab_pin.sym} 1200 830 0 0 {name=l110 lab=b3p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 920 0 0 {name=MS3p l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 890 0 0 {name=l111 lab=b3p}
C {lab_pin.sym} 1180 920 0 0 {name=l112 lab=band3}
C {lab_pin.sym} 1220 950 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 1220 920 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=MU3p l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 830 0 0 {name=l115 lab=b3p}
C {lab_pin.sym} 1380 800 0 0 {name=l116 lab=band3}
C {lab_pin.sym} 1420 770 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1420 800 0 0 {name=l118 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1600 800 0 0 {name=C4p model=cap_cmim w=3.0u l=3.0u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 770 0 0 {name=l119 lab=outp}
C {lab_pin.sym} 1600 830 0 0 {name=l120 lab=tp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 920 0 0 {name=MS4p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 890 0 0 {name=l121 lab=tp}
C {lab_pin.sym} 1580 920 0 0 {name=l122 lab=tg}
C {lab_pin.sym} 1620 950 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1620 920 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=MU4p l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 830 0 0 {name=l125 lab=tp}
C {lab_pin.sym} 1780 800 0 0 {name=l126 lab=tg}
C {lab_pin.sym} 1820 770 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 1820 800 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -400 0 0 {name=MB1 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -430 0 0 {name=l129 lab=pb}
C {lab_pin.sym} 2180 -400 0 0 {name=l130 lab=vbn}
C {lab_pin.sym} 2220 -370 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 2220 -400 0 0 {name=l132 lab=vss}
T {reference: about 1 uA from vbn} 2240 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -600 0 0 {name=MB2 l=1u w=1u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -570 0 0 {name=l133 lab=pb}
C {lab_pin.sym} 2180 -600 0 0 {name=l134 lab=pb}
C {lab_pin.sym} 2220 -630 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 2220 -600 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -600 0 0 {name=MB3 l=14u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -570 0 0 {name=l137 lab=nb}
C {lab_pin.sym} 2380 -600 0 0 {name=l138 lab=pb}
C {lab_pin.sym} 2420 -630 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 2420 -600 0 0 {name=l140 lab=vdd}
T {mirror 1/140, 14 nA} 2440 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -400 0 0 {name=MB4 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 0 {name=l141 lab=nb}
C {lab_pin.sym} 2380 -400 0 0 {name=l142 lab=nb}
C {lab_pin.sym} 2420 -370 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 2420 -400 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 30 0 0 {name=l145 lab=trackb}
C {lab_pin.sym} 2180 0 0 0 {name=l146 lab=track}
C {lab_pin.sym} 2220 -30 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 2220 0 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=MD2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 0 {name=l149 lab=trackb}
C {lab_pin.sym} 2180 200 0 0 {name=l150 lab=track}
C {lab_pin.sym} 2220 230 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 2220 200 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -200 0 0 {name=MD3 l=14u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -170 0 0 {name=l153 lab=rampp}
C {lab_pin.sym} 2580 -200 0 0 {name=l154 lab=pb}
C {lab_pin.sym} 2620 -230 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 2620 -200 0 0 {name=l156 lab=vdd}
T {starved driver: 14 nA each way} 2640 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MD4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 30 0 0 {name=l157 lab=tg}
C {lab_pin.sym} 2580 0 0 0 {name=l158 lab=trackb}
C {lab_pin.sym} 2620 -30 0 0 {name=l159 lab=rampp}
C {lab_pin.sym} 2620 0 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 200 0 0 {name=MD5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 170 0 0 {name=l161 lab=tg}
C {lab_pin.sym} 2580 200 0 0 {name=l162 lab=trackb}
C {lab_pin.sym} 2620 230 0 0 {name=l163 lab=rampn}
C {lab_pin.sym} 2620 200 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 400 0 0 {name=MD6 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 370 0 0 {name=l165 lab=rampn}
C {lab_pin.sym} 2580 400 0 0 {name=l166 lab=nb}
C {lab_pin.sym} 2620 430 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 2620 400 0 0 {name=l168 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2900 200 0 0 {name=CR model=cap_cmim w=12.2u l=12.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2900 170 0 0 {name=l169 lab=tg}
C {lab_pin.sym} 2900 230 0 0 {name=l170 lab=vss}
T {ramp: 230 fF at 14 nA, about 20 us} 2940 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 600 0 0 {name=MF1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 630 0 0 {name=l171 lab=trackd}
C {lab_pin.sym} 2180 600 0 0 {name=l172 lab=trackb}
C {lab_pin.sym} 2220 570 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 2220 600 0 0 {name=l174 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 800 0 0 {name=MF2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 770 0 0 {name=l175 lab=trackd}
C {lab_pin.sym} 2180 800 0 0 {name=l176 lab=trackb}
C {lab_pin.sym} 2220 830 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 2220 800 0 0 {name=l178 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 600 0 0 {name=MF3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 630 0 0 {name=l179 lab=fastb}
C {lab_pin.sym} 2580 600 0 0 {name=l180 lab=fast}
C {lab_pin.sym} 2620 570 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 2620 600 0 0 {name=l182 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 800 0 0 {name=MF4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 770 0 0 {name=l183 lab=fastb}
C {lab_pin.sym} 2580 800 0 0 {name=l184 lab=fast}
C {lab_pin.sym} 2620 830 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 2620 800 0 0 {name=l186 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 600 0 0 {name=MF5 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 570 0 0 {name=l187 lab=tg}
C {lab_pin.sym} 2980 600 0 0 {name=l188 lab=fast}
C {lab_pin.sym} 3020 630 0 0 {name=l189 lab=trackd}
C {lab_pin.sym} 3020 600 0 0 {name=l190 lab=vss}
T {fast switch-back in about 2 ns, long L for low leakage} 3040 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 800 0 0 {name=MF6 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 830 0 0 {name=l191 lab=tg}
C {lab_pin.sym} 2980 800 0 0 {name=l192 lab=fastb}
C {lab_pin.sym} 3020 770 0 0 {name=l193 lab=trackd}
C {lab_pin.sym} 3020 800 0 0 {name=l194 lab=vdd}
