v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DAC A} 0 -460 0 0 0.3 0.3 {}
T {cp unit, m = 2^bit, 1.25 uA each} 40 -64 0 0 0.2 0.2 {}
T {bit switch, 50 mV at 40 uA} 1040 -164 0 0 0.2 0.2 {}
T {unit drains at 0.33 to 0.4 V, near the bias reference, so Icp is 20.2 uA at code 16} 40 -284 0 0 0.2 0.2 {}
T {enable} 40 -384 0 0 0.2 0.2 {}
T {DAC B} 1400 -460 0 0 0.3 0.3 {}
T {copy of DAC A, its Icp sets vcp} 1440 -284 0 0 0.2 0.2 {}
T {enable} 1440 -384 0 0 0.2 0.2 {}
T {DAC cascode bias} 2800 -460 0 0 0.3 0.3 {}
T {one unit, 1.25 uA} 2840 -64 0 0 0.2 0.2 {}
T {two unit diodes, vcasd 0.75 V} 3240 -164 0 0 0.2 0.2 {}
T {pmos reference} 0 140 0 0 0.3 0.3 {}
T {96/1 mirror, Vsd 0.13 V at 20 uA, 0.23 V at 77 uA} 40 236 0 0 0.2 0.2 {}
T {vcp diode at Icp, 8/1 sets the mirror Vsd against the 24/0.5 cascode} 340 236 0 0 0.2 0.2 {}
T {a quarter of Icp into the vcn diode} 640 236 0 0 0.2 0.2 {}
T {vcn diode, 1/2 at Icp/4 gives the mirror Vds 0.15 V at 20 uA} 640 436 0 0 0.2 0.2 {}
T {2 pF, holds vcp while the cascode gates switch} 340 436 0 0 0.2 0.2 {}
T {2 pF, holds vcn} 840 436 0 0 0.2 0.2 {}
T {nmos reference} 900 140 0 0 0.3 0.3 {}
T {thick-oxide mirror, its Vt keeps the reference cascode saturated with vbn on its drain} 940 736 0 0 0.2 0.2 {}
T {source} 1600 140 0 0 0.3 0.3 {}
T {dump while up is low, so the mirror node never floats} 1940 336 0 0 0.2 0.2 {}
T {sink} 1600 540 0 0 0.3 0.3 {}
T {dump while dn is low} 1940 636 0 0 0.2 0.2 {}
T {cascode gate drivers} 2400 540 0 0 0.3 0.3 {}
T {The cascode gates steer the current, so every mirror drain is held by one conducting cascode.} 2400 900 0 0 0.2 0.2 {}
T {Series switches at the cascode sources leave the off source floating, and its slow tail} 2400 930 0 0 0.2 0.2 {}
T {charge sets a large offset in lock.} 2400 960 0 0 0.2 0.2 {}
T {pass gate to vcp, sized so the source turns on as fast as the sink} 2440 776 0 0 0.2 0.2 {}
T {14u loads dn as the source drivers load up, which trims the lock offset} 2840 676 0 0 0.2 0.2 {}
T {disable} 2400 140 0 0 0.3 0.3 {}
T {mirror gates to the rails} 2440 356 0 0 0.2 0.2 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=up}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=upb}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=dn}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=dnb}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=en}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=i0}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=i1}
C {ipin.sym} -600 -120 0 0 {name=p8 lab=i2}
C {ipin.sym} -600 -80 0 0 {name=p9 lab=i3}
C {ipin.sym} -600 -40 0 0 {name=p10 lab=i4}
C {ipin.sym} -600 0 0 0 {name=p11 lab=i5}
C {ipin.sym} -600 40 0 0 {name=p12 lab=vbcp}
C {iopin.sym} -600 80 0 0 {name=p13 lab=out}
C {iopin.sym} -600 120 0 0 {name=p14 lab=vdd}
C {iopin.sym} -600 160 0 0 {name=p15 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MDA0 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=dA0}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=vbcp}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MSA0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l5 lab=sumA}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=i0}
C {lab_pin.sym} 20 -170 0 0 {name=l7 lab=dA0}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MDA1 l=2u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l9 lab=dA1}
C {lab_pin.sym} 180 -100 0 0 {name=l10 lab=vbcp}
C {lab_pin.sym} 220 -70 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 220 -100 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MSA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l13 lab=sumA}
C {lab_pin.sym} 180 -200 0 0 {name=l14 lab=i1}
C {lab_pin.sym} 220 -170 0 0 {name=l15 lab=dA1}
C {lab_pin.sym} 220 -200 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MDA2 l=2u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l17 lab=dA2}
C {lab_pin.sym} 380 -100 0 0 {name=l18 lab=vbcp}
C {lab_pin.sym} 420 -70 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 420 -100 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MSA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l21 lab=sumA}
C {lab_pin.sym} 380 -200 0 0 {name=l22 lab=i2}
C {lab_pin.sym} 420 -170 0 0 {name=l23 lab=dA2}
C {lab_pin.sym} 420 -200 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MDA3 l=2u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l25 lab=dA3}
C {lab_pin.sym} 580 -100 0 0 {name=l26 lab=vbcp}
C {lab_pin.sym} 620 -70 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 620 -100 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MSA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l29 lab=sumA}
C {lab_pin.sym} 580 -200 0 0 {name=l30 lab=i3}
C {lab_pin.sym} 620 -170 0 0 {name=l31 lab=dA3}
C {lab_pin.sym} 620 -200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MDA4 l=2u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l33 lab=dA4}
C {lab_pin.sym} 780 -100 0 0 {name=l34 lab=vbcp}
C {lab_pin.sym} 820 -70 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 820 -100 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MSA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l37 lab=sumA}
C {lab_pin.sym} 780 -200 0 0 {name=l38 lab=i4}
C {lab_pin.sym} 820 -170 0 0 {name=l39 lab=dA4}
C {lab_pin.sym} 820 -200 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=MDA5 l=2u w=1u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l41 lab=dA5}
C {lab_pin.sym} 980 -100 0 0 {name=l42 lab=vbcp}
C {lab_pin.sym} 1020 -70 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1020 -100 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=MSA5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l45 lab=sumA}
C {lab_pin.sym} 980 -200 0 0 {name=l46 lab=i5}
C {lab_pin.sym} 1020 -170 0 0 {name=l47 lab=dA5}
C {lab_pin.sym} 1020 -200 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -320 0 0 {name=MKA l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -350 0 0 {name=l49 lab=kA}
C {lab_pin.sym} -20 -320 0 0 {name=l50 lab=vcasd}
C {lab_pin.sym} 20 -290 0 0 {name=l51 lab=sumA}
C {lab_pin.sym} 20 -320 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -420 0 0 {name=MEA l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -450 0 0 {name=l53 lab=vbp}
C {lab_pin.sym} -20 -420 0 0 {name=l54 lab=en}
C {lab_pin.sym} 20 -390 0 0 {name=l55 lab=kA}
C {lab_pin.sym} 20 -420 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -100 0 0 {name=MDB0 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 0 {name=l57 lab=dB0}
C {lab_pin.sym} 1380 -100 0 0 {name=l58 lab=vbcp}
C {lab_pin.sym} 1420 -70 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1420 -100 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=MSB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l61 lab=sumB}
C {lab_pin.sym} 1380 -200 0 0 {name=l62 lab=i0}
C {lab_pin.sym} 1420 -170 0 0 {name=l63 lab=dB0}
C {lab_pin.sym} 1420 -200 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=MDB1 l=2u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 0 {name=l65 lab=dB1}
C {lab_pin.sym} 1580 -100 0 0 {name=l66 lab=vbcp}
C {lab_pin.sym} 1620 -70 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1620 -100 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 0 {name=MSB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l69 lab=sumB}
C {lab_pin.sym} 1580 -200 0 0 {name=l70 lab=i1}
C {lab_pin.sym} 1620 -170 0 0 {name=l71 lab=dB1}
C {lab_pin.sym} 1620 -200 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -100 0 0 {name=MDB2 l=2u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 0 {name=l73 lab=dB2}
C {lab_pin.sym} 1780 -100 0 0 {name=l74 lab=vbcp}
C {lab_pin.sym} 1820 -70 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1820 -100 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=MSB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 0 {name=l77 lab=sumB}
C {lab_pin.sym} 1780 -200 0 0 {name=l78 lab=i2}
C {lab_pin.sym} 1820 -170 0 0 {name=l79 lab=dB2}
C {lab_pin.sym} 1820 -200 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -100 0 0 {name=MDB3 l=2u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 0 {name=l81 lab=dB3}
C {lab_pin.sym} 1980 -100 0 0 {name=l82 lab=vbcp}
C {lab_pin.sym} 2020 -70 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 2020 -100 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -200 0 0 {name=MSB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 0 {name=l85 lab=sumB}
C {lab_pin.sym} 1980 -200 0 0 {name=l86 lab=i3}
C {lab_pin.sym} 2020 -170 0 0 {name=l87 lab=dB3}
C {lab_pin.sym} 2020 -200 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -100 0 0 {name=MDB4 l=2u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -130 0 0 {name=l89 lab=dB4}
C {lab_pin.sym} 2180 -100 0 0 {name=l90 lab=vbcp}
C {lab_pin.sym} 2220 -70 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 2220 -100 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -200 0 0 {name=MSB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -230 0 0 {name=l93 lab=sumB}
C {lab_pin.sym} 2180 -200 0 0 {name=l94 lab=i4}
C {lab_pin.sym} 2220 -170 0 0 {name=l95 lab=dB4}
C {lab_pin.sym} 2220 -200 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -100 0 0 {name=MDB5 l=2u w=1u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 0 {name=l97 lab=dB5}
C {lab_pin.sym} 2380 -100 0 0 {name=l98 lab=vbcp}
C {lab_pin.sym} 2420 -70 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 2420 -100 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -200 0 0 {name=MSB5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 0 {name=l101 lab=sumB}
C {lab_pin.sym} 2380 -200 0 0 {name=l102 lab=i5}
C {lab_pin.sym} 2420 -170 0 0 {name=l103 lab=dB5}
C {lab_pin.sym} 2420 -200 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -320 0 0 {name=MKB l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -350 0 0 {name=l105 lab=kB}
C {lab_pin.sym} 1380 -320 0 0 {name=l106 lab=vcasd}
C {lab_pin.sym} 1420 -290 0 0 {name=l107 lab=sumB}
C {lab_pin.sym} 1420 -320 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -420 0 0 {name=MEB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -450 0 0 {name=l109 lab=vcp}
C {lab_pin.sym} 1380 -420 0 0 {name=l110 lab=en}
C {lab_pin.sym} 1420 -390 0 0 {name=l111 lab=kB}
C {lab_pin.sym} 1420 -420 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -100 0 0 {name=MV0 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -130 0 0 {name=l113 lab=vsink}
C {lab_pin.sym} 2780 -100 0 0 {name=l114 lab=vbcp}
C {lab_pin.sym} 2820 -70 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 2820 -100 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -200 0 0 {name=MV1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -230 0 0 {name=l117 lab=vpv}
C {lab_pin.sym} 2780 -200 0 0 {name=l118 lab=en}
C {lab_pin.sym} 2820 -170 0 0 {name=l119 lab=vsink}
C {lab_pin.sym} 2820 -200 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -300 0 0 {name=MV2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -330 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 2980 -300 0 0 {name=l122 lab=vpv}
C {lab_pin.sym} 3020 -270 0 0 {name=l123 lab=vpv}
C {lab_pin.sym} 3020 -300 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -300 0 0 {name=MV3 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -330 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 3180 -300 0 0 {name=l126 lab=vpv}
C {lab_pin.sym} 3220 -270 0 0 {name=l127 lab=vcasd}
C {lab_pin.sym} 3220 -300 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -200 0 0 {name=MV4 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -230 0 0 {name=l129 lab=vcasd}
C {lab_pin.sym} 3180 -200 0 0 {name=l130 lab=vcasd}
C {lab_pin.sym} 3220 -170 0 0 {name=l131 lab=vstack}
C {lab_pin.sym} 3220 -200 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -100 0 0 {name=MV5 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -130 0 0 {name=l133 lab=vstack}
C {lab_pin.sym} 3180 -100 0 0 {name=l134 lab=vstack}
C {lab_pin.sym} 3220 -70 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 3220 -100 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPR1 l=1u w=96u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l138 lab=vbp}
C {lab_pin.sym} 20 230 0 0 {name=l139 lab=psR}
C {lab_pin.sym} 20 200 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPR3 l=0.5u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l141 lab=psR}
C {lab_pin.sym} -20 300 0 0 {name=l142 lab=vcp}
C {lab_pin.sym} 20 330 0 0 {name=l143 lab=vbp}
C {lab_pin.sym} 20 300 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MPB l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l146 lab=vcp}
C {lab_pin.sym} 320 230 0 0 {name=l147 lab=vcp}
C {lab_pin.sym} 320 200 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MPQ l=1u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l150 lab=vbp}
C {lab_pin.sym} 620 230 0 0 {name=l151 lab=vcn}
C {lab_pin.sym} 620 200 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MNB l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l153 lab=vcn}
C {lab_pin.sym} 580 400 0 0 {name=l154 lab=vcn}
C {lab_pin.sym} 620 430 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l156 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=CDP model=cap_cmim w=37u l=37u m=1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 300 430 0 0 {name=l158 lab=vcp}
C {sg13g2_pr/cap_cmim.sym} 800 400 0 0 {name=CDN model=cap_cmim w=37u l=37u m=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l159 lab=vcn}
C {lab_pin.sym} 800 430 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MPC1 l=1u w=96u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 880 200 0 0 {name=l162 lab=vbp}
C {lab_pin.sym} 920 230 0 0 {name=l163 lab=psC}
C {lab_pin.sym} 920 200 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MPC3 l=0.5u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l165 lab=psC}
C {lab_pin.sym} 880 300 0 0 {name=l166 lab=vcp}
C {lab_pin.sym} 920 330 0 0 {name=l167 lab=vbn}
C {lab_pin.sym} 920 300 0 0 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MNR3 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l169 lab=vbn}
C {lab_pin.sym} 880 600 0 0 {name=l170 lab=vcn}
C {lab_pin.sym} 920 630 0 0 {name=l171 lab=nsR}
C {lab_pin.sym} 920 600 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 700 0 0 {name=MNR1 l=2u w=128u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 0 {name=l173 lab=nsR}
C {lab_pin.sym} 880 700 0 0 {name=l174 lab=vbn}
C {lab_pin.sym} 920 730 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 920 700 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MPO1 l=1u w=96u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 1580 200 0 0 {name=l178 lab=vbp}
C {lab_pin.sym} 1620 230 0 0 {name=l179 lab=psO}
C {lab_pin.sym} 1620 200 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MPO3 l=0.5u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l181 lab=psO}
C {lab_pin.sym} 1580 300 0 0 {name=l182 lab=gsrc}
C {lab_pin.sym} 1620 330 0 0 {name=l183 lab=out}
C {lab_pin.sym} 1620 300 0 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 300 0 0 {name=MPD3 l=0.5u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 270 0 0 {name=l185 lab=psO}
C {lab_pin.sym} 1880 300 0 0 {name=l186 lab=gsrcdump}
C {lab_pin.sym} 1920 330 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 1920 300 0 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MNO3 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l189 lab=out}
C {lab_pin.sym} 1580 600 0 0 {name=l190 lab=gsnk}
C {lab_pin.sym} 1620 630 0 0 {name=l191 lab=nsO}
C {lab_pin.sym} 1620 600 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 700 0 0 {name=MNO1 l=2u w=128u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 670 0 0 {name=l193 lab=nsO}
C {lab_pin.sym} 1580 700 0 0 {name=l194 lab=vbn}
C {lab_pin.sym} 1620 730 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 1620 700 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 600 0 0 {name=MND3 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 570 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 1880 600 0 0 {name=l198 lab=gsnkdump}
C {lab_pin.sym} 1920 630 0 0 {name=l199 lab=nsO}
C {lab_pin.sym} 1920 600 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 640 0 0 {name=MGPO1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 610 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 2380 640 0 0 {name=l202 lab=up}
C {lab_pin.sym} 2420 670 0 0 {name=l203 lab=gsrc}
C {lab_pin.sym} 2420 640 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 740 0 0 {name=MGPO2 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 710 0 0 {name=l205 lab=vcp}
C {lab_pin.sym} 2380 740 0 0 {name=l206 lab=upb}
C {lab_pin.sym} 2420 770 0 0 {name=l207 lab=gsrc}
C {lab_pin.sym} 2420 740 0 0 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 840 0 0 {name=MGPO3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 810 0 0 {name=l209 lab=gsrc}
C {lab_pin.sym} 2380 840 0 0 {name=l210 lab=up}
C {lab_pin.sym} 2420 870 0 0 {name=l211 lab=vcp}
C {lab_pin.sym} 2420 840 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 640 0 0 {name=MGPD1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 610 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 2580 640 0 0 {name=l214 lab=upb}
C {lab_pin.sym} 2620 670 0 0 {name=l215 lab=gsrcdump}
C {lab_pin.sym} 2620 640 0 0 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 740 0 0 {name=MGPD2 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 710 0 0 {name=l217 lab=vcp}
C {lab_pin.sym} 2580 740 0 0 {name=l218 lab=up}
C {lab_pin.sym} 2620 770 0 0 {name=l219 lab=gsrcdump}
C {lab_pin.sym} 2620 740 0 0 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 840 0 0 {name=MGPD3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 810 0 0 {name=l221 lab=gsrcdump}
C {lab_pin.sym} 2580 840 0 0 {name=l222 lab=upb}
C {lab_pin.sym} 2620 870 0 0 {name=l223 lab=vcp}
C {lab_pin.sym} 2620 840 0 0 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 640 0 0 {name=MGNO1 l=0.13u w=14u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 610 0 0 {name=l225 lab=gsnk}
C {lab_pin.sym} 2780 640 0 0 {name=l226 lab=dn}
C {lab_pin.sym} 2820 670 0 0 {name=l227 lab=vcn}
C {lab_pin.sym} 2820 640 0 0 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 740 0 0 {name=MGNO2 l=0.13u w=14u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 710 0 0 {name=l229 lab=gsnk}
C {lab_pin.sym} 2780 740 0 0 {name=l230 lab=dnb}
C {lab_pin.sym} 2820 770 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 2820 740 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 640 0 0 {name=MGND1 l=0.13u w=14u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 610 0 0 {name=l233 lab=gsnkdump}
C {lab_pin.sym} 2980 640 0 0 {name=l234 lab=dnb}
C {lab_pin.sym} 3020 670 0 0 {name=l235 lab=vcn}
C {lab_pin.sym} 3020 640 0 0 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 740 0 0 {name=MGND2 l=0.13u w=14u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 710 0 0 {name=l237 lab=gsnkdump}
C {lab_pin.sym} 2980 740 0 0 {name=l238 lab=dn}
C {lab_pin.sym} 3020 770 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 3020 740 0 0 {name=l240 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2400 200 0 0 {name=XI1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2360 200 0 0 {name=l241 lab=en}
C {lab_pin.sym} 2440 200 0 0 {name=l242 lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 320 0 0 {name=MPX1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 290 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 2380 320 0 0 {name=l244 lab=en}
C {lab_pin.sym} 2420 350 0 0 {name=l245 lab=vbp}
C {lab_pin.sym} 2420 320 0 0 {name=l246 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 320 0 0 {name=MPX2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 290 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 2580 320 0 0 {name=l248 lab=en}
C {lab_pin.sym} 2620 350 0 0 {name=l249 lab=vcp}
C {lab_pin.sym} 2620 320 0 0 {name=l250 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 460 0 0 {name=MNX1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 430 0 0 {name=l251 lab=vbn}
C {lab_pin.sym} 2380 460 0 0 {name=l252 lab=enb}
C {lab_pin.sym} 2420 490 0 0 {name=l253 lab=vss}
C {lab_pin.sym} 2420 460 0 0 {name=l254 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 460 0 0 {name=MNX2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 430 0 0 {name=l255 lab=vcn}
C {lab_pin.sym} 2580 460 0 0 {name=l256 lab=enb}
C {lab_pin.sym} 2620 490 0 0 {name=l257 lab=vss}
C {lab_pin.sym} 2620 460 0 0 {name=l258 lab=vss}
