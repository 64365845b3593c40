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

* Twenty-five periods at period/100, of which the script reads the seven after the eighteenth. The
* uneven start of the ring leaves an offset on its nodes that decays over three to four periods at
* ss and moves the pairs by 0.5 deg after twelve periods. Read over periods 18 to 25 rather than
* 18 to 30, the worst pair of the outputs reads 0.05 to 0.08 deg more and that of the ring's
* crossings 0.06 deg less to 0.06 deg more (ss, without mismatch and samples 1 to 3, both read
* from one record of thirty periods each).
.save v(ph0) v(ph90) v(ph180) v(ph270) v(s1p) v(s1n) v(s3p) v(s3n)
.tran {period/100} {25*period} 0 {period/100}

.control
set num_threads=1
run
set wr_vecnames
wrdata quad.dat v(ph0) v(ph90) v(ph180) v(ph270) v(s1p) v(s1n) v(s3p) v(s3n)
.endc
.end
