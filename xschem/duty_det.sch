v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1400 0 0 0 {name=p1 lab=in}
C {ipin.sym} -1400 40 0 0 {name=p2 lab=clk}
C {ipin.sym} -1400 80 0 0 {name=p3 lab=sel_hi}
C {ipin.sym} -1400 120 0 0 {name=p4 lab=sel_lo}
C {opin.sym} -1200 0 0 0 {name=p5 lab=duty_hi}
C {iopin.sym} -1200 40 0 0 {name=p6 lab=vdd}
C {iopin.sym} -1200 80 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5u l=194u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l8 lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l9 lab=a1}
T {100k, 25 ns with C1} 30 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=C1 w=13u l=13u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l10 lab=a1}
C {lab_pin.sym} 100 30 0 0 {name=l11 lab=vss}
T {0.25 pF} 130 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R2 w=1u l=96u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l12 lab=a1}
C {lab_pin.sym} 200 30 0 0 {name=l13 lab=avg}
T {25k, 25 ns with C2} 230 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C2 w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l14 lab=avg}
C {lab_pin.sym} 300 30 0 0 {name=l15 lab=vss}
T {1 pF, equal to C3 so the latch kick is common mode} 330 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R3 w=1u l=558.9u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 0 330 0 0 {name=l17 lab=tap_hi}
T {32.33 RL units, 300k in all: 4 uA, so the larger latch adds no current} 30 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 300 0 0 {name=R4 w=1u l=16.5u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 100 270 0 0 {name=l18 lab=tap_hi}
C {lab_pin.sym} 100 330 0 0 {name=l19 lab=tap_mid}
T {one RL unit} 130 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 300 0 0 {name=R5 w=1u l=16.5u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 200 270 0 0 {name=l20 lab=tap_mid}
C {lab_pin.sym} 200 330 0 0 {name=l21 lab=tap_lo}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=R6 w=1u l=558.9u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l22 lab=tap_lo}
C {lab_pin.sym} 300 330 0 0 {name=l23 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l25 lab=sel_hi}
C {lab_pin.sym} 620 230 0 0 {name=l26 lab=sel_x}
C {lab_pin.sym} 620 200 0 0 {name=l27 lab=vdd}
T {sel_mid = nor(sel_hi, sel_lo)} 640 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l28 lab=sel_x}
C {lab_pin.sym} 580 400 0 0 {name=l29 lab=sel_lo}
C {lab_pin.sym} 620 430 0 0 {name=l30 lab=sel_mid}
C {lab_pin.sym} 620 400 0 0 {name=l31 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l32 lab=sel_mid}
C {lab_pin.sym} 780 400 0 0 {name=l33 lab=sel_hi}
C {lab_pin.sym} 820 430 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l35 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l36 lab=sel_mid}
C {lab_pin.sym} 980 400 0 0 {name=l37 lab=sel_lo}
C {lab_pin.sym} 1020 430 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l39 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l41 lab=sel_hi}
C {lab_pin.sym} 1220 230 0 0 {name=l42 lab=sel_hi_n}
C {lab_pin.sym} 1220 200 0 0 {name=l43 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l44 lab=sel_hi_n}
C {lab_pin.sym} 1180 400 0 0 {name=l45 lab=sel_hi}
C {lab_pin.sym} 1220 430 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l47 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 1380 200 0 0 {name=l49 lab=sel_lo}
C {lab_pin.sym} 1420 230 0 0 {name=l50 lab=sel_lo_n}
C {lab_pin.sym} 1420 200 0 0 {name=l51 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l52 lab=sel_lo_n}
C {lab_pin.sym} 1380 400 0 0 {name=l53 lab=sel_lo}
C {lab_pin.sym} 1420 430 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1420 400 0 0 {name=l55 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 1580 200 0 0 {name=l57 lab=sel_mid}
C {lab_pin.sym} 1620 230 0 0 {name=l58 lab=sel_mid_n}
C {lab_pin.sym} 1620 200 0 0 {name=l59 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l60 lab=sel_mid_n}
C {lab_pin.sym} 1580 400 0 0 {name=l61 lab=sel_mid}
C {lab_pin.sym} 1620 430 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1620 400 0 0 {name=l63 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l64 lab=tap_hi}
C {lab_pin.sym} 580 700 0 0 {name=l65 lab=sel_hi}
C {lab_pin.sym} 620 730 0 0 {name=l66 lab=tsel}
C {lab_pin.sym} 620 700 0 0 {name=l67 lab=vss}
T {switches near mid-rail} 640 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l68 lab=tsel}
C {lab_pin.sym} 580 900 0 0 {name=l69 lab=sel_hi_n}
C {lab_pin.sym} 620 930 0 0 {name=l70 lab=tap_hi}
C {lab_pin.sym} 620 900 0 0 {name=l71 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=l72 lab=tap_mid}
C {lab_pin.sym} 780 700 0 0 {name=l73 lab=sel_mid}
C {lab_pin.sym} 820 730 0 0 {name=l74 lab=tsel}
C {lab_pin.sym} 820 700 0 0 {name=l75 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l76 lab=tsel}
C {lab_pin.sym} 780 900 0 0 {name=l77 lab=sel_mid_n}
C {lab_pin.sym} 820 930 0 0 {name=l78 lab=tap_mid}
C {lab_pin.sym} 820 900 0 0 {name=l79 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 0 {name=l80 lab=tap_lo}
C {lab_pin.sym} 980 700 0 0 {name=l81 lab=sel_lo}
C {lab_pin.sym} 1020 730 0 0 {name=l82 lab=tsel}
C {lab_pin.sym} 1020 700 0 0 {name=l83 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=l84 lab=tsel}
C {lab_pin.sym} 980 900 0 0 {name=l85 lab=sel_lo_n}
C {lab_pin.sym} 1020 930 0 0 {name=l86 lab=tap_lo}
C {lab_pin.sym} 1020 900 0 0 {name=l87 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1300 800 0 0 {name=C3 w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1300 770 0 0 {name=l88 lab=ref}
C {lab_pin.sym} 1300 830 0 0 {name=l89 lab=vss}
T {matches C2} 1330 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1400 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1370 0 0 {name=l90 lab=tail}
C {lab_pin.sym} 80 1400 0 0 {name=l91 lab=clk}
C {lab_pin.sym} 120 1430 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 120 1400 0 0 {name=l93 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M21 l=1u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l94 lab=x1}
C {lab_pin.sym} -20 1200 0 0 {name=l95 lab=avg}
C {lab_pin.sym} 20 1230 0 0 {name=l96 lab=tail}
C {lab_pin.sym} 20 1200 0 0 {name=l97 lab=vss}
T {pair: 12 um2 a side, 1.7 mV sigma} 40 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=M22 l=1u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l98 lab=x2}
C {lab_pin.sym} 180 1200 0 0 {name=l99 lab=ref}
C {lab_pin.sym} 220 1230 0 0 {name=l100 lab=tail}
C {lab_pin.sym} 220 1200 0 0 {name=l101 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M23 l=0.5u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l102 lab=o1}
C {lab_pin.sym} -20 1000 0 0 {name=l103 lab=o2}
C {lab_pin.sym} 20 1030 0 0 {name=l104 lab=x1}
C {lab_pin.sym} 20 1000 0 0 {name=l105 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=M24 l=0.5u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l106 lab=o2}
C {lab_pin.sym} 180 1000 0 0 {name=l107 lab=o1}
C {lab_pin.sym} 220 1030 0 0 {name=l108 lab=x2}
C {lab_pin.sym} 220 1000 0 0 {name=l109 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M25 l=0.5u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l111 lab=o2}
C {lab_pin.sym} 20 830 0 0 {name=l112 lab=o1}
C {lab_pin.sym} 20 800 0 0 {name=l113 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=M26 l=0.5u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 180 800 0 0 {name=l115 lab=o1}
C {lab_pin.sym} 220 830 0 0 {name=l116 lab=o2}
C {lab_pin.sym} 220 800 0 0 {name=l117 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 380 800 0 0 {name=l119 lab=clk}
C {lab_pin.sym} 420 830 0 0 {name=l120 lab=o1}
C {lab_pin.sym} 420 800 0 0 {name=l121 lab=vdd}
T {reset to vdd} 440 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1100 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 580 1100 0 0 {name=l123 lab=clk}
C {lab_pin.sym} 620 1130 0 0 {name=l124 lab=o2}
C {lab_pin.sym} 620 1100 0 0 {name=l125 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1100 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 780 1100 0 0 {name=l127 lab=clk}
C {lab_pin.sym} 820 1130 0 0 {name=l128 lab=x1}
C {lab_pin.sym} 820 1100 0 0 {name=l129 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1100 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 980 1100 0 0 {name=l131 lab=clk}
C {lab_pin.sym} 1020 1130 0 0 {name=l132 lab=x2}
C {lab_pin.sym} 1020 1100 0 0 {name=l133 lab=vdd}
T {o1, o2 buffered: a latch state that loads them unequally is an offset} 0 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1700 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} -20 1700 0 0 {name=l135 lab=o1}
C {lab_pin.sym} 20 1730 0 0 {name=l136 lab=set}
C {lab_pin.sym} 20 1700 0 0 {name=l137 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1900 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1870 0 0 {name=l138 lab=set}
C {lab_pin.sym} -20 1900 0 0 {name=l139 lab=o1}
C {lab_pin.sym} 20 1930 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 20 1900 0 0 {name=l141 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1700 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1670 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 180 1700 0 0 {name=l143 lab=o2}
C {lab_pin.sym} 220 1730 0 0 {name=l144 lab=rst}
C {lab_pin.sym} 220 1700 0 0 {name=l145 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1900 0 0 {name=M34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1870 0 0 {name=l146 lab=rst}
C {lab_pin.sym} 180 1900 0 0 {name=l147 lab=o2}
C {lab_pin.sym} 220 1930 0 0 {name=l148 lab=vss}
C {lab_pin.sym} 220 1900 0 0 {name=l149 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1700 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1670 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 380 1700 0 0 {name=l151 lab=rst}
C {lab_pin.sym} 420 1730 0 0 {name=l152 lab=q_x}
C {lab_pin.sym} 420 1700 0 0 {name=l153 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1900 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1870 0 0 {name=l154 lab=q_x}
C {lab_pin.sym} 380 1900 0 0 {name=l155 lab=qn}
C {lab_pin.sym} 420 1930 0 0 {name=l156 lab=q}
C {lab_pin.sym} 420 1900 0 0 {name=l157 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1900 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1870 0 0 {name=l158 lab=q}
C {lab_pin.sym} 580 1900 0 0 {name=l159 lab=rst}
C {lab_pin.sym} 620 1930 0 0 {name=l160 lab=vss}
C {lab_pin.sym} 620 1900 0 0 {name=l161 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1900 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1870 0 0 {name=l162 lab=q}
C {lab_pin.sym} 780 1900 0 0 {name=l163 lab=qn}
C {lab_pin.sym} 820 1930 0 0 {name=l164 lab=vss}
C {lab_pin.sym} 820 1900 0 0 {name=l165 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1700 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1670 0 0 {name=l166 lab=vdd}
C {lab_pin.sym} 980 1700 0 0 {name=l167 lab=set}
C {lab_pin.sym} 1020 1730 0 0 {name=l168 lab=qn_x}
C {lab_pin.sym} 1020 1700 0 0 {name=l169 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1900 0 0 {name=M40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1870 0 0 {name=l170 lab=qn_x}
C {lab_pin.sym} 980 1900 0 0 {name=l171 lab=q}
C {lab_pin.sym} 1020 1930 0 0 {name=l172 lab=qn}
C {lab_pin.sym} 1020 1900 0 0 {name=l173 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1900 0 0 {name=M41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1870 0 0 {name=l174 lab=qn}
C {lab_pin.sym} 1180 1900 0 0 {name=l175 lab=set}
C {lab_pin.sym} 1220 1930 0 0 {name=l176 lab=vss}
C {lab_pin.sym} 1220 1900 0 0 {name=l177 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1900 0 0 {name=M42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1870 0 0 {name=l178 lab=qn}
C {lab_pin.sym} 1380 1900 0 0 {name=l179 lab=q}
C {lab_pin.sym} 1420 1930 0 0 {name=l180 lab=vss}
C {lab_pin.sym} 1420 1900 0 0 {name=l181 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1700 0 0 {name=M43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1670 0 0 {name=l182 lab=vdd}
C {lab_pin.sym} 1580 1700 0 0 {name=l183 lab=qn}
C {lab_pin.sym} 1620 1730 0 0 {name=l184 lab=duty_hi}
C {lab_pin.sym} 1620 1700 0 0 {name=l185 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1900 0 0 {name=M44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1870 0 0 {name=l186 lab=duty_hi}
C {lab_pin.sym} 1580 1900 0 0 {name=l187 lab=qn}
C {lab_pin.sym} 1620 1930 0 0 {name=l188 lab=vss}
C {lab_pin.sym} 1620 1900 0 0 {name=l189 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1700 0 0 {name=M45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1670 0 0 {name=l190 lab=vdd}
C {lab_pin.sym} 1780 1700 0 0 {name=l191 lab=q}
C {lab_pin.sym} 1820 1730 0 0 {name=l192 lab=q_load}
C {lab_pin.sym} 1820 1700 0 0 {name=l193 lab=vdd}
T {load match only} 1840 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1900 0 0 {name=M46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1870 0 0 {name=l194 lab=q_load}
C {lab_pin.sym} 1780 1900 0 0 {name=l195 lab=q}
C {lab_pin.sym} 1820 1930 0 0 {name=l196 lab=vss}
C {lab_pin.sym} 1820 1900 0 0 {name=l197 lab=vss}
T {latch N: at 1u/0.13u it gave 6 mV, more than the pair} 240 1010 0 0 0.2 0.2 {}
T {latch P: 2.5 mV at 1u/0.13u once the NMOS was fixed} 240 810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 300 0 0 {name=R7 w=0.5u l=50u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1300 270 0 0 {name=l198 lab=tsel}
C {lab_pin.sym} 1300 330 0 0 {name=l199 lab=a2}
T {R1 less the tap's own 75k} 1330 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 300 0 0 {name=C4 w=13u l=13u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1400 270 0 0 {name=l200 lab=a2}
C {lab_pin.sym} 1400 330 0 0 {name=l201 lab=vss}
T {as C1} 1430 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 300 0 0 {name=R8 w=1u l=96u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1500 270 0 0 {name=l202 lab=a2}
C {lab_pin.sym} 1500 330 0 0 {name=l203 lab=ref}
T {as R2} 1530 300 0 0 0.2 0.2 {}
T {ref copies the averager, so the pair's kick on avg and ref settles alike} 1300 200 0 0 0.2 0.2 {}
