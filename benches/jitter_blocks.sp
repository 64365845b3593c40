Ambraq cp and filter for the jitter estimate: cp with both switches on, with and without the bias cell's vbcp noise, filter at vctrl
* scripts/jitter_bench.py appends the code bits, vc0 and the analyses.

.param vc0=0.6 code=32
.param k0={floor(code/1)-2*floor(code/2)} k1={floor(code/2)-2*floor(code/4)} k2={floor(code/4)-2*floor(code/8)}
+ k3={floor(code/8)-2*floor(code/16)} k4={floor(code/16)-2*floor(code/32)} k5={floor(code/32)-2*floor(code/64)}

vsup vdd 0 {vdd}
xbias vdd vbn vbcp vdd 0 bias

* code bits; switch gates held static, so no source resistor adds its own noise
vi0 i0 0 {k0*vdd}
vi1 i1 0 {k1*vdd}
vi2 i2 0 {k2*vdd}
vi3 i3 0 {k3*vdd}
vi4 i4 0 {k4*vdd}
vi5 i5 0 {k5*vdd}

* cp with up and down on, output held at vc0 and read as a current (1 V per A)
vhold hold 0 {vc0}
xcp vdd 0 vdd 0 vdd i0 i1 i2 i3 i4 i5 vbcp cpout vdd 0 cp
vsense cpout hold dc 0 ac 1
hsense icp 0 vsense 1

* same cp with its vbcp held quiet at the bias cell's level (set after the operating point)
vquiet vbq 0 0.5
xcpq vdd 0 vdd 0 vdd i0 i1 i2 i3 i4 i5 vbq cpq vdd 0 cp
vsenseq cpq hold dc 0 ac 1
hsenseq icpq 0 vsenseq 1

* filter alone; the inductor only fixes its DC level and is open above 1 Hz
ilpf 0 filt dc 0 ac 1
lfix filt hold 1e9
xlpf filt 0 lpf
