v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zero resistor, 20 kOhm} 0 -460 0 0 0.3 0.3 {}
T {Bodies go to vss, because a local sub! net has no DC path and stalls the operating point.} 0 -420 0 0 0.2 0.2 {}
T {5.06 kOhm segment} 40 -324 0 0 0.2 0.2 {}
T {C1, 4 x 8 pF} 300 -460 0 0 0.3 0.3 {}
T {C2 drawn} 300 -100 0 0 0.3 0.3 {}
T {13 fF only: the varactors, comparators and cp already put about 0.95 pF on vctrl, C1/34.} 340 36 0 0 0.2 0.2 {}
T {Without any cmim on vctrl the loop bench's operating point with .ic on vctrl fails at ss.} 340 56 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C5 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l17 lab=vctrl}
C {lab_pin.sym} 300 30 0 0 {name=l18 lab=vss}
T {73 um square, 8 pF} 340 -264 0 0 0.2 0.2 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -360 0 0 {name=R1 w=1u l=19.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -390 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 -330 0 0 {name=l2 lab=r1}
C {sg13g2_pr/rppd.sym} 0 -240 0 0 {name=R2 w=1u l=19.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -270 0 0 {name=l3 lab=r1}
C {lab_pin.sym} 0 -210 0 0 {name=l4 lab=r2}
C {sg13g2_pr/rppd.sym} 0 -120 0 0 {name=R3 w=1u l=19.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -150 0 0 {name=l5 lab=r2}
C {lab_pin.sym} 0 -90 0 0 {name=l6 lab=r3}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R4 w=1u l=19.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l7 lab=r3}
C {lab_pin.sym} 0 30 0 0 {name=l8 lab=zero}
C {sg13g2_pr/cap_cmim.sym} 300 -300 0 0 {name=C1 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -330 0 0 {name=l9 lab=zero}
C {lab_pin.sym} 300 -270 0 0 {name=l10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 460 -300 0 0 {name=C2 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {lab_pin.sym} 460 -330 0 0 {name=l11 lab=zero}
C {lab_pin.sym} 460 -270 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 620 -300 0 0 {name=C3 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l13 lab=zero}
C {lab_pin.sym} 620 -270 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 -300 0 0 {name=C4 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {lab_pin.sym} 780 -330 0 0 {name=l15 lab=zero}
C {lab_pin.sym} 780 -270 0 0 {name=l16 lab=vss}
