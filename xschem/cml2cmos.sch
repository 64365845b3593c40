v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1000 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -1000 40 0 0 {name=p2 lab=inn}
C {opin.sym} -800 0 0 0 {name=p3 lab=out}
C {ipin.sym} -1000 100 0 0 {name=p4 lab=t0}
C {ipin.sym} -1000 140 0 0 {name=p5 lab=t1}
C {ipin.sym} -1000 180 0 0 {name=p6 lab=t2}
C {ipin.sym} -1000 220 0 0 {name=p7 lab=t3}
C {ipin.sym} -1000 260 0 0 {name=p8 lab=t4}
C {ipin.sym} -1000 300 0 0 {name=p9 lab=t5}
C {ipin.sym} -1000 340 0 0 {name=p10 lab=vbn}
C {iopin.sym} -800 100 0 0 {name=p11 lab=vdd}
C {iopin.sym} -800 140 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l13 lab=na}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l16 lab=vss}
T {pair: Vov about 0.14 V at Iu/2} 40 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l17 lab=nb}
C {lab_pin.sym} 180 0 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 220 30 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 220 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M0 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l21 lab=tail}
C {lab_pin.sym} 80 200 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 120 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 120 200 0 0 {name=l24 lab=vss}
T {tail: one vbn unit, 83 uA} 140 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l26 lab=na}
C {lab_pin.sym} 20 -170 0 0 {name=l27 lab=na}
C {lab_pin.sym} 20 -200 0 0 {name=l28 lab=vdd}
T {diode loads, na and nb near 0.6 V} 40 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=l30 lab=nb}
C {lab_pin.sym} 220 -170 0 0 {name=l31 lab=nb}
C {lab_pin.sym} 220 -200 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=l34 lab=na}
C {lab_pin.sym} 420 -170 0 0 {name=l35 lab=ota}
C {lab_pin.sym} 420 -200 0 0 {name=l36 lab=vdd}
T {1:1 mirrors to ota} 440 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l38 lab=nb}
C {lab_pin.sym} 620 -170 0 0 {name=l39 lab=nc}
C {lab_pin.sym} 620 -200 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l41 lab=nc}
C {lab_pin.sym} 580 0 0 0 {name=l42 lab=nc}
C {lab_pin.sym} 620 30 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l45 lab=ota}
C {lab_pin.sym} 380 0 0 0 {name=l46 lab=nc}
C {lab_pin.sym} 420 30 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 780 -200 0 0 {name=l50 lab=ota}
C {lab_pin.sym} 820 -170 0 0 {name=l51 lab=mid}
C {lab_pin.sym} 820 -200 0 0 {name=l52 lab=vdd}
T {Wp 1.5u centres the trim-0 duty} 840 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l53 lab=mid}
C {lab_pin.sym} 780 0 0 0 {name=l54 lab=ota}
C {lab_pin.sym} 820 30 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=M11 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 980 -200 0 0 {name=l58 lab=mid}
C {lab_pin.sym} 1020 -170 0 0 {name=l59 lab=out}
C {lab_pin.sym} 1020 -200 0 0 {name=l60 lab=vdd}
T {drives 50 fF} 1040 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M12 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l61 lab=out}
C {lab_pin.sym} 980 0 0 0 {name=l62 lab=mid}
C {lab_pin.sym} 1020 30 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M20 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l65 lab=d0}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=vbn}
C {lab_pin.sym} 20 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=vss}
T {trim unit: about 1/215 of a vbn unit, 0.27% of duty a step, for the untrimmed spread on the extracted ring} 40 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l69 lab=trim}
C {lab_pin.sym} -20 400 0 0 {name=l70 lab=t0}
C {lab_pin.sym} 20 430 0 0 {name=l71 lab=d0}
C {lab_pin.sym} 20 400 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M21 l=4u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l73 lab=d1}
C {lab_pin.sym} 180 600 0 0 {name=l74 lab=vbn}
C {lab_pin.sym} 220 630 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l77 lab=trim}
C {lab_pin.sym} 180 400 0 0 {name=l78 lab=t1}
C {lab_pin.sym} 220 430 0 0 {name=l79 lab=d1}
C {lab_pin.sym} 220 400 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M22 l=4u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l81 lab=d2}
C {lab_pin.sym} 380 600 0 0 {name=l82 lab=vbn}
C {lab_pin.sym} 420 630 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l85 lab=trim}
C {lab_pin.sym} 380 400 0 0 {name=l86 lab=t2}
C {lab_pin.sym} 420 430 0 0 {name=l87 lab=d2}
C {lab_pin.sym} 420 400 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M23 l=4u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l89 lab=d3}
C {lab_pin.sym} 580 600 0 0 {name=l90 lab=vbn}
C {lab_pin.sym} 620 630 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l93 lab=trim}
C {lab_pin.sym} 580 400 0 0 {name=l94 lab=t3}
C {lab_pin.sym} 620 430 0 0 {name=l95 lab=d3}
C {lab_pin.sym} 620 400 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M24 l=4u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l97 lab=d4}
C {lab_pin.sym} 780 600 0 0 {name=l98 lab=vbn}
C {lab_pin.sym} 820 630 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l101 lab=trim}
C {lab_pin.sym} 780 400 0 0 {name=l102 lab=t4}
C {lab_pin.sym} 820 430 0 0 {name=l103 lab=d4}
C {lab_pin.sym} 820 400 0 0 {name=l104 lab=vss}
T {t5 low sinks from na and raises the duty} 1000 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=M40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l105 lab=na}
C {lab_pin.sym} 980 400 0 0 {name=l106 lab=t5n}
C {lab_pin.sym} 1020 430 0 0 {name=l107 lab=trim}
C {lab_pin.sym} 1020 400 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l109 lab=nb}
C {lab_pin.sym} 1180 400 0 0 {name=l110 lab=t5}
C {lab_pin.sym} 1220 430 0 0 {name=l111 lab=trim}
C {lab_pin.sym} 1220 400 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=M42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1380 200 0 0 {name=l114 lab=t5}
C {lab_pin.sym} 1420 230 0 0 {name=l115 lab=t5n}
C {lab_pin.sym} 1420 200 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l117 lab=t5n}
C {lab_pin.sym} 1380 400 0 0 {name=l118 lab=t5}
C {lab_pin.sym} 1420 430 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1420 400 0 0 {name=l120 lab=vss}
