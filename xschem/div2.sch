v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sizes from 400 uA/um n, 210 uA/um p and 2 fF/um of gate at tt. Every node settles in under 40 ps against 555 ps at 900 MHz.} 0 -460 0 0 0.2 0.2 {}
T {input latch} 0 -380 0 0 0.3 0.3 {}
T {series pair, 160 uA, a (4 fF) up in 15 ps} 40 -310 0 0 0.2 0.2 {}
T {clock next to a against charge sharing} 40 -210 0 0 0.2 0.2 {}
T {200 uA, a down in 12 ps, light load on x} 40 -110 0 0 0.2 0.2 {}
T {precharge stage} 400 -380 0 0 0.3 0.3 {}
T {210 uA, b (6 fF) up in 17 ps} 440 -310 0 0 0.2 0.2 {}
T {series pair, 200 uA, b down in 18 ps} 440 -210 0 0 0.2 0.2 {}
T {clocked foot} 440 -110 0 0 0.2 0.2 {}
T {output latch} 800 -380 0 0 0.3 0.3 {}
T {315 uA, x (11 fF) up in 21 ps} 840 -310 0 0 0.2 0.2 {}
T {series pair, 200 uA, x down in 33 ps} 840 -210 0 0 0.2 0.2 {}
T {clocked foot} 840 -110 0 0 0.2 0.2 {}
T {output buffer} 1200 -380 0 0 0.3 0.3 {}
T {3 fF on x} 1240 -310 0 0 0.2 0.2 {}
T {3 fF on x} 1240 -210 0 0 0.2 0.2 {}
T {three clock pins and wire, 20 fF in 20 ps} 1540 -310 0 0 0.2 0.2 {}
T {three clock pins and wire, 20 fF in 20 ps} 1540 -210 0 0 0.2 0.2 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=clk}
C {opin.sym} -400 -160 0 0 {name=p2 lab=q}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=x}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=n1}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l5 lab=n1}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 -170 0 0 {name=l7 lab=a}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l9 lab=a}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=x}
C {lab_pin.sym} 20 -70 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 -100 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 420 -270 0 0 {name=l15 lab=b}
C {lab_pin.sym} 420 -300 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l17 lab=b}
C {lab_pin.sym} 380 -200 0 0 {name=l18 lab=a}
C {lab_pin.sym} 420 -170 0 0 {name=l19 lab=n2}
C {lab_pin.sym} 420 -200 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l21 lab=n2}
C {lab_pin.sym} 380 -100 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 420 -70 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 -100 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 780 -300 0 0 {name=l26 lab=b}
C {lab_pin.sym} 820 -270 0 0 {name=l27 lab=x}
C {lab_pin.sym} 820 -300 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l29 lab=x}
C {lab_pin.sym} 780 -200 0 0 {name=l30 lab=b}
C {lab_pin.sym} 820 -170 0 0 {name=l31 lab=n3}
C {lab_pin.sym} 820 -200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l33 lab=n3}
C {lab_pin.sym} 780 -100 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 820 -70 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 820 -100 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1180 -300 0 0 {name=l38 lab=x}
C {lab_pin.sym} 1220 -270 0 0 {name=l39 lab=xb}
C {lab_pin.sym} 1220 -300 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l41 lab=xb}
C {lab_pin.sym} 1180 -200 0 0 {name=l42 lab=x}
C {lab_pin.sym} 1220 -170 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1220 -200 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=M12 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1480 -300 0 0 {name=l46 lab=xb}
C {lab_pin.sym} 1520 -270 0 0 {name=l47 lab=q}
C {lab_pin.sym} 1520 -300 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -200 0 0 {name=M13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 0 {name=l49 lab=q}
C {lab_pin.sym} 1480 -200 0 0 {name=l50 lab=xb}
C {lab_pin.sym} 1520 -170 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1520 -200 0 0 {name=l52 lab=vss}
