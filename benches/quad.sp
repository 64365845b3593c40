* Ambraq quadrature of the four phases without trim


* Band and vctrl where the loop locks at the corner's divide ratio (benches/loop_presets.toml)
.param band={ratio == 12 ? 0 : ratio == 8 ? 15 : 6}
.param vc0={ratio == 12 ? 0.485 : ratio == 8 ? 0.542 : 0.559}
.param b0={band - 2*floor(band/2)} b1={floor(band/2) - 2*floor(band/4)}
.param b2={floor(band/4) - 2*floor(band/8)} b3={floor(band/8)}
.param period={1/(50e6*ratio)}

* bias on, trim code 0 on every phase
.param bias_on=1
.param value0=32 value1=32 value2=32 value3=32

.include $ROOT/benches/quad_fixture.sp

* Periods left to settle after the kick, then periods written for the script, at period/100. The
* pairs settle within three periods, and at ss every figure reads within 0.06 deg of periods 90
* to 100 (make settle-check).
.param settle=6 read=10
.save v(ph0) v(ph90) v(ph180) v(ph270) v(s1p) v(s1n) v(s3p) v(s3n)
.tran {period/100} {(settle + read)*period} {settle*period} {period/100}

.control
set num_threads=1
run
set wr_vecnames
wrdata quad.dat v(ph0) v(ph90) v(ph180) v(ph270) v(s1p) v(s1n) v(s3p) v(s3n)
.endc
.end
