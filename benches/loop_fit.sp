Ambraq ring in the preset band, two vctrl levels about vc0, for the oscillator of the settling run

* preset (loop_bench.py appends the corner's own) and the level times, from the period at the preset
.param band=6 vc0=0.6 dv=0.02 period=2n
.param b0={floor(band/1)-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)}
+ b2={floor(band/4)-2*floor(band/8)} b3={floor(band/8)-2*floor(band/16)}
.param vc1={vc0-dv} vc2={vc0-dv} vc3={vc0-dv} vc4={vc0+dv} vc5={vc0+dv} vc6={vc0+dv}
.param tramp={2*period} t1={period} t2={4*period} t3={12*period} t4={15*period} t5={18*period}

.include ring_fixture.sp

.control
set num_threads=1
save v(s1p) v(s1n) v(vcsrc) i(vctl)
tran 10p 48n
wrdata fit.dat v(s1p) v(s1n) v(vcsrc) i(vctl)
.endc
.end
