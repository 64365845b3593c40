v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase detector, D tied to vdd} 0 -460 0 0 0.3 0.3 {}
T {reset} 0 200 0 0 0.3 0.3 {}
T {AND plus inverter sets the overlap against the dead zone} 340 336 0 0 0.2 0.2 {}
T {switch drivers} 600 -460 0 0 0.3 0.3 {}
T {inv_2, each output drives about 32 um of cp driver gate, one stage from the flop} 640 -284 0 0 0.2 0.2 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=ref}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=div}
C {opin.sym} -600 -320 0 0 {name=p3 lab=up}
C {opin.sym} -600 -280 0 0 {name=p4 lab=dn}
C {opin.sym} -600 -240 0 0 {name=p5 lab=upb}
C {opin.sym} -600 -200 0 0 {name=p6 lab=dnb}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=vss}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 -300 0 0 {name=XFU VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 -320 0 0 {name=l1 lab=ref}
C {lab_pin.sym} -90 -300 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -90 -280 0 0 {name=l3 lab=rstb}
C {lab_pin.sym} 90 -320 0 0 {name=l4 lab=qu}
C {lab_pin.sym} 90 -300 0 0 {name=l5 lab=qub}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=XFD VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 -20 0 0 {name=l6 lab=div}
C {lab_pin.sym} -90 0 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -90 20 0 0 {name=l8 lab=rstb}
C {lab_pin.sym} 90 -20 0 0 {name=l9 lab=qd}
C {lab_pin.sym} 90 0 0 0 {name=l10 lab=qdb}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 300 0 0 {name=XRA VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 280 0 0 {name=l11 lab=qu}
C {lab_pin.sym} -60 320 0 0 {name=l12 lab=qd}
C {lab_pin.sym} 60 300 0 0 {name=l13 lab=both}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 300 0 0 {name=XRI VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 300 0 0 {name=l14 lab=both}
C {lab_pin.sym} 340 300 0 0 {name=l15 lab=rstb}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 600 -320 0 0 {name=XU1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 -320 0 0 {name=l16 lab=qub}
C {lab_pin.sym} 640 -320 0 0 {name=l17 lab=up}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 600 -220 0 0 {name=XU2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 -220 0 0 {name=l18 lab=qu}
C {lab_pin.sym} 640 -220 0 0 {name=l19 lab=upb}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 600 -20 0 0 {name=XD1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 -20 0 0 {name=l20 lab=qdb}
C {lab_pin.sym} 640 -20 0 0 {name=l21 lab=dn}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 600 80 0 0 {name=XD2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 80 0 0 {name=l22 lab=qd}
C {lab_pin.sym} 640 80 0 0 {name=l23 lab=dnb}
