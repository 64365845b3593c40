Design failures
===============

Each failure met while designing, with its cause and the fix. Runs are named by bench and corner.

Bias
----

vbn not off with en low (bias, tt)
   With en low vbn sat at 62 to 112 mV and the cell drew 83 to 141 uA, because the ladder floated to
   vdd and the amplifier's input pair fought the pull-down. The ladder switch moved to the top, so the
   taps fall to 0, and the amplifier's inner nodes are clamped when off. The cell now draws 0.1 uA.

Replica drop 40 mV short (bias, tt)
   The NMOS-input swing amplifier at a 0.7 V input level left vbn only 0.11 V above its tail node, and
   the drop read 0.460 V. Source followers now shift both inputs to 0.33 V, and a PMOS-input stage
   drives vbn. The drop is 0.498 V.

Icp 3% high (bias, tt)
   The PMOS mirror of the vdd/R reference had unequal drain voltages. A PMOS cascode biased from the
   ladder's 3/12 tap brought the unit to 1.257 uA.

Floating rppd bodies (loop, ss)
   The first bias and window cells left the rppd body on a local ``sub!`` net, which has no DC path
   inside a subcircuit. The closed loop's operating point did not solve (singular matrix at
   ``xtop.xwindow.sub!``). Every rppd body is now on vss.

Window
------

Comparator hysteresis of 25 mV (window, tt)
   The SR latch loaded the two comparator outputs with state-dependent capacitance, so vhi tripped at
   0.875 V. Equal inverters now sit between the comparator and the latch.

Kickback of 5.2 mV on vctrl (window, tt)
   Each comparator's vctrl input now has 25 kOhm and 1 pF, matched to the tap's own 25 kOhm and 1 pF,
   so the kick is common mode. It is 0.58 mV on a 1 pF node.

Preset 9 mV short of vmid (window, tt)
   The divider's top and bottom switches had unequal drops and the transmission gate was weak. Both
   were resized, and vctrl reaches 0.597 V after 1 us.

Charge pump and PFD
-------------------

Up/down mismatch up to 6% at 125 C (cp, tt at 125 C)
   The NMOS reference cascode was in triode, because with lv devices its gate sat at 0.26 V. The mirror
   is now a thick-oxide sg13_hv_nmos, which raises that gate to 0.64 V.

Icp 5.5% high (cp, tt)
   The DAC units ran at a Vds of 0.8 V against 0.36 V in the bias cell's reference unit. A DAC cascode
   brought code 16 to 20.2 uA.

Slow pulses with switches at the cascode sources (pfd, tt)
   The off cascode's source floats, so the pulse current rose slowly and left a subthreshold tail. The
   pulse averaged 14.9 uA instead of 20 uA, and the lock offset was -46 ps with large cascodes and
   +111 ps with small ones. The cp now steers by switching the cascode gates, so no mirror node ever
   floats. This departs from the plan, which put the switches at the cascode sources.

Ground by a net name (cp, tt)
   A net called ``gnD`` is ngspice's ground, whose name ignores case. The net was renamed.

Slow PMOS cascode gate drive (pfd, tt)
   The lock offset was -233 ps. A transmission-gate pass to vcp, inv_2 outputs on the PFD and larger
   sink drivers bring it to -4.8 ps.

Closed loop
-----------

PFD state at the start (loop, tt)
   The operating point left the dn flop set, so the cp sank 20 uA from the preset filter before the
   first reference edge, and vctrl fell from 0.71 V to 0.54 V in 15 ns. The bench now enables the cp
   after the first reference and divider edges have cleared the PFD.
