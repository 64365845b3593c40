Ring layout
===========

The drawn ring is the cell ``ring`` of ``xschem/ring.sch``: four copies of one cell
``ring_stage`` placed side by side at a 66 um pitch, with the closure from stage 4 back to stage 1
left to the level above. ``layout/ring.py`` draws it from the kit's PCells (library ``SG13_dev``)
and writes ``build/gds/ring.gds`` (``make gds``). The GDS is a build product and is never
committed.

.. image:: plots/ring_layout.png
   :width: 100%

The plot comes from ``$PYTHON_EXE scripts/plot_layout.py build/gds/ring.gds
doc/plots/ring_layout.png``.

Floorplan
---------

Each stage is mirrored about its vertical axis. The outp side (its load, varactors, AC slice and
bank) is drawn on one side of the axis and the outn side is its mirror image, so both outputs see
the same devices, wires and neighbours. The tail and the tracking driver sit on the axis. Every
second stage is mirrored as a whole (stages 2 and 4), so that each device of the input pair drives
the output on its own side and no drain wire crosses the axis. Rows and routing channels run across
the stage, from the bottom up:

.. list-table::
   :header-rows: 1

   * - Row
     - Contents
   * - driver
     - tracking drivers and the bias mirror (MB1 to MB4, MD1 to MD6, MF1 to MF6) between two
       channels, in one vdd n-well; the rhigh bias resistors run down the stage's outer edges
   * - buses
     - vdd, tg, track, fast, vbn, vss across the whole ring
   * - tail and pair
     - tail (32u/0.5u, 16 fingers) on the axis, input pair one device each side, p-taps beside
   * - stage-to-stage
     - four Metal3 tracks, one for each of the two wires that leave this stage and the two that
       enter it, 1.8 um apart
   * - loads
     - rppd loads, NMOS slices and the PMOS varactors in their own vctrl n-well, buses vctrl, vdd
       and vss; the AC coupling cap (9 um cmim) over them and the ramp cap on the axis
   * - bank
     - 16 units of 3.0 um cmim each side, upper plates joined on TopMetal2
   * - switches
     - bank switches and pull-ups above the bank, buses band0 to band3

Metal1 stays inside the devices. Metal2 runs vertically from a device pin to a channel, Metal3
horizontally along the channels, and Metal4 vertically between channels. Each output climbs from
the pair's drain bar on one Metal4 trunk, lands on the AC cap's upper plate and goes on up the
bank's inner column. Each device's fingers are joined by a source bar on Metal1, a drain bar on
Metal2 and a gate bar on poly with one contact. The script checks the spacing between wires of
different nets before it writes the GDS and fails on a violation. It also fails on any part of
N+Activ outside NWell that lies over 20 um from a substrate tie (LU.b, each part; see Checks).

Only vss taps the substrate, through p-taps beside the NMOS rows and one under each tail, on the
axis between its gate bar and the vss bus, since the taps at the ends of the tail's row lie 21.2
and 21.5 um from its middle, beyond LU.b's 20 um. The vdd n-wells and the varactors' n-wells each
get n-taps on their own net; the taps are 1 um wide for NBL.a.

Symmetry and the ring nodes
---------------------------

Each stage-to-stage wire is one straight Metal3 track of 66 um, drawn at the ring level from the
trunk of one stage to the gate of the next. With every second stage mirrored, the two wires of a
stage are translations of each other and have the same length and neighbours. Two outputs of one
stage never share neighbouring tracks: the two wires of a gap run 3.6 um apart, and they couple by
0.65 fF at most, against 15.4 fF in the first layout with 0.6 um between them (doc/failures.rst,
Ring layout). The two outputs of a stage differ by 0.35 fF at most in wiring.

The ring nodes stay in the middle of the stage. The supply and control buses run in their own
channels below the pair and around the bank, and the ring wires cross them only where the trunks
climb to the bank.

Several tens of femtofarads of the lower plates' wiring sit in series with the off units in
band 0, so the switches and pull-ups sit right beside the bank. Placing the bank straight over its
switches took 1.75 fF off the ring node but put 8.8 fF more on each side's lower plates, and was
not kept.

Area
----

The ring measures 271.1 x 97.4 um (26,398 um2, figure ``ring.area_um2`` of ``signoff run
signoff/ring.toml --only drc,lvs``), one stage 66 x 97.4 um. The bus joins at both ends take
3.6 um each side beyond the outer stages.

Checks
------

