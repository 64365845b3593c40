v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -1200 40 0 0 {name=p2 lab=inn}
C {opin.sym} -1000 80 0 0 {name=p3 lab=outp}
C {opin.sym} -1000 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -1200 160 0 0 {name=p5 lab=tp0}
C {ipin.sym} -1200 200 0 0 {name=p6 lab=tp1}
C {ipin.sym} -1200 240 0 0 {name=p7 lab=tp2}
C {ipin.sym} -1200 280 0 0 {name=p8 lab=tp3}
C {ipin.sym} -1200 320 0 0 {name=p9 lab=tp4}
C {ipin.sym} -1200 360 0 0 {name=p10 lab=tp5}
C {ipin.sym} -1200 400 0 0 {name=p11 lab=tn0}
C {ipin.sym} -1200 440 0 0 {name=p12 lab=tn1}
C {ipin.sym} -1200 480 0 0 {name=p13 lab=tn2}
C {ipin.sym} -1200 520 0 0 {name=p14 lab=tn3}
C {ipin.sym} -1200 560 0 0 {name=p15 lab=tn4}
C {ipin.sym} -1200 600 0 0 {name=p16 lab=tn5}
C {ipin.sym} -1200 640 0 0 {name=p17 lab=vbn}
C {iopin.sym} -1000 680 0 0 {name=p18 lab=vdd}
C {iopin.sym} -1000 720 0 0 {name=p19 lab=vss}
T {pre-amplifier} -40 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=R1 w=2u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -370 0 0 {name=l2 lab=pn}
T {load: 3.3 kOhm, 0.41 V drop at 250 uA; at 50 um2 the loads add 0.25 mV of offset} 30 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -400 0 0 {name=R2 w=2u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -430 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 200 -370 0 0 {name=l4 lab=pp}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M1 l=0.4u w=50u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l5 lab=pn}
C {lab_pin.sym} 20 -170 0 0 {name=l6 lab=tail}
C {lab_pin.sym} -20 -200 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=vss}
T {pair: 20 um2 a side for about 1.1 mV of offset; W/L 125 keeps gm/I high enough for a gain of 3 at ss} 40 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M2 l=0.4u w=50u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l9 lab=pp}
C {lab_pin.sym} 220 -170 0 0 {name=l10 lab=tail}
C {lab_pin.sym} 180 -200 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 220 -200 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M0 l=0.5u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 120 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 80 0 0 0 {name=l15 lab=vbn}
C {lab_pin.sym} 120 0 0 0 {name=l16 lab=vss}
T {tail: three vbn units, 250 uA} 140 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -200 0 0 {name=C1 model=cap_cmim w=2.2u l=2.2u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -230 0 0 {name=l17 lab=inp}
C {lab_pin.sym} 400 -170 0 0 {name=l18 lab=pp}
T {neutralising, about 8 fF, a third of the pair's gate-drain overlap: 16 to 25 fF less on a ring node for 3% of the gain} 430 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -200 0 0 {name=C2 model=cap_cmim w=2.2u l=2.2u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -230 0 0 {name=l19 lab=inn}
C {lab_pin.sym} 600 -170 0 0 {name=l20 lab=pn}
T {converter for outp} -40 440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MP1 l=0.35u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l21 lab=na_p}
C {lab_pin.sym} 20 630 0 0 {name=l22 lab=ct_p}
C {lab_pin.sym} -20 600 0 0 {name=l23 lab=pp}
C {lab_pin.sym} 20 600 0 0 {name=l24 lab=vss}
T {pair: 1.4 um2 keeps the load on pp and pn light; the pre-amplifier's gain of about 4 divides its offset} 40 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MP2 l=0.35u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l25 lab=nb_p}
C {lab_pin.sym} 220 630 0 0 {name=l26 lab=ct_p}
C {lab_pin.sym} 180 600 0 0 {name=l27 lab=pn}
C {lab_pin.sym} 220 600 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 800 0 0 {name=MP0 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 770 0 0 {name=l29 lab=ct_p}
C {lab_pin.sym} 120 830 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 80 800 0 0 {name=l31 lab=vbn}
C {lab_pin.sym} 120 800 0 0 {name=l32 lab=vss}
T {tail: one vbn unit} 140 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MP3 l=0.8u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 20 510 0 0 {name=l34 lab=na_p}
C {lab_pin.sym} -20 480 0 0 {name=l35 lab=na_p}
C {lab_pin.sym} 20 480 0 0 {name=l36 lab=vdd}
T {mirror: 0.8 um long, so na sits at 0.52 V at ss and its gm is 0.7 of the pair's} 40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 480 0 0 {name=MP4 l=0.8u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 450 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 220 510 0 0 {name=l38 lab=nb_p}
C {lab_pin.sym} 180 480 0 0 {name=l39 lab=na_p}
C {lab_pin.sym} 220 480 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RP1 w=0.5u l=29u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 0 {name=l41 lab=mid_p}
C {lab_pin.sym} 600 630 0 0 {name=l42 lab=nb_p}
T {15 kOhm: holds nb at the first inverter's trip point and divides both inverters' offsets by gm Rf} 630 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 480 0 0 {name=MP5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 450 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 820 510 0 0 {name=l44 lab=mid_p}
C {lab_pin.sym} 780 480 0 0 {name=l45 lab=nb_p}
C {lab_pin.sym} 820 480 0 0 {name=l46 lab=vdd}
T {both inverters at one P/N ratio, so their trip points match} 840 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 680 0 0 {name=MP6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 650 0 0 {name=l47 lab=mid_p}
C {lab_pin.sym} 820 710 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 780 680 0 0 {name=l49 lab=nb_p}
C {lab_pin.sym} 820 680 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 480 0 0 {name=MP7 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 450 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1020 510 0 0 {name=l52 lab=outp}
C {lab_pin.sym} 980 480 0 0 {name=l53 lab=mid_p}
C {lab_pin.sym} 1020 480 0 0 {name=l54 lab=vdd}
T {drives 50 fF of PHY load and 10 fF of wire} 1040 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 680 0 0 {name=MP8 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 650 0 0 {name=l55 lab=outp}
C {lab_pin.sym} 1020 710 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 980 680 0 0 {name=l57 lab=mid_p}
C {lab_pin.sym} 1020 680 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MP20 l=9u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l59 lab=trim_p}
C {lab_pin.sym} 20 1130 0 0 {name=l60 lab=s0_p}
C {lab_pin.sym} -20 1100 0 0 {name=l61 lab=vbn}
C {lab_pin.sym} 20 1100 0 0 {name=l62 lab=vss}
T {trim unit: 1/390 of a vbn unit at tt; narrow and long, so its share falls to 1/490 at ss and the LSB holds over the corners} 40 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MP30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l63 lab=s0_p}
C {lab_pin.sym} 20 1330 0 0 {name=l64 lab=vss}
C {lab_pin.sym} -20 1300 0 0 {name=l65 lab=tp0}
C {lab_pin.sym} 20 1300 0 0 {name=l66 lab=vss}
T {switch at ground, its width following the bit's weight: the trim node's load and each unit's drop stay the same for every code} 40 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=MP21 l=9u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 0 {name=l67 lab=trim_p}
C {lab_pin.sym} 220 1130 0 0 {name=l68 lab=s1_p}
C {lab_pin.sym} 180 1100 0 0 {name=l69 lab=vbn}
C {lab_pin.sym} 220 1100 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 0 {name=MP31 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1270 0 0 {name=l71 lab=s1_p}
C {lab_pin.sym} 220 1330 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 180 1300 0 0 {name=l73 lab=tp1}
C {lab_pin.sym} 220 1300 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=MP22 l=9u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1070 0 0 {name=l75 lab=trim_p}
C {lab_pin.sym} 420 1130 0 0 {name=l76 lab=s2_p}
C {lab_pin.sym} 380 1100 0 0 {name=l77 lab=vbn}
C {lab_pin.sym} 420 1100 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1300 0 0 {name=MP32 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1270 0 0 {name=l79 lab=s2_p}
C {lab_pin.sym} 420 1330 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 380 1300 0 0 {name=l81 lab=tp2}
C {lab_pin.sym} 420 1300 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=MP23 l=9u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 0 {name=l83 lab=trim_p}
C {lab_pin.sym} 620 1130 0 0 {name=l84 lab=s3_p}
C {lab_pin.sym} 580 1100 0 0 {name=l85 lab=vbn}
C {lab_pin.sym} 620 1100 0 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1300 0 0 {name=MP33 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 0 {name=l87 lab=s3_p}
C {lab_pin.sym} 620 1330 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 580 1300 0 0 {name=l89 lab=tp3}
C {lab_pin.sym} 620 1300 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1100 0 0 {name=MP24 l=9u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 0 {name=l91 lab=trim_p}
C {lab_pin.sym} 820 1130 0 0 {name=l92 lab=s4_p}
C {lab_pin.sym} 780 1100 0 0 {name=l93 lab=vbn}
C {lab_pin.sym} 820 1100 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=MP34 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 0 {name=l95 lab=s4_p}
C {lab_pin.sym} 820 1330 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 780 1300 0 0 {name=l97 lab=tp4}
C {lab_pin.sym} 820 1300 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1100 0 0 {name=MP40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1070 0 0 {name=l99 lab=na_p}
C {lab_pin.sym} 1120 1130 0 0 {name=l100 lab=trim_p}
C {lab_pin.sym} 1080 1100 0 0 {name=l101 lab=t5n_p}
C {lab_pin.sym} 1120 1100 0 0 {name=l102 lab=vss}
T {sign 0 sinks from na and raises the duty} 1140 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1100 0 0 {name=MP41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1070 0 0 {name=l103 lab=up_p}
C {lab_pin.sym} 1320 1130 0 0 {name=l104 lab=trim_p}
C {lab_pin.sym} 1280 1100 0 0 {name=l105 lab=tp5}
C {lab_pin.sym} 1320 1100 0 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=MP42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1520 1030 0 0 {name=l108 lab=t5n_p}
C {lab_pin.sym} 1480 1000 0 0 {name=l109 lab=tp5}
C {lab_pin.sym} 1520 1000 0 0 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=MP43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l111 lab=t5n_p}
C {lab_pin.sym} 1520 1230 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 1480 1200 0 0 {name=l113 lab=tp5}
C {lab_pin.sym} 1520 1200 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 850 0 0 {name=MP44 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 820 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1320 880 0 0 {name=l116 lab=up_p}
C {lab_pin.sym} 1280 850 0 0 {name=l117 lab=up_p}
C {lab_pin.sym} 1320 850 0 0 {name=l118 lab=vdd}
T {sign 1 sources the trim current into na through this mirror, so both signs act on the low-swing diode node} 1340 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 850 0 0 {name=MP45 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 820 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1520 880 0 0 {name=l120 lab=na_p}
C {lab_pin.sym} 1480 850 0 0 {name=l121 lab=up_p}
C {lab_pin.sym} 1520 850 0 0 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1300 0 0 {name=MP46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1270 0 0 {name=l123 lab=na_p}
C {lab_pin.sym} 1120 1330 0 0 {name=l124 lab=dummy_p}
C {lab_pin.sym} 1080 1300 0 0 {name=l125 lab=tp5}
C {lab_pin.sym} 1120 1300 0 0 {name=l126 lab=vss}
T {dummy trim node on the side the sign leaves, so na keeps one load for both signs} 1140 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1300 0 0 {name=MP47 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1270 0 0 {name=l127 lab=up_p}
C {lab_pin.sym} 1320 1330 0 0 {name=l128 lab=dummy_p}
C {lab_pin.sym} 1280 1300 0 0 {name=l129 lab=t5n_p}
C {lab_pin.sym} 1320 1300 0 0 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1400 0 0 {name=MP48 l=0.13u w=0.3u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 0 {name=l131 lab=dummy_p}
C {lab_pin.sym} 1520 1430 0 0 {name=l132 lab=vss}
C {lab_pin.sym} 1480 1400 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 1520 1400 0 0 {name=l134 lab=vss}
T {converter for outn} -40 1840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MN1 l=0.35u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l135 lab=na_n}
C {lab_pin.sym} 20 2030 0 0 {name=l136 lab=ct_n}
C {lab_pin.sym} -20 2000 0 0 {name=l137 lab=pn}
C {lab_pin.sym} 20 2000 0 0 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2000 0 0 {name=MN2 l=0.35u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1970 0 0 {name=l139 lab=nb_n}
C {lab_pin.sym} 220 2030 0 0 {name=l140 lab=ct_n}
C {lab_pin.sym} 180 2000 0 0 {name=l141 lab=pp}
C {lab_pin.sym} 220 2000 0 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2200 0 0 {name=MN0 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2170 0 0 {name=l143 lab=ct_n}
C {lab_pin.sym} 120 2230 0 0 {name=l144 lab=vss}
C {lab_pin.sym} 80 2200 0 0 {name=l145 lab=vbn}
C {lab_pin.sym} 120 2200 0 0 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1880 0 0 {name=MN3 l=0.8u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1850 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 20 1910 0 0 {name=l148 lab=na_n}
C {lab_pin.sym} -20 1880 0 0 {name=l149 lab=na_n}
C {lab_pin.sym} 20 1880 0 0 {name=l150 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1880 0 0 {name=MN4 l=0.8u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1850 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 220 1910 0 0 {name=l152 lab=nb_n}
C {lab_pin.sym} 180 1880 0 0 {name=l153 lab=na_n}
C {lab_pin.sym} 220 1880 0 0 {name=l154 lab=vdd}
C {sg13g2_pr/rppd.sym} 600 2000 0 0 {name=RN1 w=0.5u l=29u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1970 0 0 {name=l155 lab=mid_n}
C {lab_pin.sym} 600 2030 0 0 {name=l156 lab=nb_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1880 0 0 {name=MN5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1850 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 820 1910 0 0 {name=l158 lab=mid_n}
C {lab_pin.sym} 780 1880 0 0 {name=l159 lab=nb_n}
C {lab_pin.sym} 820 1880 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2080 0 0 {name=MN6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2050 0 0 {name=l161 lab=mid_n}
C {lab_pin.sym} 820 2110 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 780 2080 0 0 {name=l163 lab=nb_n}
C {lab_pin.sym} 820 2080 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1880 0 0 {name=MN7 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1850 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 1020 1910 0 0 {name=l166 lab=outn}
C {lab_pin.sym} 980 1880 0 0 {name=l167 lab=mid_n}
C {lab_pin.sym} 1020 1880 0 0 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2080 0 0 {name=MN8 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2050 0 0 {name=l169 lab=outn}
C {lab_pin.sym} 1020 2110 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 980 2080 0 0 {name=l171 lab=mid_n}
C {lab_pin.sym} 1020 2080 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2500 0 0 {name=MN20 l=9u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2470 0 0 {name=l173 lab=trim_n}
C {lab_pin.sym} 20 2530 0 0 {name=l174 lab=s0_n}
C {lab_pin.sym} -20 2500 0 0 {name=l175 lab=vbn}
C {lab_pin.sym} 20 2500 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=MN30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 0 {name=l177 lab=s0_n}
C {lab_pin.sym} 20 2730 0 0 {name=l178 lab=vss}
C {lab_pin.sym} -20 2700 0 0 {name=l179 lab=tn0}
C {lab_pin.sym} 20 2700 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2500 0 0 {name=MN21 l=9u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2470 0 0 {name=l181 lab=trim_n}
C {lab_pin.sym} 220 2530 0 0 {name=l182 lab=s1_n}
C {lab_pin.sym} 180 2500 0 0 {name=l183 lab=vbn}
C {lab_pin.sym} 220 2500 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2700 0 0 {name=MN31 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2670 0 0 {name=l185 lab=s1_n}
C {lab_pin.sym} 220 2730 0 0 {name=l186 lab=vss}
C {lab_pin.sym} 180 2700 0 0 {name=l187 lab=tn1}
C {lab_pin.sym} 220 2700 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2500 0 0 {name=MN22 l=9u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2470 0 0 {name=l189 lab=trim_n}
C {lab_pin.sym} 420 2530 0 0 {name=l190 lab=s2_n}
C {lab_pin.sym} 380 2500 0 0 {name=l191 lab=vbn}
C {lab_pin.sym} 420 2500 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2700 0 0 {name=MN32 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2670 0 0 {name=l193 lab=s2_n}
C {lab_pin.sym} 420 2730 0 0 {name=l194 lab=vss}
C {lab_pin.sym} 380 2700 0 0 {name=l195 lab=tn2}
C {lab_pin.sym} 420 2700 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2500 0 0 {name=MN23 l=9u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2470 0 0 {name=l197 lab=trim_n}
C {lab_pin.sym} 620 2530 0 0 {name=l198 lab=s3_n}
C {lab_pin.sym} 580 2500 0 0 {name=l199 lab=vbn}
C {lab_pin.sym} 620 2500 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2700 0 0 {name=MN33 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2670 0 0 {name=l201 lab=s3_n}
C {lab_pin.sym} 620 2730 0 0 {name=l202 lab=vss}
C {lab_pin.sym} 580 2700 0 0 {name=l203 lab=tn3}
C {lab_pin.sym} 620 2700 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2500 0 0 {name=MN24 l=9u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2470 0 0 {name=l205 lab=trim_n}
C {lab_pin.sym} 820 2530 0 0 {name=l206 lab=s4_n}
C {lab_pin.sym} 780 2500 0 0 {name=l207 lab=vbn}
C {lab_pin.sym} 820 2500 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2700 0 0 {name=MN34 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2670 0 0 {name=l209 lab=s4_n}
C {lab_pin.sym} 820 2730 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 780 2700 0 0 {name=l211 lab=tn4}
C {lab_pin.sym} 820 2700 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2500 0 0 {name=MN40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2470 0 0 {name=l213 lab=na_n}
C {lab_pin.sym} 1120 2530 0 0 {name=l214 lab=trim_n}
C {lab_pin.sym} 1080 2500 0 0 {name=l215 lab=t5n_n}
C {lab_pin.sym} 1120 2500 0 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2500 0 0 {name=MN41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2470 0 0 {name=l217 lab=up_n}
C {lab_pin.sym} 1320 2530 0 0 {name=l218 lab=trim_n}
C {lab_pin.sym} 1280 2500 0 0 {name=l219 lab=tn5}
C {lab_pin.sym} 1320 2500 0 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2400 0 0 {name=MN42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2370 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 1520 2430 0 0 {name=l222 lab=t5n_n}
C {lab_pin.sym} 1480 2400 0 0 {name=l223 lab=tn5}
C {lab_pin.sym} 1520 2400 0 0 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2600 0 0 {name=MN43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2570 0 0 {name=l225 lab=t5n_n}
C {lab_pin.sym} 1520 2630 0 0 {name=l226 lab=vss}
C {lab_pin.sym} 1480 2600 0 0 {name=l227 lab=tn5}
C {lab_pin.sym} 1520 2600 0 0 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2250 0 0 {name=MN44 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2220 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 1320 2280 0 0 {name=l230 lab=up_n}
C {lab_pin.sym} 1280 2250 0 0 {name=l231 lab=up_n}
C {lab_pin.sym} 1320 2250 0 0 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2250 0 0 {name=MN45 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2220 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 1520 2280 0 0 {name=l234 lab=na_n}
C {lab_pin.sym} 1480 2250 0 0 {name=l235 lab=up_n}
C {lab_pin.sym} 1520 2250 0 0 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2700 0 0 {name=MN46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2670 0 0 {name=l237 lab=na_n}
C {lab_pin.sym} 1120 2730 0 0 {name=l238 lab=dummy_n}
C {lab_pin.sym} 1080 2700 0 0 {name=l239 lab=tn5}
C {lab_pin.sym} 1120 2700 0 0 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2700 0 0 {name=MN47 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2670 0 0 {name=l241 lab=up_n}
C {lab_pin.sym} 1320 2730 0 0 {name=l242 lab=dummy_n}
C {lab_pin.sym} 1280 2700 0 0 {name=l243 lab=t5n_n}
C {lab_pin.sym} 1320 2700 0 0 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2800 0 0 {name=MN48 l=0.13u w=0.3u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2770 0 0 {name=l245 lab=dummy_n}
C {lab_pin.sym} 1520 2830 0 0 {name=l246 lab=vss}
C {lab_pin.sym} 1480 2800 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 1520 2800 0 0 {name=l248 lab=vss}
