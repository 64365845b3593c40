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
bank) is drawn at +x and the outn side is its mirror image, so both outputs see the same devices,
wires and neighbours. The tail and the tracking driver sit on the axis. Rows and routing channels
run across the stage from the bottom up:

.. list-table::
   :header-rows: 1

   * - Rows (um from the stage's bottom)
     - Contents
   * - 0.4 to 12.5
     - driver PMOS MB3, MD3, MD1, MD4, MF1, MF3, MF6 between two channels
   * - 13.3 to 14.9
     - the ten MB2 with an n-tap between them; one vdd n-well covers both PMOS rows
   * - 15.6 to 18.6
     - buses vdd, tg, track, fast, vbn, vss
   * - 20.2 to 26.6
     - tail (32u/0.5u, 16 fingers) on the axis, driver NMOS and p-taps beside it, channel above
   * - 27.6 to 31.9
     - input pair, one device each side of the axis
   * - 32.6 to 42.8
     - stage-to-stage pair, the outputs' crossing and local output tracks
   * - 43.7 to 51.7
     - loads (rppd), varactors in their own vctrl n-well, NMOS slices, buses vctrl, vdd, vss;
       the ramp cap (12.2 um cmim) on the axis
   * - 53.0 to 62.0
     - AC coupling cap (9 um cmim) each side; its rhigh runs up the stage's outer edge
   * - 63.4 to 78.6
     - bank pull-ups, buses vdd, band0 to band3, tg, vss, bank switches
   * - 79.6 to 97.3
     - bank, 16 units of 3.3 um cmim each side

Metal1 stays inside the devices. Metal2 runs vertically from a device pin to a channel, Metal3
horizontally along the channels, and Metal4 vertically between channels. The bank's lower plates
are joined on Metal5 per bit, and every upper plate of one side is joined on TopMetal1 to a spine
beside the bank. Each device's fingers are joined by a source bar on Metal1, a drain bar on Metal2
and a gate bar on poly with one contact. The script checks the spacing between wires of different
nets before it writes the GDS and fails on a violation.

Only vss taps the substrate, through p-taps beside the NMOS rows. The vdd n-wells and the
varactors' n-wells each get n-taps on their own net; the taps are 1 um wide for NBL.a.

Symmetry and the ring nodes
---------------------------

The input pair is placed so that each input lands at the same position as the output of the same
polarity: the device on the outp side is M1 (gate inp, drain outn), and its mirror is M2. Each
output leaves its stage on Metal3 at 8.5 um from the axis, steps down 3 um on Metal4 8.5 um from
the boundary between the two stages, and ends at the next stage's input at the same 8.5 um. Both
stage-to-stage wires are thus translations of each other, 69 um long with one step each. The cost is that the pair's
drains cross the axis, on two tracks of equal length. The ring wires keep 1.5 um between tracks,
because at 0.6 um the two outputs of a stage coupled by 15.4 fF.

The two outputs of a stage still run side by side in that channel and couple by 3.35 fF. Orders of
the channel's tracks that keep them apart were tried: they ran band 0 1.2 to 2.0% faster in the
hand runs below (660.4 and 665.9 MHz at ss), but left the two outputs 1.0 to 2.7% apart in wiring
and unequal in their coupling to the neighbouring stages. The side-by-side order is kept, because
the outputs' symmetry sets quadrature.

The ring nodes stay in the middle of the stage. The supply and control buses run in their own
channels below the pair and below the bank, and the ring wires cross them only where the output
spines climb to the bank.

The bank's switches and pull-ups sit right under the bank. In band 0 the lower plates hang on the
0.15u/2u pull-ups, so whatever wiring a lower plate carries is in series with its units and loads
the ring node almost in full (doc/failures.rst, Ring layout).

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

Extracted wiring capacitance
----------------------------

The table sums every capacitor of ``build/extracted/ring.spice`` that has the node at one end,
coupling capacitors at their full value, from ``signoff extract signoff/ring.toml ring``
(capacitance only). Device capacitance is not included.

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

In hand runs of the ring fixture (``benches/ring_fixture.sp`` with its bias and eight buffers),
band 0, vctrl at 0.29 vdd for 8 ns and then at 0.625 vdd, frequency from four periods after
15 ns, the extracted ring ran at 0.80 of the schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic (MHz)
     - Extracted (MHz)
   * - tt, 1.2 V, 27 C
     - 928.7
     - 747.1
   * - ss, 1.14 V, 125 C
     - 816.3
     - 652.8

At ss the extracted ring ran at 770.8 MHz with the ring nodes' wiring capacitors deleted from the
netlist, and at 701.6 MHz with the lower plates' capacitors to other nets deleted, so the ring
nodes' own wiring costs most of the drop. These hand runs are not the ring bench, whose figure
``ring.fmax_mhz`` holds row ``range_high_drawn``.

Extraction and the loop
-----------------------

This section is filled from the loop runs on the extracted ring.
