v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DAC A} 0 -460 0 0 0.3 0.3 {}
T {unit drains held near the bias reference by MKA, so code 16 gives 20 uA} 0 -30 0 0 0.2 0.2 {}
T {unit, 1.25 uA} 40 -124 0 0 0.2 0.2 {}
T {2 x 1.25 uA} 340 -124 0 0 0.2 0.2 {}
T {4 x 1.25 uA} 640 -124 0 0 0.2 0.2 {}
T {8 x 1.25 uA} 940 -124 0 0 0.2 0.2 {}
T {16 x 1.25 uA} 1240 -124 0 0 0.2 0.2 {}
T {code switch, 50 mV at 40 uA} 1540 -264 0 0 0.2 0.2 {}
T {32 x 1.25 uA} 1540 -124 0 0 0.2 0.2 {}
T {DAC cascode} 1840 -264 0 0 0.2 0.2 {}
T {DAC B} 2200 -460 0 0 0.3 0.3 {}
T {copy of DAC A, its Icp sets vcp} 2200 -30 0 0 0.2 0.2 {}
T {as MKA} 4040 -264 0 0 0.2 0.2 {}
T {DAC cascode bias} 4400 -460 0 0 0.3 0.3 {}
T {one unit, 1.25 uA} 4440 -124 0 0 0.2 0.2 {}
T {copy of MV2} 5040 -264 0 0 0.2 0.2 {}
T {two unit diodes, vcasd 0.75 V} 5040 -124 0 0 0.2 0.2 {}
T {pmos reference} 0 240 0 0 0.3 0.3 {}
T {96/1 mirror, Vsd 0.13 V at 20 uA} 40 436 0 0 0.2 0.2 {}
T {vcp diode at Icp, sets the mirror Vsd} 340 436 0 0 0.2 0.2 {}
T {a quarter of Icp into the vcn diode} 640 436 0 0 0.2 0.2 {}
T {vcn diode, mirror Vds 0.15 V at 20 uA} 640 596 0 0 0.2 0.2 {}
T {2 pF, holds vcp against the drain steps} 930 436 0 0 0.2 0.2 {}
T {2 pF, holds vcn} 930 596 0 0 0.2 0.2 {}
T {nmos reference} 1400 240 0 0 0.3 0.3 {}
T {thick-oxide mirror, its Vt keeps the cascode saturated} 1740 596 0 0 0.2 0.2 {}
T {source} 2400 240 0 0 0.3 0.3 {}
T {cascode gate static at vcp} 2440 596 0 0 0.2 0.2 {}
T {sink} 2800 240 0 0 0.3 0.3 {}
T {cascode gate static at vcn} 2840 436 0 0 0.2 0.2 {}
T {steering} 3400 240 0 0 0.3 0.3 {}
T {Each leg is steered at its cascode drain, so the mirror and cascode never switch. The out pass closes} 3400 780 0 0 0.2 0.2 {}
T {before the dump pass opens and opens after it closes, so the drain node never floats.} 3400 810 0 0 0.2 0.2 {}
T {pass to out, 1u nmos in every pass} 3440 436 0 0 0.2 0.2 {}
T {5u: at ss and -40 C only the pmos passes pd} 3740 436 0 0 0.2 0.2 {}
T {same passes to the dump} 4040 436 0 0 0.2 0.2 {}
T {1u, sets the offset against MUP over the corners} 3740 636 0 0 0.2 0.2 {}
T {pass timing} 4800 240 0 0 0.3 0.3 {}
T {ub is up gated by en, udb the same taken from upb, two gates later. Out is passed while either is active} 4800 1020 0 0 0.2 0.2 {}
T {and the dump while either is not, so both passes overlap at each edge. en only steers.} 4800 1050 0 0 0.2 0.2 {}
T {dump buffer} 0 940 0 0 0.3 0.3 {}
T {Bulk-driven pmos pair: the bulks take vctrl and the dump, so the input covers the window at ss,} 0 1440 0 0 0.2 0.2 {}
T {-40 C and 1.14 V, where neither a gate-driven nmos nor pmos pair covers vmid. Each input needs its own n-well.} 0 1470 0 0 0.2 0.2 {}
T {tail, 32 fingers of MV2, 42 uA} 40 1136 0 0 0.2 0.2 {}
T {input on vctrl, gates at vss} 340 1136 0 0 0.2 0.2 {}
T {input on the dump} 640 1136 0 0 0.2 0.2 {}
T {folding sink, 32 cp units} 340 1336 0 0 0.2 0.2 {}
T {cascode on vcasd, 4/4 keeps f1 near 0.2 V} 940 1336 0 0 0.2 0.2 {}
T {load mirror, long for output resistance} 940 1136 0 0 0.2 0.2 {}
T {load cascode on vcasp} 1540 1136 0 0 0.2 0.2 {}
T {vcasp diode, 0.2 V on the load mirror} 2140 1136 0 0 0.2 0.2 {}
T {one unit} 2140 1336 0 0 0.2 0.2 {}
T {1 pF, the buffer's dominant pole} 2430 1236 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MSA0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=sumA}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=i0}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=dA0}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=MDA0 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 0 {name=l5 lab=dA0}
C {lab_pin.sym} -20 -160 0 0 {name=l6 lab=vbcp}
C {lab_pin.sym} 20 -130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -160 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MSA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l9 lab=sumA}
C {lab_pin.sym} 280 -300 0 0 {name=l10 lab=i1}
C {lab_pin.sym} 320 -270 0 0 {name=l11 lab=dA1}
C {lab_pin.sym} 320 -300 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -160 0 0 {name=MDA1 l=2u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -190 0 0 {name=l13 lab=dA1}
C {lab_pin.sym} 280 -160 0 0 {name=l14 lab=vbcp}
C {lab_pin.sym} 320 -130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 -160 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MSA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l17 lab=sumA}
C {lab_pin.sym} 580 -300 0 0 {name=l18 lab=i2}
C {lab_pin.sym} 620 -270 0 0 {name=l19 lab=dA2}
C {lab_pin.sym} 620 -300 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -160 0 0 {name=MDA2 l=2u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -190 0 0 {name=l21 lab=dA2}
C {lab_pin.sym} 580 -160 0 0 {name=l22 lab=vbcp}
C {lab_pin.sym} 620 -130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 -160 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=MSA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=l25 lab=sumA}
C {lab_pin.sym} 880 -300 0 0 {name=l26 lab=i3}
C {lab_pin.sym} 920 -270 0 0 {name=l27 lab=dA3}
C {lab_pin.sym} 920 -300 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -160 0 0 {name=MDA3 l=2u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -190 0 0 {name=l29 lab=dA3}
C {lab_pin.sym} 880 -160 0 0 {name=l30 lab=vbcp}
C {lab_pin.sym} 920 -130 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 920 -160 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=MSA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l33 lab=sumA}
C {lab_pin.sym} 1180 -300 0 0 {name=l34 lab=i4}
C {lab_pin.sym} 1220 -270 0 0 {name=l35 lab=dA4}
C {lab_pin.sym} 1220 -300 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -160 0 0 {name=MDA4 l=2u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -190 0 0 {name=l37 lab=dA4}
C {lab_pin.sym} 1180 -160 0 0 {name=l38 lab=vbcp}
C {lab_pin.sym} 1220 -130 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1220 -160 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=MSA5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 0 {name=l41 lab=sumA}
C {lab_pin.sym} 1480 -300 0 0 {name=l42 lab=i5}
C {lab_pin.sym} 1520 -270 0 0 {name=l43 lab=dA5}
C {lab_pin.sym} 1520 -300 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -160 0 0 {name=MDA5 l=2u w=1u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -190 0 0 {name=l45 lab=dA5}
C {lab_pin.sym} 1480 -160 0 0 {name=l46 lab=vbcp}
C {lab_pin.sym} 1520 -130 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1520 -160 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -300 0 0 {name=MKA l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 0 {name=l49 lab=vbp}
C {lab_pin.sym} 1780 -300 0 0 {name=l50 lab=vcasd}
C {lab_pin.sym} 1820 -270 0 0 {name=l51 lab=sumA}
C {lab_pin.sym} 1820 -300 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -300 0 0 {name=MSB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -330 0 0 {name=l53 lab=sumB}
C {lab_pin.sym} 2180 -300 0 0 {name=l54 lab=i0}
C {lab_pin.sym} 2220 -270 0 0 {name=l55 lab=dB0}
C {lab_pin.sym} 2220 -300 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -160 0 0 {name=MDB0 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -190 0 0 {name=l57 lab=dB0}
C {lab_pin.sym} 2180 -160 0 0 {name=l58 lab=vbcp}
C {lab_pin.sym} 2220 -130 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 2220 -160 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -300 0 0 {name=MSB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -330 0 0 {name=l61 lab=sumB}
C {lab_pin.sym} 2480 -300 0 0 {name=l62 lab=i1}
C {lab_pin.sym} 2520 -270 0 0 {name=l63 lab=dB1}
C {lab_pin.sym} 2520 -300 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -160 0 0 {name=MDB1 l=2u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -190 0 0 {name=l65 lab=dB1}
C {lab_pin.sym} 2480 -160 0 0 {name=l66 lab=vbcp}
C {lab_pin.sym} 2520 -130 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 2520 -160 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -300 0 0 {name=MSB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -330 0 0 {name=l69 lab=sumB}
C {lab_pin.sym} 2780 -300 0 0 {name=l70 lab=i2}
C {lab_pin.sym} 2820 -270 0 0 {name=l71 lab=dB2}
C {lab_pin.sym} 2820 -300 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -160 0 0 {name=MDB2 l=2u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -190 0 0 {name=l73 lab=dB2}
C {lab_pin.sym} 2780 -160 0 0 {name=l74 lab=vbcp}
C {lab_pin.sym} 2820 -130 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 2820 -160 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -300 0 0 {name=MSB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -330 0 0 {name=l77 lab=sumB}
C {lab_pin.sym} 3080 -300 0 0 {name=l78 lab=i3}
C {lab_pin.sym} 3120 -270 0 0 {name=l79 lab=dB3}
C {lab_pin.sym} 3120 -300 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -160 0 0 {name=MDB3 l=2u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -190 0 0 {name=l81 lab=dB3}
C {lab_pin.sym} 3080 -160 0 0 {name=l82 lab=vbcp}
C {lab_pin.sym} 3120 -130 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 3120 -160 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -300 0 0 {name=MSB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -330 0 0 {name=l85 lab=sumB}
C {lab_pin.sym} 3380 -300 0 0 {name=l86 lab=i4}
C {lab_pin.sym} 3420 -270 0 0 {name=l87 lab=dB4}
C {lab_pin.sym} 3420 -300 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -160 0 0 {name=MDB4 l=2u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -190 0 0 {name=l89 lab=dB4}
C {lab_pin.sym} 3380 -160 0 0 {name=l90 lab=vbcp}
C {lab_pin.sym} 3420 -130 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 3420 -160 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -300 0 0 {name=MSB5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 -330 0 0 {name=l93 lab=sumB}
C {lab_pin.sym} 3680 -300 0 0 {name=l94 lab=i5}
C {lab_pin.sym} 3720 -270 0 0 {name=l95 lab=dB5}
C {lab_pin.sym} 3720 -300 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -160 0 0 {name=MDB5 l=2u w=1u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 -190 0 0 {name=l97 lab=dB5}
C {lab_pin.sym} 3680 -160 0 0 {name=l98 lab=vbcp}
C {lab_pin.sym} 3720 -130 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 3720 -160 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -300 0 0 {name=MKB l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -330 0 0 {name=l101 lab=vcp}
C {lab_pin.sym} 3980 -300 0 0 {name=l102 lab=vcasd}
C {lab_pin.sym} 4020 -270 0 0 {name=l103 lab=sumB}
C {lab_pin.sym} 4020 -300 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 -160 0 0 {name=MV0 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 -190 0 0 {name=l105 lab=vpv}
C {lab_pin.sym} 4380 -160 0 0 {name=l106 lab=vbcp}
C {lab_pin.sym} 4420 -130 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 4420 -160 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 -300 0 0 {name=MV2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4720 -330 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 4680 -300 0 0 {name=l110 lab=vpv}
C {lab_pin.sym} 4720 -270 0 0 {name=l111 lab=vpv}
C {lab_pin.sym} 4720 -300 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 -300 0 0 {name=MV3 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 -330 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 4980 -300 0 0 {name=l114 lab=vpv}
C {lab_pin.sym} 5020 -270 0 0 {name=l115 lab=vcasd}
C {lab_pin.sym} 5020 -300 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 -160 0 0 {name=MV4 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 -190 0 0 {name=l117 lab=vcasd}
C {lab_pin.sym} 4980 -160 0 0 {name=l118 lab=vcasd}
C {lab_pin.sym} 5020 -130 0 0 {name=l119 lab=vstack}
C {lab_pin.sym} 5020 -160 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5300 -160 0 0 {name=MV5 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5320 -190 0 0 {name=l121 lab=vstack}
C {lab_pin.sym} 5280 -160 0 0 {name=l122 lab=vstack}
C {lab_pin.sym} 5320 -130 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 5320 -160 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPR1 l=1u w=96u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l126 lab=vbp}
C {lab_pin.sym} 20 430 0 0 {name=l127 lab=psR}
C {lab_pin.sym} 20 400 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 560 0 0 {name=MPR3 l=0.5u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l129 lab=psR}
C {lab_pin.sym} -20 560 0 0 {name=l130 lab=vcp}
C {lab_pin.sym} 20 590 0 0 {name=l131 lab=vbp}
C {lab_pin.sym} 20 560 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MPB l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 280 400 0 0 {name=l134 lab=vcp}
C {lab_pin.sym} 320 430 0 0 {name=l135 lab=vcp}
C {lab_pin.sym} 320 400 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MPQ l=1u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l138 lab=vbp}
C {lab_pin.sym} 620 430 0 0 {name=l139 lab=vcn}
C {lab_pin.sym} 620 400 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 560 0 0 {name=MNB l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 530 0 0 {name=l141 lab=vcn}
C {lab_pin.sym} 580 560 0 0 {name=l142 lab=vcn}
C {lab_pin.sym} 620 590 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 620 560 0 0 {name=l144 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 400 0 0 {name=CDP model=cap_cmim w=37u l=37u m=1 spiceprefix=X}
C {lab_pin.sym} 900 370 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 900 430 0 0 {name=l146 lab=vcp}
C {sg13g2_pr/cap_cmim.sym} 900 560 0 0 {name=CDN model=cap_cmim w=37u l=37u m=1 spiceprefix=X}
C {lab_pin.sym} 900 530 0 0 {name=l147 lab=vcn}
C {lab_pin.sym} 900 590 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MPC1 l=1u w=96u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 1380 400 0 0 {name=l150 lab=vbp}
C {lab_pin.sym} 1420 430 0 0 {name=l151 lab=psC}
C {lab_pin.sym} 1420 400 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 560 0 0 {name=MPC3 l=0.5u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 530 0 0 {name=l153 lab=psC}
C {lab_pin.sym} 1380 560 0 0 {name=l154 lab=vcp}
C {lab_pin.sym} 1420 590 0 0 {name=l155 lab=vbn}
C {lab_pin.sym} 1420 560 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 400 0 0 {name=MNR3 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 370 0 0 {name=l157 lab=vbn}
C {lab_pin.sym} 1680 400 0 0 {name=l158 lab=vcn}
C {lab_pin.sym} 1720 430 0 0 {name=l159 lab=nsR}
C {lab_pin.sym} 1720 400 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 560 0 0 {name=MNR1 l=2u w=128u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 530 0 0 {name=l161 lab=nsR}
C {lab_pin.sym} 1680 560 0 0 {name=l162 lab=vbn}
C {lab_pin.sym} 1720 590 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1720 560 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 400 0 0 {name=MPO1 l=1u w=96u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 2380 400 0 0 {name=l166 lab=vbp}
C {lab_pin.sym} 2420 430 0 0 {name=l167 lab=psO}
C {lab_pin.sym} 2420 400 0 0 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 560 0 0 {name=MPO3 l=0.5u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 530 0 0 {name=l169 lab=psO}
C {lab_pin.sym} 2380 560 0 0 {name=l170 lab=vcp}
C {lab_pin.sym} 2420 590 0 0 {name=l171 lab=pd}
C {lab_pin.sym} 2420 560 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 400 0 0 {name=MNO3 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 370 0 0 {name=l173 lab=nd}
C {lab_pin.sym} 2780 400 0 0 {name=l174 lab=vcn}
C {lab_pin.sym} 2820 430 0 0 {name=l175 lab=nsO}
C {lab_pin.sym} 2820 400 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 560 0 0 {name=MNO1 l=2u w=128u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 530 0 0 {name=l177 lab=nsO}
C {lab_pin.sym} 2780 560 0 0 {name=l178 lab=vbn}
C {lab_pin.sym} 2820 590 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 2820 560 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 400 0 0 {name=MUN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 370 0 0 {name=l181 lab=out}
C {lab_pin.sym} 3380 400 0 0 {name=l182 lab=uon}
C {lab_pin.sym} 3420 430 0 0 {name=l183 lab=pd}
C {lab_pin.sym} 3420 400 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 400 0 0 {name=MUP l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 370 0 0 {name=l185 lab=pd}
C {lab_pin.sym} 3680 400 0 0 {name=l186 lab=uonb}
C {lab_pin.sym} 3720 430 0 0 {name=l187 lab=out}
C {lab_pin.sym} 3720 400 0 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 400 0 0 {name=MUDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 370 0 0 {name=l189 lab=dump}
C {lab_pin.sym} 3980 400 0 0 {name=l190 lab=ucutb}
C {lab_pin.sym} 4020 430 0 0 {name=l191 lab=pd}
C {lab_pin.sym} 4020 400 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 400 0 0 {name=MUDP l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 370 0 0 {name=l193 lab=pd}
C {lab_pin.sym} 4280 400 0 0 {name=l194 lab=ucut}
C {lab_pin.sym} 4320 430 0 0 {name=l195 lab=dump}
C {lab_pin.sym} 4320 400 0 0 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 600 0 0 {name=MDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 570 0 0 {name=l197 lab=out}
C {lab_pin.sym} 3380 600 0 0 {name=l198 lab=don}
C {lab_pin.sym} 3420 630 0 0 {name=l199 lab=nd}
C {lab_pin.sym} 3420 600 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 600 0 0 {name=MDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 570 0 0 {name=l201 lab=nd}
C {lab_pin.sym} 3680 600 0 0 {name=l202 lab=donb}
C {lab_pin.sym} 3720 630 0 0 {name=l203 lab=out}
C {lab_pin.sym} 3720 600 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 600 0 0 {name=MDDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 570 0 0 {name=l205 lab=dump}
C {lab_pin.sym} 3980 600 0 0 {name=l206 lab=dcutb}
C {lab_pin.sym} 4020 630 0 0 {name=l207 lab=nd}
C {lab_pin.sym} 4020 600 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 600 0 0 {name=MDDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 570 0 0 {name=l209 lab=nd}
C {lab_pin.sym} 4280 600 0 0 {name=l210 lab=dcut}
C {lab_pin.sym} 4320 630 0 0 {name=l211 lab=dump}
C {lab_pin.sym} 4320 600 0 0 {name=l212 lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4800 400 0 0 {name=XIE VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 4760 400 0 0 {name=l213 lab=en}
C {lab_pin.sym} 4840 400 0 0 {name=l214 lab=enb}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 5100 400 0 0 {name=XUA VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 5040 380 0 0 {name=l215 lab=up}
C {lab_pin.sym} 5040 420 0 0 {name=l216 lab=en}
C {lab_pin.sym} 5160 400 0 0 {name=l217 lab=ub}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 5400 400 0 0 {name=XUX VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 5340 380 0 0 {name=l218 lab=upb}
C {lab_pin.sym} 5340 420 0 0 {name=l219 lab=enb}
C {lab_pin.sym} 5460 400 0 0 {name=l220 lab=ux}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 5700 400 0 0 {name=XUD VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 5660 400 0 0 {name=l221 lab=ux}
C {lab_pin.sym} 5740 400 0 0 {name=l222 lab=udb}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 6400 400 0 0 {name=XUO VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 6340 380 0 0 {name=l223 lab=ub}
C {lab_pin.sym} 6340 420 0 0 {name=l224 lab=udb}
C {lab_pin.sym} 6460 400 0 0 {name=l225 lab=uon}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 6700 400 0 0 {name=XUOI VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 6660 400 0 0 {name=l226 lab=uon}
C {lab_pin.sym} 6740 400 0 0 {name=l227 lab=uonb}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 6400 550 0 0 {name=XUC VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 6340 530 0 0 {name=l228 lab=ub}
C {lab_pin.sym} 6340 570 0 0 {name=l229 lab=udb}
C {lab_pin.sym} 6460 550 0 0 {name=l230 lab=ucut}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 6700 550 0 0 {name=XUCI VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 6660 550 0 0 {name=l231 lab=ucut}
C {lab_pin.sym} 6740 550 0 0 {name=l232 lab=ucutb}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 5100 700 0 0 {name=XDA VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 5040 680 0 0 {name=l233 lab=dn}
C {lab_pin.sym} 5040 720 0 0 {name=l234 lab=en}
C {lab_pin.sym} 5160 700 0 0 {name=l235 lab=db}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 5400 700 0 0 {name=XDX VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 5340 680 0 0 {name=l236 lab=dnb}
C {lab_pin.sym} 5340 720 0 0 {name=l237 lab=enb}
C {lab_pin.sym} 5460 700 0 0 {name=l238 lab=dx}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 5700 700 0 0 {name=XDD VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 5660 700 0 0 {name=l239 lab=dx}
C {lab_pin.sym} 5740 700 0 0 {name=l240 lab=ddb}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 6400 700 0 0 {name=XDO VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 6340 680 0 0 {name=l241 lab=db}
C {lab_pin.sym} 6340 720 0 0 {name=l242 lab=ddb}
C {lab_pin.sym} 6460 700 0 0 {name=l243 lab=don}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 6700 700 0 0 {name=XDOI VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 6660 700 0 0 {name=l244 lab=don}
C {lab_pin.sym} 6740 700 0 0 {name=l245 lab=donb}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 6400 850 0 0 {name=XDC VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 6340 830 0 0 {name=l246 lab=db}
C {lab_pin.sym} 6340 870 0 0 {name=l247 lab=ddb}
C {lab_pin.sym} 6460 850 0 0 {name=l248 lab=dcut}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 6700 850 0 0 {name=XDCI VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 6660 850 0 0 {name=l249 lab=dcut}
C {lab_pin.sym} 6740 850 0 0 {name=l250 lab=dcutb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MBT l=1u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=l252 lab=vpv}
C {lab_pin.sym} 20 1130 0 0 {name=l253 lab=tail}
C {lab_pin.sym} 20 1100 0 0 {name=l254 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1100 0 0 {name=MBI1 l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l255 lab=tail}
C {lab_pin.sym} 280 1100 0 0 {name=l256 lab=vss}
C {lab_pin.sym} 320 1130 0 0 {name=l257 lab=f1}
C {lab_pin.sym} 320 1100 0 0 {name=l258 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1100 0 0 {name=MBI2 l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 0 {name=l259 lab=tail}
C {lab_pin.sym} 580 1100 0 0 {name=l260 lab=vss}
C {lab_pin.sym} 620 1130 0 0 {name=l261 lab=f2}
C {lab_pin.sym} 620 1100 0 0 {name=l262 lab=dump}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1300 0 0 {name=MBF1 l=2u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1270 0 0 {name=l263 lab=f1}
C {lab_pin.sym} 280 1300 0 0 {name=l264 lab=vbcp}
C {lab_pin.sym} 320 1330 0 0 {name=l265 lab=vss}
C {lab_pin.sym} 320 1300 0 0 {name=l266 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1300 0 0 {name=MBF2 l=2u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 0 {name=l267 lab=f2}
C {lab_pin.sym} 580 1300 0 0 {name=l268 lab=vbcp}
C {lab_pin.sym} 620 1330 0 0 {name=l269 lab=vss}
C {lab_pin.sym} 620 1300 0 0 {name=l270 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1300 0 0 {name=MBC1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1270 0 0 {name=l271 lab=ba}
C {lab_pin.sym} 880 1300 0 0 {name=l272 lab=vcasd}
C {lab_pin.sym} 920 1330 0 0 {name=l273 lab=f1}
C {lab_pin.sym} 920 1300 0 0 {name=l274 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=MBC2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 0 {name=l275 lab=dump}
C {lab_pin.sym} 1180 1300 0 0 {name=l276 lab=vcasd}
C {lab_pin.sym} 1220 1330 0 0 {name=l277 lab=f2}
C {lab_pin.sym} 1220 1300 0 0 {name=l278 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1100 0 0 {name=MBL1 l=4u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1070 0 0 {name=l279 lab=vdd}
C {lab_pin.sym} 880 1100 0 0 {name=l280 lab=ba}
C {lab_pin.sym} 920 1130 0 0 {name=l281 lab=bp1}
C {lab_pin.sym} 920 1100 0 0 {name=l282 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1100 0 0 {name=MBL2 l=4u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=l283 lab=vdd}
C {lab_pin.sym} 1180 1100 0 0 {name=l284 lab=ba}
C {lab_pin.sym} 1220 1130 0 0 {name=l285 lab=bp2}
C {lab_pin.sym} 1220 1100 0 0 {name=l286 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1100 0 0 {name=MBK1 l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 0 {name=l287 lab=bp1}
C {lab_pin.sym} 1480 1100 0 0 {name=l288 lab=vcasp}
C {lab_pin.sym} 1520 1130 0 0 {name=l289 lab=ba}
C {lab_pin.sym} 1520 1100 0 0 {name=l290 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1100 0 0 {name=MBK2 l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 0 {name=l291 lab=bp2}
C {lab_pin.sym} 1780 1100 0 0 {name=l292 lab=vcasp}
C {lab_pin.sym} 1820 1130 0 0 {name=l293 lab=dump}
C {lab_pin.sym} 1820 1100 0 0 {name=l294 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1100 0 0 {name=MBV2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1070 0 0 {name=l295 lab=vdd}
C {lab_pin.sym} 2080 1100 0 0 {name=l296 lab=vcasp}
C {lab_pin.sym} 2120 1130 0 0 {name=l297 lab=vcasp}
C {lab_pin.sym} 2120 1100 0 0 {name=l298 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1300 0 0 {name=MBV1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 0 {name=l299 lab=vcasp}
C {lab_pin.sym} 2080 1300 0 0 {name=l300 lab=vbcp}
C {lab_pin.sym} 2120 1330 0 0 {name=l301 lab=vss}
C {lab_pin.sym} 2120 1300 0 0 {name=l302 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 1200 0 0 {name=CDUMP model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1170 0 0 {name=l303 lab=dump}
C {lab_pin.sym} 2400 1230 0 0 {name=l304 lab=vss}
