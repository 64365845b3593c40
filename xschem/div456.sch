v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {state register} 0 -150 0 0 0.3 0.3 {}
T {Size 1 cells throughout. At 450 MHz and ss the loop from q0 to d0 is two gates, about 0.6 ns of 2.2 ns.} 0 -120 0 0 0.2 0.2 {}
T {out is taken from Q_N of the last stage, whose inverter drives nothing else.} 450 0 0 0 0.2 0.2 {}
T {feedback} 0 150 0 0 0.3 0.3 {}
T {d0 = !(q1 & g | q2 & h). r1 r0 00 gives /4, 01 /5, 10 /6. Every state of the three bits falls into the count, so no reset is needed.} 0 480 0 0 0.2 0.2 {}
C {ipin.sym} -500 -200 0 0 {name=p1 lab=clk}
C {ipin.sym} -500 -160 0 0 {name=p2 lab=r0}
C {ipin.sym} -500 -120 0 0 {name=p3 lab=r1}
C {opin.sym} -500 -80 0 0 {name=p4 lab=out}
C {iopin.sym} -500 -40 0 0 {name=p5 lab=vdd}
C {iopin.sym} -500 0 0 0 {name=p6 lab=vss}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 -60 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -90 -80 0 0 {name=l1 lab=clk}
C {lab_pin.sym} -90 -60 0 0 {name=l2 lab=d0}
C {lab_pin.sym} -90 -40 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 90 -80 0 0 {name=l4 lab=q0}
C {lab_pin.sym} 90 -60 0 0 {name=l5 lab=q0b}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 -60 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 210 -80 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 210 -60 0 0 {name=l7 lab=q0}
C {lab_pin.sym} 210 -40 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 390 -80 0 0 {name=l9 lab=q1}
C {lab_pin.sym} 390 -60 0 0 {name=l10 lab=q1b}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 -60 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 510 -80 0 0 {name=l11 lab=clk}
C {lab_pin.sym} 510 -60 0 0 {name=l12 lab=q1}
C {lab_pin.sym} 510 -40 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 690 -80 0 0 {name=l14 lab=q2}
C {lab_pin.sym} 690 -60 0 0 {name=l15 lab=out}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 250 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 230 0 0 {name=l16 lab=r1}
C {lab_pin.sym} -60 270 0 0 {name=l17 lab=q0}
C {lab_pin.sym} 60 250 0 0 {name=l18 lab=g}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 0 400 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 380 0 0 {name=l19 lab=r0}
C {lab_pin.sym} -60 420 0 0 {name=l20 lab=r1}
C {lab_pin.sym} 60 400 0 0 {name=l21 lab=h}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 300 300 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 220 240 0 0 {name=l22 lab=q1}
C {lab_pin.sym} 220 280 0 0 {name=l23 lab=g}
C {lab_pin.sym} 220 320 0 0 {name=l24 lab=q2}
C {lab_pin.sym} 220 360 0 0 {name=l25 lab=h}
C {lab_pin.sym} 380 300 0 0 {name=l26 lab=d0}