``signoff run signoff/ring.toml --only drc,lvs`` ends in SIGNOFF PARTIAL with drc (zero errors in
the kit's KLayout deck, antennas and density not run) and lvs (match) passed, and ``signoff
extract signoff/ring.toml ring`` writes ``build/extracted/ring.spice``. The layout fault
``tests/faults/ring_bank_unit_open.patch`` moves the tracking unit's drop off its lower plate;
applied by hand to a copy with ``patch -p1`` and built with ``make gds``, LVS fails on it.

The kit's deck judges LU.b by shape: an N+Activ shape passes when any part of it touches the 20 um
reach of a tie, so a tail whose middle lies beyond that reach passes it. ``layout/ring.py``
therefore checks each part: it grows the substrate ties (pSD Activ outside NWell) by 20 um in the
deck's 0.5 um octagonal steps, and ``make gds`` fails, naming each part of N+Activ outside NWell
left out of that reach. On the ring it finds none. The planted bug
``tests/faults/ring_tail_tie_removed.patch`` leaves out the tie under each tail, and
``tests/test_layout_ties.py`` (``make test``) applies it to a copy and needs the script to fail on
the middle of each of the four tails; the kit deck's LU.b passes that layout.

Extracted wiring capacitance
----------------------------

The table sums every capacitor of ``build/extracted/ring.spice`` that has the node at one end,
coupling capacitors at their full value, from ``signoff extract signoff/ring.toml ring``
(capacitance only), on the ring with the tails' ties. Device capacitance is not included.

.. list-table::
   :header-rows: 1

   * - Node
     - Wiring (fF)
     - of which to vss
     - to the other output
   * - s1p, s3p
     - 26.34
     - 9.72
     - 0.65
   * - s1n, s3n
     - 26.69
     - 10.12
     - 0.65
   * - s2p
     - 26.64
     - 10.19
     - 0.61
   * - s2n
     - 26.76
     - 10.13
     - 0.61
   * - s4p
     - 24.05
     - 8.34
     - 0.33
   * - s4n
     - 22.60
     - 7.41
     - 0.33
   * - inp
     - 2.62
     - 1.88
     - 0.28
   * - inn
     - 4.19
     - 2.74
     - 0.28

s4p, s4n, inp and inn carry only the drawn ends of the stage-to-stage wires. The level above
closes the ring with inp on s4n and inn on s4p, which gives 25.2 fF and 28.2 fF before its own
wiring. The difference comes from the drawn ends: s4p and inn both carry 41.5 um of track, s4n and
inp 24.5 um, so the closure should add more wire on the s4n side.

In the same run the bank's lower plates carry 3.9 (b0), 5.5 (b1), 9.0 (b2), 12.2 (b3) and
3.5 fF (tracking unit) of wiring each, every stage's tg 42 fF, and vctrl 103 fF in all.

Extraction and the loop
-----------------------

Every bench of ``signoff/ambraq.toml`` simulates the ring from its extracted netlist, which takes
the place of the schematic's 3 fF of estimated wire on each node. The table sets the ring bench on
the schematic (``signoff sim signoff/ambraq.toml ring --schematic --corner C``) beside the same
bench on the extracted ring with the tails' substrate ties (``.ci/run`` on a clean clone of
commit 2c5e180), band 0 at the fast window edge and band 15 at the slow one, both with the bank's
3.0 um units:

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (C)
     - Band 0 schematic (MHz)
     - Band 0 extracted (MHz)
     - Ratio
     - Band 15 schematic (MHz)
     - Band 15 extracted (MHz)
     - Ratio
     - Least overlap (%), schematic / extracted
   * - tt
     - -40
     - 967.9
     - 806.1
     - 0.833
     - 349.1
     - 330.3
     - 0.946
     - 8.03 / 7.84
   * - tt
     - 125
     - 885.6
     - 741.6
     - 0.837
     - 327.9
     - 310.4
     - 0.947
     - 11.90 / 11.18
   * - ss
     - -40
     - 922.7
     - 757.6
     - 0.821
     - 308.1
     - 291.4
     - 0.946
     - 6.94 / 6.78
   * - ss
     - 125
     - 830.4
     - 687.0
     - 0.827
     - 289.2
     - 273.4
     - 0.945
     - 9.91 / 9.34
   * - ff
     - -40
     - 1034.2
     - 872.7
     - 0.844
     - 401.1
     - 379.7
     - 0.947
     - 9.61 / 9.31
   * - ff
     - 125
     - 951.2
     - 806.6
     - 0.848
     - 374.5
     - 355.0
     - 0.948
     - 14.32 / 13.41

Band 0 runs at 0.83 to 0.84 of the schematic and band 15, which carries more capacitance of its
own, at 0.94 to 0.95. Row ``range_high`` holds at 687.0 MHz (ss, 125 C) and row
``range_high_drawn`` of ``signoff/ring.toml`` at 687.5 MHz, both against 600 MHz. Row
``range_low`` holds at 379.7 MHz (ff, -40 C), where the schematic alone, at 401.1 MHz, would
miss it, and ``band_overlap`` at 6.78% (ss, -40 C).

The loop was re-fitted from the extracted ring's own Kvco: the model bench ran at tt, ss and ff
on the extracted ring, ``scripts/icp_table.py`` wrote the Icp table and the presets from those
runs, and the quad and duty benches took the new presets. The window stays at 7/24, 11/24 and
15/24 of vdd, since the edge-to-mid Kvco of the extracted ring is 0.85 to 0.92 (row
``kvco_edges``). At ss and 125 C the search at ratio 12 now ends in band 0 (doc/failures.rst). In
the same CI run every loop row holds on the extracted ring: bandwidth 1.073 to 2.788 MHz, phase
margin 59.7 degrees at least, lock time 11.1 us, no lock lost in the ramp, lock error 16.4 ps at
worst (ff), model agreement 14.1% at worst (ss), and quadrature without mismatch 0.010 degrees
(ss). Quadrature under mismatch reads 18.58 degrees at ss and stays in ``signoff/pending``, and
the tracking unit no longer matches a bank unit on the extracted ring (ramp_phase in
``signoff/pending``).
