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

Ring
----

Band 0 at 2.6 GHz (ring, tt)
   The first sizing left about 41 fF on each node against about 120 fF needed for the plan's band 0.
   A fixed 92 fF cap_cmim on each output brought band 0 to about 960 MHz at tt.

Overlap 4.92% at ss and -40 C (ring, ss)
   The bank is not quite binary. Bit 0 counts for about 0.8 of a unit, because the pull-up that holds
   the off plate is comparable to the unit capacitor's impedance at the ring frequency, so some code
   steps are 1.3 to 1.6 units. A wider varactor (5 um instead of 4.5 um) gives 6.13%. A weaker pull-up
   cost band 0 too much frequency and was dropped. Evening out the bank weights is the lasting fix.

Tracking ramp from 4 to 42 us over corners (stage, ss and ff)
   A 0.15/20 um reference on vbn with a 1/13 mirror starved the driver too unevenly. A 1/8 um reference
   with a 1/140 mirror, and the fast-path transmission gate at L 0.3 um (its leakage sped the ramp at
   ff and 125 C), give 13 to 23 us.

Ring start from .ic (ring, tt at 125 C)
   Releasing the rf varactors from a forced start stopped the run with a time step too small on vctrl.
   The bench now starts the ring with a kick from a kit NMOS on s1p, with a twin idle device on s1n,
   and feeds vctrl through a 90 Ohm rppd.

Flat Kvco at the window edges (ring, every corner)
   The MOS capacitor's C-V step is narrower than the tracking window. The local Kvco at vlo and vhi is
   0.09 of the mid-window slope at tt and 27 C and 0.005 at ss and -40 C, and the vctrl load runs from
   63 fF at vhi to 664 fF at vlo. The varactor was replaced (see Ring repair below).

Buffers and detectors
---------------------

Trim too strong (buffer, tt)
   Trim units of 0.3/2 um gave a range of +/-11% with a 0.36% LSB. Units of 6.5 um length give 45.5 to
   54.2% with a 0.14% LSB.

Symbol pin order (buffer, tt)
   xschem orders the pins of a made symbol by side and height and writes the .subckt line in that
   order, not in the order of the schematic's pins. The buffer supply landed on the wrong port and the
   cell drew no current. The symbol's pins are now in port order, and every netlist was checked.

Comparator latch offset (buffer, tt)
   A NAND latch fed straight from the StrongARM outputs loaded them unequally, and the decision came
   out wrong at +2.7 mV. The outputs are now buffered into a NOR latch.

Trim-0 duty off centre (buffer, tt)
   It was 50.49%. The first inverter's PMOS went from 1.25 to 1.5 um, and trim 0 gives 49.8%.

Bias stand-in in the buffer bench (buffer, tt)
   The first buffer bench made vbn with a replica and an ideal amplifier, which is no way to drive an
   IP block. It now uses the bias cell.

Closed loop
-----------

PFD state at the start (loop, tt)
   The operating point left the dn flop set, so the cp sank 20 uA from the preset filter before the
   first reference edge, and vctrl fell from 0.71 V to 0.54 V in 15 ns. The bench now enables the cp
   after the first reference and divider edges have cleared the PFD.

Preset frequency 4% off (loop, tt, ss and ff)
   The first presets came from the ring bench and put the ring 4% off in frequency at the start. The
   loop then integrated several nanoseconds of phase error, and 2 us was not enough to settle
   (170 ps at tt, 253 ps at ss; at ff band 11 could not come down to 400 MHz and vctrl ran to 0 V).
   The presets are now the locked vctrl of an earlier loop run at the same corner, and ff uses band 12.
   The free-running frequency at a given vctrl is not repeatable between runs of the top yet
   (``lock_point`` in ``signoff/pending``).

Whole loop over its time bound (CI, every corner)
   Each run of the whole transistor loop was stopped at its 50-minute bound in CI. On the slower
   machine a 2 us run takes over an hour a corner. Two runs now serve in its place (doc/loop.rst),
   CI gives signoff one core for each one-thread run, and the long benches have bounds of at least
   four times their CPU time alone.

Negative frequency in the fitted oscillator (loop, tt)
   The XSPICE oscillator interpolated its frequency over a control range of -1 to 2 V. With the
   fitted slope of 416 MHz/V the low end came out at -172 MHz, and the oscillator ran at 577 MHz
   where 498 MHz was asked. The range is now 0 V to vdd, where both ends stay positive.

Ring repair
-----------

Band 0 at 500 MHz with the new varactor (ring, tt)
   The PMOS varactor of 22u / 1u adds about 0.2 pF to each output, so with the fixed 92 fF cmim
   still in place band 0 ran at 465 to 561 MHz across the window and band 15 at 250 to 277 MHz. The
   fixed cmim was dropped, since the varactor now sets the base capacitance. Band 0 then runs at 696
   to 912 MHz and band 15 at 307 to 344 MHz at tt and 27 C.

Trip points 40 to 50 mV off with small comparator filters (window, tt)
   The comparators' 25 kOhm and 1 pF input filters hung about 1.9 pF on vctrl. Shrinking the filter
   capacitor to 40 fF cut the load but left a node that the StrongARM kickback moved during its own
   decision: vhi tripped at 0.790 V against 0.750 V, and vlo stayed set down to 0.300 V. The inputs
   now sit on vctrl directly, which is the large node. The trips are 0.7518 and 0.3506 V and the load
   is 26 fF.

Vctrl load over C1/50 (ring_curves, tt)
   The eight varactors alone load vctrl with 1158, 910 and 734 fF at vlo, vmid and vhi, over the
   640 fF that C1/50 asks for with C1 at 32 pF. The drawn C2 was cut to 13 fF. The total is then
   about 0.95 pF at vmid (model bench, tt), C1/34, and the model bench checks the phase margin with it.

No operating point without a cmim on vctrl (loop, ss)
   With the drawn C2 removed altogether, the loop bench's first run at ss stopped on its transient
   operating point (gmin and source stepping failed, every node nan), although tt ran. The same deck
   with the old filter, or with 13 fF of cmim on vctrl, solves. The 13 fF C2 stays for that reason.

Band-15 sweep too short at ss (model, ss)
   The model bench's ring run sweeps band 15 over 44 ns, sized for the first ring. The new band 15
   runs at about 260 MHz at ss, so only four periods fell within 50 mV of vlo and the capacitance fit
   stopped. A copy of the bench with a 64 ns sweep, run by hand, served for the Icp table at ss. The
   bench's own schedule has to follow.

