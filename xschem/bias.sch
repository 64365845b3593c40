v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p900 lab=en}
C {opin.sym} -400 40 0 0 {name=p901 lab=vbn}
C {opin.sym} -400 80 0 0 {name=p902 lab=vbcp}
C {iopin.sym} -400 120 0 0 {name=p903 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p904 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {enable} -40 -110 0 0 0.3 0.3 {}
T {en inverter} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 360 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 360 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l9 lab=vbnm}
C {lab_pin.sym} -20 260 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l12 lab=vdd}
T {beta multiplier} -40 150 0 0 0.3 0.3 {}
T {4 uA, set by R1} 30 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 260 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 290 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 320 260 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 360 230 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 360 260 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 260 0 0 {name=M5 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 230 0 0 {name=l17 lab=vbnm}
C {lab_pin.sym} 660 260 0 0 {name=l18 lab=vbnm}
C {lab_pin.sym} 700 290 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 700 260 0 0 {name=l20 lab=vss}
T {unit} 710 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 260 0 0 {name=M6 l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 230 0 0 {name=l21 lab=vbp}
C {lab_pin.sym} 1000 260 0 0 {name=l22 lab=vbnm}
C {lab_pin.sym} 1040 290 0 0 {name=l23 lab=rs}
C {lab_pin.sym} 1040 260 0 0 {name=l24 lab=vss}
T {4 units} 1050 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 260 0 0 {name=R1 w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 230 0 0 {name=l25 lab=rs}
C {lab_pin.sym} 1360 290 0 0 {name=l26 lab=rs2}
T {2 x 10k} 1390 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 260 0 0 {name=R41 w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 230 0 0 {name=l27 lab=rs2}
C {lab_pin.sym} 1700 290 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M7 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l29 lab=su}
C {lab_pin.sym} -20 520 0 0 {name=l30 lab=enb}
C {lab_pin.sym} 20 490 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 20 520 0 0 {name=l32 lab=vdd}
T {start-up} -40 410 0 0 0.3 0.3 {}
T {weak pull-up, under 2 uA} 30 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 520 0 0 {name=M8 l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 490 0 0 {name=l33 lab=su}
C {lab_pin.sym} 320 520 0 0 {name=l34 lab=vbnm}
C {lab_pin.sym} 360 550 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 360 520 0 0 {name=l36 lab=vss}
T {2 units, beats M7} 370 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 520 0 0 {name=M9 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 490 0 0 {name=l37 lab=vbp}
C {lab_pin.sym} 660 520 0 0 {name=l38 lab=su}
C {lab_pin.sym} 700 550 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 700 520 0 0 {name=l40 lab=vss}
T {start-up kick} 710 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 520 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 490 0 0 {name=l41 lab=su}
C {lab_pin.sym} 1000 520 0 0 {name=l42 lab=enb}
C {lab_pin.sym} 1040 550 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1040 520 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l45 lab=vbp}
C {lab_pin.sym} -20 780 0 0 {name=l46 lab=en}
C {lab_pin.sym} 20 750 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 20 780 0 0 {name=l48 lab=vdd}
T {off state} -40 670 0 0 0.3 0.3 {}
T {off} 30 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 780 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 750 0 0 {name=l49 lab=vbnm}
C {lab_pin.sym} 320 780 0 0 {name=l50 lab=enb}
C {lab_pin.sym} 360 810 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 360 780 0 0 {name=l52 lab=vss}
T {off} 370 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 780 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 750 0 0 {name=l53 lab=vbn}
C {lab_pin.sym} 660 780 0 0 {name=l54 lab=enb}
C {lab_pin.sym} 700 810 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 700 780 0 0 {name=l56 lab=vss}
T {off} 710 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 780 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 750 0 0 {name=l57 lab=vbcp}
C {lab_pin.sym} 1000 780 0 0 {name=l58 lab=enb}
C {lab_pin.sym} 1040 810 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1040 780 0 0 {name=l60 lab=vss}
T {off} 1050 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 780 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 810 0 0 {name=l61 lab=vgp}
C {lab_pin.sym} 1340 780 0 0 {name=l62 lab=en}
C {lab_pin.sym} 1380 750 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1380 780 0 0 {name=l64 lab=vdd}
T {off} 1390 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 780 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 750 0 0 {name=l65 lab=a1d}
C {lab_pin.sym} 1680 780 0 0 {name=l66 lab=enb}
C {lab_pin.sym} 1720 810 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1720 780 0 0 {name=l68 lab=vss}
T {off} 1730 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 780 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 810 0 0 {name=l69 lab=a2d}
C {lab_pin.sym} 2020 780 0 0 {name=l70 lab=en}
C {lab_pin.sym} 2060 750 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 2060 780 0 0 {name=l72 lab=vdd}
T {off} 2070 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=R2 w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1010 0 0 {name=l73 lab=ladtop}
C {lab_pin.sym} 0 1070 0 0 {name=l74 lab=lad11}
T {ladder 7/12 vdd} -40 930 0 0 0.3 0.3 {}
T {10k, ladder 10 uA} 30 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 1040 0 0 {name=R3 w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 1010 0 0 {name=l75 lab=lad11}
C {lab_pin.sym} 340 1070 0 0 {name=l76 lab=lad10}
C {sg13g2_pr/rppd.sym} 680 1040 0 0 {name=R4 w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 1010 0 0 {name=l77 lab=lad10}
C {lab_pin.sym} 680 1070 0 0 {name=l78 lab=lad9}
C {sg13g2_pr/rppd.sym} 1020 1040 0 0 {name=R5 w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 1010 0 0 {name=l79 lab=lad9}
C {lab_pin.sym} 1020 1070 0 0 {name=l80 lab=lad8}
C {sg13g2_pr/rppd.sym} 1360 1040 0 0 {name=R6 w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 1010 0 0 {name=l81 lab=lad8}
C {lab_pin.sym} 1360 1070 0 0 {name=l82 lab=lad7}
C {sg13g2_pr/rppd.sym} 1700 1040 0 0 {name=R7 w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 1010 0 0 {name=l83 lab=lad7}
C {lab_pin.sym} 1700 1070 0 0 {name=l84 lab=lad6}
C {sg13g2_pr/rppd.sym} 2040 1040 0 0 {name=R8 w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 1010 0 0 {name=l85 lab=lad6}
C {lab_pin.sym} 2040 1070 0 0 {name=l86 lab=lad5}
C {sg13g2_pr/rppd.sym} 2380 1040 0 0 {name=R9 w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2380 1010 0 0 {name=l87 lab=lad5}
C {lab_pin.sym} 2380 1070 0 0 {name=l88 lab=lad4}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=R10 w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1270 0 0 {name=l89 lab=lad4}
C {lab_pin.sym} 0 1330 0 0 {name=l90 lab=lad3}
C {sg13g2_pr/rppd.sym} 340 1300 0 0 {name=R11 w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 1270 0 0 {name=l91 lab=lad3}
C {lab_pin.sym} 340 1330 0 0 {name=l92 lab=lad2}
C {sg13g2_pr/rppd.sym} 680 1300 0 0 {name=R12 w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 1270 0 0 {name=l93 lab=lad2}
C {lab_pin.sym} 680 1330 0 0 {name=l94 lab=lad1}
C {sg13g2_pr/rppd.sym} 1020 1300 0 0 {name=R13 w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 1270 0 0 {name=l95 lab=lad1}
C {lab_pin.sym} 1020 1330 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1300 0 0 {name=M16 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1330 0 0 {name=l97 lab=ladtop}
C {lab_pin.sym} 1340 1300 0 0 {name=l98 lab=enb}
C {lab_pin.sym} 1380 1270 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1380 1300 0 0 {name=l100 lab=vdd}
T {off switch, 0.2% of ladder} 1390 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1560 0 0 {name=R14 w=1u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1530 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 0 1590 0 0 {name=l102 lab=rl1}
T {replica half-stage} -40 1450 0 0 0.3 0.3 {}
T {RL unit} 30 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 1560 0 0 {name=R15 w=1u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 1530 0 0 {name=l103 lab=rl1}
C {lab_pin.sym} 340 1590 0 0 {name=l104 lab=rl2}
C {sg13g2_pr/rppd.sym} 680 1560 0 0 {name=R16 w=1u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 1530 0 0 {name=l105 lab=rl2}
C {lab_pin.sym} 680 1590 0 0 {name=l106 lab=rl3}
C {sg13g2_pr/rppd.sym} 1020 1560 0 0 {name=R17 w=1u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 1530 0 0 {name=l107 lab=rl3}
C {lab_pin.sym} 1020 1590 0 0 {name=l108 lab=rep}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1560 0 0 {name=M17 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1530 0 0 {name=l109 lab=rep}
C {lab_pin.sym} 1340 1560 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 1380 1590 0 0 {name=l111 lab=rtail}
C {lab_pin.sym} 1380 1560 0 0 {name=l112 lab=vss}
T {input, quarter scale} 1390 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1560 0 0 {name=M18 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1530 0 0 {name=l113 lab=rtail}
C {lab_pin.sym} 1680 1560 0 0 {name=l114 lab=vbn}
C {lab_pin.sym} 1720 1590 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1720 1560 0 0 {name=l116 lab=vss}
T {tail unit, 83 uA} 1730 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=M19 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} -20 1820 0 0 {name=l118 lab=rep}
C {lab_pin.sym} 20 1850 0 0 {name=l119 lab=f1}
C {lab_pin.sym} 20 1820 0 0 {name=l120 lab=vss}
T {swing amplifier} -40 1710 0 0 0.3 0.3 {}
T {level shift, 0.7 to 0.3 V} 30 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1820 0 0 {name=M20 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 1790 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 320 1820 0 0 {name=l122 lab=lad7}
C {lab_pin.sym} 360 1850 0 0 {name=l123 lab=f2}
C {lab_pin.sym} 360 1820 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1820 0 0 {name=M34 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1790 0 0 {name=l125 lab=f1}
C {lab_pin.sym} 660 1820 0 0 {name=l126 lab=vbnm}
C {lab_pin.sym} 700 1850 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 700 1820 0 0 {name=l128 lab=vss}
T {unit} 710 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1820 0 0 {name=M35 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 1790 0 0 {name=l129 lab=f2}
C {lab_pin.sym} 1000 1820 0 0 {name=l130 lab=vbnm}
C {lab_pin.sym} 1040 1850 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1040 1820 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1820 0 0 {name=M36 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1850 0 0 {name=l133 lab=a1d}
C {lab_pin.sym} 1340 1820 0 0 {name=l134 lab=f1}
C {lab_pin.sym} 1380 1790 0 0 {name=l135 lab=a1t}
C {lab_pin.sym} 1380 1820 0 0 {name=l136 lab=vdd}
T {pmos pair, out 0.1 to 0.6 V} 1390 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1820 0 0 {name=M37 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1850 0 0 {name=l137 lab=vbn}
C {lab_pin.sym} 1680 1820 0 0 {name=l138 lab=f2}
C {lab_pin.sym} 1720 1790 0 0 {name=l139 lab=a1t}
C {lab_pin.sym} 1720 1820 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 1820 0 0 {name=M38 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 1790 0 0 {name=l141 lab=a1d}
C {lab_pin.sym} 2020 1820 0 0 {name=l142 lab=a1d}
C {lab_pin.sym} 2060 1850 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 2060 1820 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 1820 0 0 {name=M39 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 1790 0 0 {name=l145 lab=vbn}
C {lab_pin.sym} 2360 1820 0 0 {name=l146 lab=a1d}
C {lab_pin.sym} 2400 1850 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 2400 1820 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=M40 l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2110 0 0 {name=l149 lab=a1t}
C {lab_pin.sym} -20 2080 0 0 {name=l150 lab=vbp}
C {lab_pin.sym} 20 2050 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 20 2080 0 0 {name=l152 lab=vdd}
T {2 units, 8 uA} 30 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 340 2080 0 0 {name=C1 model=cap_cmim w=26u l=26u m=2 spiceprefix=X}
C {lab_pin.sym} 340 2050 0 0 {name=l153 lab=vbn}
C {lab_pin.sym} 340 2110 0 0 {name=l154 lab=vss}
T {2 pF, dominant pole} 370 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=M24 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 0 {name=l155 lab=a2d}
C {lab_pin.sym} -20 2340 0 0 {name=l156 lab=x}
C {lab_pin.sym} 20 2370 0 0 {name=l157 lab=a2s}
C {lab_pin.sym} 20 2340 0 0 {name=l158 lab=vss}
T {vdd/R reference} -40 2230 0 0 0.3 0.3 {}
T {2 uA each} 30 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 2340 0 0 {name=M25 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 2310 0 0 {name=l159 lab=vgp}
C {lab_pin.sym} 320 2340 0 0 {name=l160 lab=lad7}
C {lab_pin.sym} 360 2370 0 0 {name=l161 lab=a2s}
C {lab_pin.sym} 360 2340 0 0 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 2340 0 0 {name=M26 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 2370 0 0 {name=l163 lab=a2d}
C {lab_pin.sym} 660 2340 0 0 {name=l164 lab=a2d}
C {lab_pin.sym} 700 2310 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 700 2340 0 0 {name=l166 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 2340 0 0 {name=M27 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 2370 0 0 {name=l167 lab=vgp}
C {lab_pin.sym} 1000 2340 0 0 {name=l168 lab=a2d}
C {lab_pin.sym} 1040 2310 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 1040 2340 0 0 {name=l170 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2340 0 0 {name=M28 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2310 0 0 {name=l171 lab=a2s}
C {lab_pin.sym} 1340 2340 0 0 {name=l172 lab=vbnm}
C {lab_pin.sym} 1380 2370 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 1380 2340 0 0 {name=l174 lab=vss}
T {unit, 4 uA} 1390 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 2340 0 0 {name=M29 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 2370 0 0 {name=l175 lab=x}
C {lab_pin.sym} 1680 2340 0 0 {name=l176 lab=vgp}
C {lab_pin.sym} 1720 2310 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 1720 2340 0 0 {name=l178 lab=vdd}
T {12.5 uA} 1730 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2040 2340 0 0 {name=R18 w=0.5u l=27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 2310 0 0 {name=l179 lab=x}
C {lab_pin.sym} 2040 2370 0 0 {name=l180 lab=rx1}
T {4 x 14k, 7/12 vdd / 56k} 2070 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2380 2340 0 0 {name=R19 w=0.5u l=27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2380 2310 0 0 {name=l181 lab=rx1}
C {lab_pin.sym} 2380 2370 0 0 {name=l182 lab=rx2}
C {sg13g2_pr/rppd.sym} 0 2600 0 0 {name=R20 w=0.5u l=27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2570 0 0 {name=l183 lab=rx2}
C {lab_pin.sym} 0 2630 0 0 {name=l184 lab=rx3}
C {sg13g2_pr/rppd.sym} 340 2600 0 0 {name=R21 w=0.5u l=27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 2570 0 0 {name=l185 lab=rx3}
C {lab_pin.sym} 340 2630 0 0 {name=l186 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 680 2600 0 0 {name=C2 model=cap_cmim w=26u l=26u m=2 spiceprefix=X}
C {lab_pin.sym} 680 2570 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 680 2630 0 0 {name=l188 lab=vgp}
T {2 pF} 710 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 2600 0 0 {name=M30 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 2630 0 0 {name=l189 lab=cas}
C {lab_pin.sym} 1000 2600 0 0 {name=l190 lab=vgp}
C {lab_pin.sym} 1040 2570 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 1040 2600 0 0 {name=l192 lab=vdd}
T {copy} 1050 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 2600 0 0 {name=M42 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 2630 0 0 {name=l193 lab=vbcp}
C {lab_pin.sym} 1340 2600 0 0 {name=l194 lab=lad3}
C {lab_pin.sym} 1380 2570 0 0 {name=l195 lab=cas}
C {lab_pin.sym} 1380 2600 0 0 {name=l196 lab=vdd}
T {cascode, M30 Vds as M29} 1390 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2600 0 0 {name=M31 l=2u w=1u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 2570 0 0 {name=l197 lab=vbcp}
C {lab_pin.sym} 1680 2600 0 0 {name=l198 lab=vbcp}
C {lab_pin.sym} 1720 2630 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 1720 2600 0 0 {name=l200 lab=vss}
T {10 cp units} 1730 2640 0 0 0.2 0.2 {}
