v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -27 -6 0 0 0.3 0.3 {}
T {@name} 135 -132 0 0 0.2 0.2 {}
P 4 5 130 -120 -130 -120 -130 120 130 120 130 -120 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=up dir=in}
L 4 -150 -110 -130 -110 {}
T {up} -125 -114 0 0 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=upb dir=in}
L 4 -150 -90 -130 -90 {}
T {upb} -125 -94 0 0 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=dn dir=in}
L 4 -150 -70 -130 -70 {}
T {dn} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=dnb dir=in}
L 4 -150 -50 -130 -50 {}
T {dnb} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=en dir=in}
L 4 -150 -30 -130 -30 {}
T {en} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=i0 dir=in}
L 4 -150 -10 -130 -10 {}
T {i0} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=i1 dir=in}
L 4 -150 10 -130 10 {}
T {i1} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=i2 dir=in}
L 4 -150 30 -130 30 {}
T {i2} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=i3 dir=in}
L 4 -150 50 -130 50 {}
T {i3} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=i4 dir=in}
L 4 -150 70 -130 70 {}
T {i4} -125 66 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=i5 dir=in}
L 4 -150 90 -130 90 {}
T {i5} -125 86 0 0 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=vbcp dir=in}
L 4 -150 110 -130 110 {}
T {vbcp} -125 106 0 0 0.2 0.2 {}
B 5 147.5 -112.5 152.5 -107.5 {name=out dir=inout}
L 7 130 -110 150 -110 {}
T {out} 125 -114 0 1 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=vdd dir=inout}
L 7 130 -90 150 -90 {}
T {vdd} 125 -94 0 1 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=vss dir=inout}
L 7 130 -70 150 -70 {}
T {vss} 125 -74 0 1 0.2 0.2 {}
