v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -63 -6 0 0 0.3 0.3 {}
T {@name} 135 -112 0 0 0.2 0.2 {}
P 4 5 130 -100 -130 -100 -130 100 130 100 130 -100 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=inp dir=in}
L 4 -150 -90 -130 -90 {}
T {inp} -125 -94 0 0 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=inn dir=in}
L 4 -150 -70 -130 -70 {}
T {inn} -125 -74 0 0 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=outp dir=out}
L 4 130 -90 150 -90 {}
T {outp} 125 -94 0 1 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=outn dir=out}
L 4 130 -70 150 -70 {}
T {outn} 125 -74 0 1 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=vctrl dir=in}
L 4 -150 -50 -130 -50 {}
T {vctrl} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=band0 dir=in}
L 4 -150 -30 -130 -30 {}
T {band0} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=band1 dir=in}
L 4 -150 -10 -130 -10 {}
T {band1} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=band2 dir=in}
L 4 -150 10 -130 10 {}
T {band2} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=band3 dir=in}
L 4 -150 30 -130 30 {}
T {band3} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=track dir=in}
L 4 -150 50 -130 50 {}
T {track} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=fast dir=in}
L 4 -150 70 -130 70 {}
T {fast} -125 66 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=vbn dir=in}
L 4 -150 90 -130 90 {}
T {vbn} -125 86 0 0 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=vdd dir=inout}
L 7 130 -50 150 -50 {}
T {vdd} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=vss dir=inout}
L 7 130 -30 150 -30 {}
T {vss} 125 -34 0 1 0.2 0.2 {}
