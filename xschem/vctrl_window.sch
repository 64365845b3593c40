v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p900 lab=vctrl}
C {ipin.sym} -400 40 0 0 {name=p901 lab=clk}
C {ipin.sym} -400 80 0 0 {name=p902 lab=preset}
C {opin.sym} -400 120 0 0 {name=p903 lab=vhi}
C {opin.sym} -400 160 0 0 {name=p904 lab=vlo}
C {iopin.sym} -400 200 0 0 {name=p905 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p906 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {clocks} -40 -110 0 0 0.3 0.3 {}
T {clk buffer} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l5 lab=clkb}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 360 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 360 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 0 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 30 0 0 {name=l9 lab=clkd}
C {lab_pin.sym} 660 0 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} 700 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 0 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l13 lab=clkd}
C {lab_pin.sym} 1000 0 0 0 {name=l14 lab=clkb}
C {lab_pin.sym} 1040 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1040 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 0 0 0 {name=MI3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 30 0 0 {name=l17 lab=presetb}
C {lab_pin.sym} 1340 0 0 0 {name=l18 lab=preset}
C {lab_pin.sym} 1380 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=MI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 0 {name=l21 lab=presetb}
C {lab_pin.sym} 1680 0 0 0 {name=l22 lab=preset}
C {lab_pin.sym} 1720 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1720 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R1 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 0 290 0 0 {name=l26 lab=tap23}
T {ladder, 24 units of 5k} -40 150 0 0 0.3 0.3 {}
T {5k, ladder 10 uA} 30 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 260 0 0 {name=R2 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 230 0 0 {name=l27 lab=tap23}
C {lab_pin.sym} 340 290 0 0 {name=l28 lab=tap22}
C {sg13g2_pr/rppd.sym} 680 260 0 0 {name=R3 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 230 0 0 {name=l29 lab=tap22}
C {lab_pin.sym} 680 290 0 0 {name=l30 lab=tap21}
C {sg13g2_pr/rppd.sym} 1020 260 0 0 {name=R4 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 230 0 0 {name=l31 lab=tap21}
C {lab_pin.sym} 1020 290 0 0 {name=l32 lab=tap20}
C {sg13g2_pr/rppd.sym} 1360 260 0 0 {name=R5 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 230 0 0 {name=l33 lab=tap20}
C {lab_pin.sym} 1360 290 0 0 {name=l34 lab=tap19}
C {sg13g2_pr/rppd.sym} 1700 260 0 0 {name=R6 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 230 0 0 {name=l35 lab=tap19}
C {lab_pin.sym} 1700 290 0 0 {name=l36 lab=tap18}
C {sg13g2_pr/rppd.sym} 2040 260 0 0 {name=R7 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 230 0 0 {name=l37 lab=tap18}
C {lab_pin.sym} 2040 290 0 0 {name=l38 lab=tap17}
C {sg13g2_pr/rppd.sym} 2380 260 0 0 {name=R8 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2380 230 0 0 {name=l39 lab=tap17}
C {lab_pin.sym} 2380 290 0 0 {name=l40 lab=tap16}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=R9 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 490 0 0 {name=l41 lab=tap16}
C {lab_pin.sym} 0 550 0 0 {name=l42 lab=tap15}
C {sg13g2_pr/rppd.sym} 340 520 0 0 {name=R10 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 490 0 0 {name=l43 lab=tap15}
C {lab_pin.sym} 340 550 0 0 {name=l44 lab=tap14}
C {sg13g2_pr/rppd.sym} 680 520 0 0 {name=R11 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 490 0 0 {name=l45 lab=tap14}
C {lab_pin.sym} 680 550 0 0 {name=l46 lab=tap13}
C {sg13g2_pr/rppd.sym} 1020 520 0 0 {name=R12 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 490 0 0 {name=l47 lab=tap13}
C {lab_pin.sym} 1020 550 0 0 {name=l48 lab=tap12}
C {sg13g2_pr/rppd.sym} 1360 520 0 0 {name=R13 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 490 0 0 {name=l49 lab=tap12}
C {lab_pin.sym} 1360 550 0 0 {name=l50 lab=tap11}
C {sg13g2_pr/rppd.sym} 1700 520 0 0 {name=R14 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 490 0 0 {name=l51 lab=tap11}
C {lab_pin.sym} 1700 550 0 0 {name=l52 lab=tap10}
C {sg13g2_pr/rppd.sym} 2040 520 0 0 {name=R15 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 490 0 0 {name=l53 lab=tap10}
C {lab_pin.sym} 2040 550 0 0 {name=l54 lab=tap9}
C {sg13g2_pr/rppd.sym} 2380 520 0 0 {name=R16 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2380 490 0 0 {name=l55 lab=tap9}
C {lab_pin.sym} 2380 550 0 0 {name=l56 lab=tap8}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=R17 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 750 0 0 {name=l57 lab=tap8}
C {lab_pin.sym} 0 810 0 0 {name=l58 lab=tap7}
C {sg13g2_pr/rppd.sym} 340 780 0 0 {name=R18 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 750 0 0 {name=l59 lab=tap7}
C {lab_pin.sym} 340 810 0 0 {name=l60 lab=tap6}
C {sg13g2_pr/rppd.sym} 680 780 0 0 {name=R19 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 750 0 0 {name=l61 lab=tap6}
C {lab_pin.sym} 680 810 0 0 {name=l62 lab=tap5}
C {sg13g2_pr/rppd.sym} 1020 780 0 0 {name=R20 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 750 0 0 {name=l63 lab=tap5}
C {lab_pin.sym} 1020 810 0 0 {name=l64 lab=tap4}
C {sg13g2_pr/rppd.sym} 1360 780 0 0 {name=R21 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 750 0 0 {name=l65 lab=tap4}
C {lab_pin.sym} 1360 810 0 0 {name=l66 lab=tap3}
C {sg13g2_pr/rppd.sym} 1700 780 0 0 {name=R22 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 750 0 0 {name=l67 lab=tap3}
C {lab_pin.sym} 1700 810 0 0 {name=l68 lab=tap2}
C {sg13g2_pr/rppd.sym} 2040 780 0 0 {name=R23 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 750 0 0 {name=l69 lab=tap2}
C {lab_pin.sym} 2040 810 0 0 {name=l70 lab=tap1}
C {sg13g2_pr/rppd.sym} 2380 780 0 0 {name=R24 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2380 750 0 0 {name=l71 lab=tap1}
C {lab_pin.sym} 2380 810 0 0 {name=l72 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1040 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1010 0 0 {name=l73 lab=tap15}
C {lab_pin.sym} 0 1070 0 0 {name=l74 lab=vss}
T {1 pF, holds tap against kickback} 30 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 340 1040 0 0 {name=C2 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 340 1010 0 0 {name=l75 lab=tap7}
C {lab_pin.sym} 340 1070 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MH1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l101 lab=hs}
C {lab_pin.sym} -20 1820 0 0 {name=l102 lab=clkd}
C {lab_pin.sym} 20 1850 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 20 1820 0 0 {name=l104 lab=vss}
T {vhi comparator, nmos StrongARM} -40 1710 0 0 0.3 0.3 {}
T {tail} 30 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1820 0 0 {name=MH2 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 1790 0 0 {name=l105 lab=hd1}
C {lab_pin.sym} 320 1820 0 0 {name=l106 lab=vctrl}
C {lab_pin.sym} 360 1850 0 0 {name=l107 lab=hs}
C {lab_pin.sym} 360 1820 0 0 {name=l108 lab=vss}
T {inputs on vctrl directly: a filter node of tens of fF took the kickback and moved the trip 40 mV} 370 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1820 0 0 {name=MH3 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1790 0 0 {name=l109 lab=hd2}
C {lab_pin.sym} 660 1820 0 0 {name=l110 lab=tap15}
C {lab_pin.sym} 700 1850 0 0 {name=l111 lab=hs}
C {lab_pin.sym} 700 1820 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1820 0 0 {name=MH4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 1790 0 0 {name=l113 lab=ho1}
C {lab_pin.sym} 1000 1820 0 0 {name=l114 lab=ho2}
C {lab_pin.sym} 1040 1850 0 0 {name=l115 lab=hd1}
C {lab_pin.sym} 1040 1820 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1820 0 0 {name=MH5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1790 0 0 {name=l117 lab=ho2}
C {lab_pin.sym} 1340 1820 0 0 {name=l118 lab=ho1}
C {lab_pin.sym} 1380 1850 0 0 {name=l119 lab=hd2}
C {lab_pin.sym} 1380 1820 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1820 0 0 {name=MH6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1850 0 0 {name=l121 lab=ho1}
C {lab_pin.sym} 1680 1820 0 0 {name=l122 lab=ho2}
C {lab_pin.sym} 1720 1790 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1720 1820 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 1820 0 0 {name=MH7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 1850 0 0 {name=l125 lab=ho2}
C {lab_pin.sym} 2020 1820 0 0 {name=l126 lab=ho1}
C {lab_pin.sym} 2060 1790 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 2060 1820 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 1820 0 0 {name=MH8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 1850 0 0 {name=l129 lab=ho1}
C {lab_pin.sym} 2360 1820 0 0 {name=l130 lab=clkd}
C {lab_pin.sym} 2400 1790 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 2400 1820 0 0 {name=l132 lab=vdd}
T {reset} 2410 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=MH9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2110 0 0 {name=l133 lab=ho2}
C {lab_pin.sym} -20 2080 0 0 {name=l134 lab=clkd}
C {lab_pin.sym} 20 2050 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 20 2080 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 2080 0 0 {name=MH10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 2110 0 0 {name=l137 lab=hd1}
C {lab_pin.sym} 320 2080 0 0 {name=l138 lab=clkd}
C {lab_pin.sym} 360 2050 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 360 2080 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 2080 0 0 {name=MH11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 2110 0 0 {name=l141 lab=hd2}
C {lab_pin.sym} 660 2080 0 0 {name=l142 lab=clkd}
C {lab_pin.sym} 700 2050 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 700 2080 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 2080 0 0 {name=MH12P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 2110 0 0 {name=l145 lab=ho1b}
C {lab_pin.sym} 1000 2080 0 0 {name=l146 lab=ho1}
C {lab_pin.sym} 1040 2050 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1040 2080 0 0 {name=l148 lab=vdd}
T {equal loads, no hysteresis} 1050 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2080 0 0 {name=MH12N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2050 0 0 {name=l149 lab=ho1b}
C {lab_pin.sym} 1340 2080 0 0 {name=l150 lab=ho1}
C {lab_pin.sym} 1380 2110 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1380 2080 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 2080 0 0 {name=MH13P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 2110 0 0 {name=l153 lab=ho2b}
C {lab_pin.sym} 1680 2080 0 0 {name=l154 lab=ho2}
C {lab_pin.sym} 1720 2050 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1720 2080 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 2080 0 0 {name=MH13N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 2050 0 0 {name=l157 lab=ho2b}
C {lab_pin.sym} 2020 2080 0 0 {name=l158 lab=ho2}
C {lab_pin.sym} 2060 2110 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 2060 2080 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 2080 0 0 {name=MH14P1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 2110 0 0 {name=l161 lab=mh14m}
C {lab_pin.sym} 2360 2080 0 0 {name=l162 lab=ho2b}
C {lab_pin.sym} 2400 2050 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 2400 2080 0 0 {name=l164 lab=vdd}
T {SR latch} 2410 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2340 0 0 {name=MH14P2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l165 lab=vhi}
C {lab_pin.sym} -20 2340 0 0 {name=l166 lab=vhib}
C {lab_pin.sym} 20 2310 0 0 {name=l167 lab=mh14m}
C {lab_pin.sym} 20 2340 0 0 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 2340 0 0 {name=MH14N1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 2310 0 0 {name=l169 lab=vhi}
C {lab_pin.sym} 320 2340 0 0 {name=l170 lab=ho2b}
C {lab_pin.sym} 360 2370 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 360 2340 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 2340 0 0 {name=MH14N2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 2310 0 0 {name=l173 lab=vhi}
C {lab_pin.sym} 660 2340 0 0 {name=l174 lab=vhib}
C {lab_pin.sym} 700 2370 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 700 2340 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 2340 0 0 {name=MH15P1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 2370 0 0 {name=l177 lab=mh15m}
C {lab_pin.sym} 1000 2340 0 0 {name=l178 lab=ho1b}
C {lab_pin.sym} 1040 2310 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 1040 2340 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 2340 0 0 {name=MH15P2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 2370 0 0 {name=l181 lab=vhib}
C {lab_pin.sym} 1340 2340 0 0 {name=l182 lab=vhi}
C {lab_pin.sym} 1380 2310 0 0 {name=l183 lab=mh15m}
C {lab_pin.sym} 1380 2340 0 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2340 0 0 {name=MH15N1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 2310 0 0 {name=l185 lab=vhib}
C {lab_pin.sym} 1680 2340 0 0 {name=l186 lab=ho1b}
C {lab_pin.sym} 1720 2370 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 1720 2340 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 2340 0 0 {name=MH15N2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 2310 0 0 {name=l189 lab=vhib}
C {lab_pin.sym} 2020 2340 0 0 {name=l190 lab=vhi}
C {lab_pin.sym} 2060 2370 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 2060 2340 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=ML1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2630 0 0 {name=l193 lab=ls}
C {lab_pin.sym} -20 2600 0 0 {name=l194 lab=clkb}
C {lab_pin.sym} 20 2570 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 20 2600 0 0 {name=l196 lab=vdd}
T {vlo comparator, pmos StrongARM} -40 2490 0 0 0.3 0.3 {}
T {tail} 30 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 2600 0 0 {name=ML2 l=0.26u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 2630 0 0 {name=l197 lab=ld1}
C {lab_pin.sym} 320 2600 0 0 {name=l198 lab=vctrl}
C {lab_pin.sym} 360 2570 0 0 {name=l199 lab=ls}
C {lab_pin.sym} 360 2600 0 0 {name=l200 lab=vdd}
T {input, vlo tap 7/24 of vdd} 370 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 2600 0 0 {name=ML3 l=0.26u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 2630 0 0 {name=l201 lab=ld2}
C {lab_pin.sym} 660 2600 0 0 {name=l202 lab=tap7}
C {lab_pin.sym} 700 2570 0 0 {name=l203 lab=ls}
C {lab_pin.sym} 700 2600 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 2600 0 0 {name=ML4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 2630 0 0 {name=l205 lab=lo1}
C {lab_pin.sym} 1000 2600 0 0 {name=l206 lab=lo2}
C {lab_pin.sym} 1040 2570 0 0 {name=l207 lab=ld1}
C {lab_pin.sym} 1040 2600 0 0 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 2600 0 0 {name=ML5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 2630 0 0 {name=l209 lab=lo2}
C {lab_pin.sym} 1340 2600 0 0 {name=l210 lab=lo1}
C {lab_pin.sym} 1380 2570 0 0 {name=l211 lab=ld2}
C {lab_pin.sym} 1380 2600 0 0 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2600 0 0 {name=ML6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 2570 0 0 {name=l213 lab=lo1}
C {lab_pin.sym} 1680 2600 0 0 {name=l214 lab=lo2}
C {lab_pin.sym} 1720 2630 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 1720 2600 0 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 2600 0 0 {name=ML7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 2570 0 0 {name=l217 lab=lo2}
C {lab_pin.sym} 2020 2600 0 0 {name=l218 lab=lo1}
C {lab_pin.sym} 2060 2630 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 2060 2600 0 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 2600 0 0 {name=ML8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 2570 0 0 {name=l221 lab=lo1}
C {lab_pin.sym} 2360 2600 0 0 {name=l222 lab=clkb}
C {lab_pin.sym} 2400 2630 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 2400 2600 0 0 {name=l224 lab=vss}
T {reset} 2410 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2860 0 0 {name=ML9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 0 {name=l225 lab=lo2}
C {lab_pin.sym} -20 2860 0 0 {name=l226 lab=clkb}
C {lab_pin.sym} 20 2890 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 20 2860 0 0 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 2860 0 0 {name=ML10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 2830 0 0 {name=l229 lab=ld1}
C {lab_pin.sym} 320 2860 0 0 {name=l230 lab=clkb}
C {lab_pin.sym} 360 2890 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 360 2860 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 2860 0 0 {name=ML11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 2830 0 0 {name=l233 lab=ld2}
C {lab_pin.sym} 660 2860 0 0 {name=l234 lab=clkb}
C {lab_pin.sym} 700 2890 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 700 2860 0 0 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 2860 0 0 {name=ML12P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 2890 0 0 {name=l237 lab=lo1b}
C {lab_pin.sym} 1000 2860 0 0 {name=l238 lab=lo1}
C {lab_pin.sym} 1040 2830 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 1040 2860 0 0 {name=l240 lab=vdd}
T {equal loads, no hysteresis} 1050 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2860 0 0 {name=ML12N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2830 0 0 {name=l241 lab=lo1b}
C {lab_pin.sym} 1340 2860 0 0 {name=l242 lab=lo1}
C {lab_pin.sym} 1380 2890 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 1380 2860 0 0 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 2860 0 0 {name=ML13P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 2890 0 0 {name=l245 lab=lo2b}
C {lab_pin.sym} 1680 2860 0 0 {name=l246 lab=lo2}
C {lab_pin.sym} 1720 2830 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 1720 2860 0 0 {name=l248 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 2860 0 0 {name=ML13N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 2830 0 0 {name=l249 lab=lo2b}
C {lab_pin.sym} 2020 2860 0 0 {name=l250 lab=lo2}
C {lab_pin.sym} 2060 2890 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 2060 2860 0 0 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 2860 0 0 {name=ML14P1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 2890 0 0 {name=l253 lab=vlo}
C {lab_pin.sym} 2360 2860 0 0 {name=l254 lab=lo1b}
C {lab_pin.sym} 2400 2830 0 0 {name=l255 lab=vdd}
C {lab_pin.sym} 2400 2860 0 0 {name=l256 lab=vdd}
T {SR latch} 2410 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3120 0 0 {name=ML14P2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3150 0 0 {name=l257 lab=vlo}
C {lab_pin.sym} -20 3120 0 0 {name=l258 lab=vlob}
C {lab_pin.sym} 20 3090 0 0 {name=l259 lab=vdd}
C {lab_pin.sym} 20 3120 0 0 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 3120 0 0 {name=ML14N1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 3090 0 0 {name=l261 lab=vlo}
C {lab_pin.sym} 320 3120 0 0 {name=l262 lab=lo1b}
C {lab_pin.sym} 360 3150 0 0 {name=l263 lab=ml14m}
C {lab_pin.sym} 360 3120 0 0 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 3120 0 0 {name=ML14N2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 3090 0 0 {name=l265 lab=ml14m}
C {lab_pin.sym} 660 3120 0 0 {name=l266 lab=vlob}
C {lab_pin.sym} 700 3150 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 700 3120 0 0 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 3120 0 0 {name=ML15P1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 3150 0 0 {name=l269 lab=vlob}
C {lab_pin.sym} 1000 3120 0 0 {name=l270 lab=lo2b}
C {lab_pin.sym} 1040 3090 0 0 {name=l271 lab=vdd}
C {lab_pin.sym} 1040 3120 0 0 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 3120 0 0 {name=ML15P2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 3150 0 0 {name=l273 lab=vlob}
C {lab_pin.sym} 1340 3120 0 0 {name=l274 lab=vlo}
C {lab_pin.sym} 1380 3090 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 1380 3120 0 0 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 3120 0 0 {name=ML15N1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 3090 0 0 {name=l277 lab=vlob}
C {lab_pin.sym} 1680 3120 0 0 {name=l278 lab=lo2b}
C {lab_pin.sym} 1720 3150 0 0 {name=l279 lab=ml15m}
C {lab_pin.sym} 1720 3120 0 0 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 3120 0 0 {name=ML15N2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 3090 0 0 {name=l281 lab=ml15m}
C {lab_pin.sym} 2020 3120 0 0 {name=l282 lab=vlo}
C {lab_pin.sym} 2060 3150 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 2060 3120 0 0 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3380 0 0 {name=MP1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3410 0 0 {name=l285 lab=pt}
C {lab_pin.sym} -20 3380 0 0 {name=l286 lab=presetb}
C {lab_pin.sym} 20 3350 0 0 {name=l287 lab=vdd}
C {lab_pin.sym} 20 3380 0 0 {name=l288 lab=vdd}
T {preset to vmid} -40 3270 0 0 0.3 0.3 {}
T {divider switches} 30 3420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 3640 0 0 {name=R25 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=6}
C {lab_pin.sym} 340 3610 0 0 {name=l400 lab=pt}
C {lab_pin.sym} 340 3670 0 0 {name=l401 lab=pu1}
C {sg13g2_pr/rppd.sym} 680 3640 0 0 {name=R26 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=6}
C {lab_pin.sym} 680 3610 0 0 {name=l402 lab=pu1}
C {lab_pin.sym} 680 3670 0 0 {name=l403 lab=pu2}
C {sg13g2_pr/rppd.sym} 1020 3640 0 0 {name=R27 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=6}
C {lab_pin.sym} 1020 3610 0 0 {name=l404 lab=pu2}
C {lab_pin.sym} 1020 3670 0 0 {name=l405 lab=pu3}
C {sg13g2_pr/rppd.sym} 1360 3640 0 0 {name=R28 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=6}
C {lab_pin.sym} 1360 3610 0 0 {name=l406 lab=pu3}
C {lab_pin.sym} 1360 3670 0 0 {name=l407 lab=pu4}
C {sg13g2_pr/rppd.sym} 1700 3640 0 0 {name=R29 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=6}
C {lab_pin.sym} 1700 3610 0 0 {name=l408 lab=pu4}
C {lab_pin.sym} 1700 3670 0 0 {name=l409 lab=pu5}
C {sg13g2_pr/rppd.sym} 2040 3640 0 0 {name=R30 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=6}
C {lab_pin.sym} 2040 3610 0 0 {name=l410 lab=pu5}
C {lab_pin.sym} 2040 3670 0 0 {name=l411 lab=pu6}
C {sg13g2_pr/rppd.sym} 2380 3640 0 0 {name=R31 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=6}
C {lab_pin.sym} 2380 3610 0 0 {name=l412 lab=pu6}
C {lab_pin.sym} 2380 3670 0 0 {name=l413 lab=pu7}
C {sg13g2_pr/rppd.sym} 2720 3640 0 0 {name=R32 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=6}
C {lab_pin.sym} 2720 3610 0 0 {name=l414 lab=pu7}
C {lab_pin.sym} 2720 3670 0 0 {name=l415 lab=pu8}
C {sg13g2_pr/rppd.sym} 340 3900 0 0 {name=R33 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=6}
C {lab_pin.sym} 340 3870 0 0 {name=l416 lab=pu8}
C {lab_pin.sym} 340 3930 0 0 {name=l417 lab=pu9}
C {sg13g2_pr/rppd.sym} 680 3900 0 0 {name=R34 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=6}
C {lab_pin.sym} 680 3870 0 0 {name=l418 lab=pu9}
C {lab_pin.sym} 680 3930 0 0 {name=l419 lab=pu10}
C {sg13g2_pr/rppd.sym} 1020 3900 0 0 {name=R35 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=6}
C {lab_pin.sym} 1020 3870 0 0 {name=l420 lab=pu10}
C {lab_pin.sym} 1020 3930 0 0 {name=l421 lab=pu11}
C {sg13g2_pr/rppd.sym} 1360 3900 0 0 {name=R36 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=6}
C {lab_pin.sym} 1360 3870 0 0 {name=l422 lab=pu11}
C {lab_pin.sym} 1360 3930 0 0 {name=l423 lab=pu12}
C {sg13g2_pr/rppd.sym} 1700 3900 0 0 {name=R37 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=6}
C {lab_pin.sym} 1700 3870 0 0 {name=l424 lab=pu12}
C {lab_pin.sym} 1700 3930 0 0 {name=l425 lab=pm}
C {sg13g2_pr/rppd.sym} 2040 3900 0 0 {name=R38 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=6}
C {lab_pin.sym} 2040 3870 0 0 {name=l426 lab=pm}
C {lab_pin.sym} 2040 3930 0 0 {name=l427 lab=pd1}
C {sg13g2_pr/rppd.sym} 2380 3900 0 0 {name=R39 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=6}
C {lab_pin.sym} 2380 3870 0 0 {name=l428 lab=pd1}
C {lab_pin.sym} 2380 3930 0 0 {name=l429 lab=pd2}
C {sg13g2_pr/rppd.sym} 2720 3900 0 0 {name=R40 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=6}
C {lab_pin.sym} 2720 3870 0 0 {name=l430 lab=pd2}
C {lab_pin.sym} 2720 3930 0 0 {name=l431 lab=pd3}
C {sg13g2_pr/rppd.sym} 340 4160 0 0 {name=R41 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=6}
C {lab_pin.sym} 340 4130 0 0 {name=l432 lab=pd3}
C {lab_pin.sym} 340 4190 0 0 {name=l433 lab=pd4}
C {sg13g2_pr/rppd.sym} 680 4160 0 0 {name=R42 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=6}
C {lab_pin.sym} 680 4130 0 0 {name=l434 lab=pd4}
C {lab_pin.sym} 680 4190 0 0 {name=l435 lab=pd5}
C {sg13g2_pr/rppd.sym} 1020 4160 0 0 {name=R43 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=6}
C {lab_pin.sym} 1020 4130 0 0 {name=l436 lab=pd5}
C {lab_pin.sym} 1020 4190 0 0 {name=l437 lab=pd6}
C {sg13g2_pr/rppd.sym} 1360 4160 0 0 {name=R44 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=6}
C {lab_pin.sym} 1360 4130 0 0 {name=l438 lab=pd6}
C {lab_pin.sym} 1360 4190 0 0 {name=l439 lab=pd7}
C {sg13g2_pr/rppd.sym} 1700 4160 0 0 {name=R45 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=6}
C {lab_pin.sym} 1700 4130 0 0 {name=l440 lab=pd7}
C {lab_pin.sym} 1700 4190 0 0 {name=l441 lab=pd8}
C {sg13g2_pr/rppd.sym} 2040 4160 0 0 {name=R46 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=6}
C {lab_pin.sym} 2040 4130 0 0 {name=l442 lab=pd8}
C {lab_pin.sym} 2040 4190 0 0 {name=l443 lab=pd9}
C {sg13g2_pr/rppd.sym} 2380 4160 0 0 {name=R47 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=6}
C {lab_pin.sym} 2380 4130 0 0 {name=l444 lab=pd9}
C {lab_pin.sym} 2380 4190 0 0 {name=l445 lab=pd10}
C {sg13g2_pr/rppd.sym} 2720 4160 0 0 {name=R48 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=6}
C {lab_pin.sym} 2720 4130 0 0 {name=l446 lab=pd10}
C {lab_pin.sym} 2720 4190 0 0 {name=l447 lab=pb}
T {divider on in preset only: 13 units above pm and 11 below, 833 ohm each, so pm sits at 11/24 of vdd} 370 3560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 3380 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 3350 0 0 {name=l297 lab=pb}
C {lab_pin.sym} 1680 3380 0 0 {name=l298 lab=preset}
C {lab_pin.sym} 1720 3410 0 0 {name=l299 lab=vss}
C {lab_pin.sym} 1720 3380 0 0 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 3380 0 0 {name=MP3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 3350 0 0 {name=l301 lab=vctrl}
C {lab_pin.sym} 2020 3380 0 0 {name=l302 lab=preset}
C {lab_pin.sym} 2060 3410 0 0 {name=l303 lab=pm}
C {lab_pin.sym} 2060 3380 0 0 {name=l304 lab=vss}
T {switch, 32 pF in 6 tau of 1 us} 2070 3420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 3380 0 0 {name=MP4 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 3410 0 0 {name=l305 lab=vctrl}
C {lab_pin.sym} 2360 3380 0 0 {name=l306 lab=presetb}
C {lab_pin.sym} 2400 3350 0 0 {name=l307 lab=pm}
C {lab_pin.sym} 2400 3380 0 0 {name=l308 lab=vdd}
