Ambraq ring in the jitter preset: charge kicks for the impulse sensitivity, vctrl levels for Kvco

* preset and timing (scripts/jitter_bench.py appends its own values and the kick source)
.param band=6 vc0=0.6 dv=0.02 period=2n level_end=12n kick_start=28n kick_end=80n
.param b0={floor(band/1)-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)}
+ b2={floor(band/4)-2*floor(band/8)} b3={floor(band/8)-2*floor(band/16)}
.param vc1={vc0-dv} vc2={vc0-dv} vc3={vc0} vc4={vc0} vc5={vc0+dv} vc6={vc0+dv}
.param tramp={2*period} t1={period} t2={level_end} t3={kick_start} t4={kick_end} t5={kick_end+20*period}

.include ring_fixture.sp
