* Cells for the device-group tests: one device of each kind, in the form signoff writes them
* ring, extracted
.subckt ring inp inn s1p s1n s2p s2n s3p s3n s4p s4n vctrl band0 band1 band2 band3 track fast vbn vdd vss
X0 x1_tail inn s1p vss sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X1 vss vbn x1_tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X2 vdd s1p vss rppd l=5.5u w=1u b=0
X3 vctrl s1p vctrl vctrl sg13_lv_pmos ad=1.045p pd=5.88u as=0 ps=0 w=5.5u l=1u pre_layout=0
X4 vctrl x1_vgp vctrl vss sg13_lv_nmos ad=0.544p pd=3.88u as=0 ps=0 w=1.6u l=1u pre_layout=0
X5 x1_vgp vdd vss rhigh l=60u w=0.5u b=0
X6 s1p x1_vgp cap_cmim l=9u w=9u
X7 s1n x1_b2n cap_cmim l=3u w=3u
X8 x1_b2n band2 vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X9 vdd band0 x1_b0n vdd sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=2u pre_layout=0
X10 s1p x1_tp cap_cmim l=3u w=3u
X11 x1_tg x1_trackb x1_rampp vdd sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X12 vdd fast x1_fastb vdd sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
C0 s1p vss 1.5f
.ends ring
* bias
.subckt bias en vbn vbcp vdd vss
XM1 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XR1 rs rs2 vss rppd w=0.5u l=19.2u m=1 b=0
.ends bias
* cml2cmos
.subckt cml2cmos inp inn out t0 t1 t2 t3 t4 t5 vbn vdd vss
XM1 na inp tail vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XM3 na na vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XM7 nc nc vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XM9 mid ota vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XM24 d4 vbn vss vss sg13_lv_nmos w=0.3u l=4u ng=1 m=16
.ends cml2cmos
