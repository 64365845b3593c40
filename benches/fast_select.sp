* Ambraq ring across one band step: tracking unit switched back, kept on, or off
* scripts/fast_select_measure.py puts this after benches/model_ring.sp and sets band and vc0.

* With the fixture's gear and the default trtol, the steps fall to half the 40 ps cap and a third
* are rejected, which doubles the run. Without rshunt the ss run stops at the plain step back to b
* with a timestep too small in the bias ladder, with trap as well.
.option trtol=15 rshunt=1e10

* bit values of band and band+1
.param b0={band - 2*floor(band/2)} b1={floor(band/2) - 2*floor(band/4)}
.param b2={floor(band/4) - 2*floor(band/8)} b3={floor(band/8)}
.param n0={band+1 - 2*floor((band+1)/2)} n1={floor((band+1)/2) - 2*floor((band+1)/4)}
.param n2={floor((band+1)/4) - 2*floor((band+1)/8)} n3={floor((band+1)/8)}

* step times: kept step, back to b, switch-back, back to b with the unit off, plain step
* The op point holds the unit fully on, as the starved driver leaves it, so the run starts there.
* The switch-back gets the longest settling: the fast edges kick vbn, which settles with up to 45 ns
* at ss. The steps back to b wait for the off plates of bit 0.
.param tkept=30n tback=60n tswitch=100n toff=370n tplain=410n tend=440n
.param edge=100p cycle=20n

vctl vcsrc 0 {vc0}

* band b, b+1 from tkept, b from tback, b+1 from tswitch, b from toff, b+1 from tplain
vband0 band0s 0 pwl(0 {b0*vdd} {tkept} {b0*vdd} {tkept+edge} {n0*vdd} {tback} {n0*vdd} {tback+edge} {b0*vdd}
+ {tswitch} {b0*vdd} {tswitch+edge} {n0*vdd} {toff} {n0*vdd} {toff+edge} {b0*vdd} {tplain} {b0*vdd} {tplain+edge} {n0*vdd})
vband1 band1s 0 pwl(0 {b1*vdd} {tkept} {b1*vdd} {tkept+edge} {n1*vdd} {tback} {n1*vdd} {tback+edge} {b1*vdd}
+ {tswitch} {b1*vdd} {tswitch+edge} {n1*vdd} {toff} {n1*vdd} {toff+edge} {b1*vdd} {tplain} {b1*vdd} {tplain+edge} {n1*vdd})
vband2 band2s 0 pwl(0 {b2*vdd} {tkept} {b2*vdd} {tkept+edge} {n2*vdd} {tback} {n2*vdd} {tback+edge} {b2*vdd}
+ {tswitch} {b2*vdd} {tswitch+edge} {n2*vdd} {toff} {n2*vdd} {toff+edge} {b2*vdd} {tplain} {b2*vdd} {tplain+edge} {n2*vdd})
vband3 band3s 0 pwl(0 {b3*vdd} {tkept} {b3*vdd} {tkept+edge} {n3*vdd} {tback} {n3*vdd} {tback+edge} {b3*vdd}
+ {tswitch} {b3*vdd} {tswitch+edge} {n3*vdd} {toff} {n3*vdd} {toff+edge} {b3*vdd} {tplain} {b3*vdd} {tplain+edge} {n3*vdd})

* track falls and fast is high for one reference cycle with the switch-back
vtrack tracks 0 pwl(0 {vdd} {tswitch} {vdd} {tswitch+edge} 0)
vfast fasts 0 pwl(0 0 {tswitch} 0 {tswitch+edge} {vdd} {tswitch+cycle} {vdd} {tswitch+cycle+edge} 0)

* logic outputs through 1 kohm
rband0 band0s band0 1k
rband1 band1s band1 1k
rband2 band2s band2 1k
rband3 band3s band3 1k
rtrack tracks track 1k
rfast fasts fast 1k

* 50 steps a period at 500 MHz
.tran 40p {tend} 0 40p

.control
set num_threads=1
save v(s1p) v(s1n) v(band0) v(band1) v(band2) v(band3) v(track) v(fast) v(vbn)
run
set wr_vecnames
wrdata fast_select.dat v(s1p) v(s1n) v(band0) v(band1) v(band2) v(band3) v(track) v(fast) v(vbn)
.endc
