# Ambraq

Ambraq is a quadrature clock PLL for the DQS and DQ timing of a DDR PHY on IHP SG13G2 at 1.2 V. It
locks a ring oscillator to a 50 MHz reference at 400, 500 or 600 MHz (N = 8, 10 or 12, for 800,
1000 or 1200 MT/s) and delivers four CMOS phases 90 degrees apart (ph0, ph90, ph180, ph270).

The oscillator is a four-stage differential ring of common-source pairs with rppd loads and NMOS
tails, closed with one inversion. With the single-pole stage -A0/(1+s/wp), the loop phase condition
gives 45 degrees a stage, so the ring runs at wp and needs A0 of at least root 2 in every stage
(Phase-Locked Loops, Lecture 36: Introduction to Oscillators, on the Barkhausen criterion and the
ring of single-pole stages). Stages 1 and 3 give I and Q directly. MOS capacitors on every ring node
tune within a band from the filter voltage, and a 16-band binary cap_cmim bank covers process and
temperature.

```
 ref ──► pfd ──up/dn──► cp ──► lpf ──vctrl──┬──► ring (4 x ring_stage, bank, varactors)
          ▲              ▲ icp[5:0]         │      │ stage 1: ph0, ph180   stage 3: ph90, ph270
          │              │                  │      │ stage 2: divider feed + dummy   stage 4: 2 dummies
          │      vctrl_window (vhi, vlo,    │      ▼
          │      preset to vmid)  ◄─────────┘   8 x cml2cmos (4 phases, 1 divider feed, 3 dummies)
          │                                        │ ph0..ph270 ──► DDR PHY
 div ◄── div456 (/4 /5 /6) ◄── div2 (TSPC) ◄──────┘ 4 x duty_det ──► logic
 bias: replica swing loop for ring and buffers, vdd/R reference for the cp, beta multiplier start-up
```

## Results

Every row is judged by `signoff run` on `signoff/ambraq.toml` (every bench at the tt, ss and ff
corners) and `signoff/ring.toml` (the drawn ring alone, with DRC, LVS and extraction), both in
`.ci/run`. `doc/datasheet.rst` gives the result of every row with the run that made it and what was
simulated (the extracted ring, a schematic, the settling run, the model, the RTL, the routed logic
or the jitter estimate), in tables that `make datasheet` generates from that run.
The release run of commit 033f41f (`signoff run signoff/ambraq.toml --release`) ended
`SIGNOFF FAIL`, with `quadrature` the one row missed (18.02 degrees at ss against 3), and
`signoff/ring.toml` ended `SIGNOFF PASS`. CI runs without `--release`, so the same figures end
`SIGNOFF OPEN` there, since every miss is on the pending list.
Rows that are not met, and the design notes still open, are listed in `signoff/pending`, which CI
prints, each with its best figure.

The ring does not run at the stage's -3 dB pole, because the stage is not a single pole. It runs
near wp, the frequency where one stage lags 45 degrees: the stage bench gives wp of 666.6 MHz in
band 0 at tt and -40 C on the extracted ring. Taken from a small-signal AC run, that wp lies 2.5 to
7.5% under the ring,
more as the stage's gain A0 grows, because the stage limits and its output is no sine. The model
bench therefore takes wp from a chain of stages driven at the ring's own swing, where each stage
is driven by its like, and predicts the ring within 0.60% (``ring_from_stage``, doc/model.rst). The stage's gain at wp
is 0.64 to 0.67 of A0, not the 0.707 of a single pole, and must stay over 1 for the ring to start.

## Blocks

| Cell | Function |
|---|---|
| ring | four ring_stage cells in a row, left open at the closure; drawn by `layout/ring.py` and simulated from its extracted netlist |
| ring_stage | NMOS pair, rppd loads, NMOS tail, PMOS varactor on an n-well at vctrl with two NMOS slices, 4-bit cmim bank (3.0 um units) whose off plates are switched to vdd, one tracking unit per output |
| cml2cmos | differential input stage, then inverters; 6-bit signed current trim of the duty cycle |
| duty_det | two-pole rppd and cmim average of one phase, clocked comparator against vdd/2 or a tap 1.5% above or below |
| vctrl_window | two clocked comparators straight on vctrl (vlo 7/24, vhi 15/24 of vdd) and the preset switch to vmid (11/24) |
| pfd | two sg13g2_dfrbp_1 with D high, AND reset through a delay |
| cp | static cascodes steered at their drains, dump node held at vctrl by a bulk-driven buffer, references alive while off, 6-bit current DAC (1.25 uA LSB) |
| lpf | R 20 kOhm (rppd), C1 32 pF and drawn C2 13 fF (cap_cmim), beside about 0.95 pF of varactor load on vctrl |
| bias | replica swing loop (vbn), vdd/R cp reference (vbcp), beta multiplier start-up |
| div2 | TSPC divide-by-2, fed by cml2cmos up to 1.15 GHz |
| div456 | self-starting synchronous divide-by-4, 5 or 6 of kit flip-flops |

The analog top (`spice/ambraq_top.spice`) is hand-written SPICE above the leaf cells and closes the
ring with its one inversion. The ring is drawn in KLayout from the kit's PCells (`layout/ring.py`,
`make gds`), and every bench simulates its netlist as extracted by `signoff` (capacitance only),
so its wire loads are no longer estimated. Its own configuration, `signoff/ring.toml`, holds DRC,
LVS and band 0 of the drawn ring alone (doc/layout.rst). The logic (`rtl/`, SystemVerilog) holds the sequencer, band search with drift
tracking, lock and loss of lock, the duty trim, the self-test monitor and the APB registers, and
the real-number model (`model/`) closes the loop around it. `flow/flow.py` takes the logic through
the kit's stock OpenROAD flow to a routed block timed at the slow and fast corners with a 5%
derate (doc/logic.rst). The random jitter is an estimate from the ring's impulse sensitivity and
.noise at the cycle's bias points (`scripts/jitter_bench.py`, doc/jitter.rst).

## Ports of the analog top

| Port | Dir | Meaning |
|---|---|---|
| vdd, vss | supply | 1.2 V +/-5% |
| ref | in | 50 MHz CMOS reference, also clocks every comparator |
| ph0, ph90, ph180, ph270 | out | CMOS phases to the PHY, 50 fF each |
| div | out | divided clock |
| band0..band3 | in | bank code, band 0 fastest |
| track, fast | in | tracking unit ramp, and the fast drivers for a band step |
| r0, r1 | in | ratio: 00 N=8, 01 N=10, 10 N=12 |
| i0..i5, cp_en | in | charge-pump current code (1.25 uA LSB) and enable |
| vc_preset | in | presets vctrl to 11/24 of vdd |
| t0_0..t3_5 | in | duty trims of ph0, ph90, ph180, ph270 (bit 5 is the sign, 0 raises the duty) |
| bias_en | in | bias enable |
| vhi, vlo | out | vctrl above 15/24 of vdd, below 7/24 of vdd |
| dsel_hi, dsel_lo | in | duty detector reference: 51.5% or 48.5% of vdd, else vdd/2 |
| duty_hi0..duty_hi3 | out | phase duty above the selected reference |

## Using it

The project needs the tools of this machine's image on PATH: xschem, ngspice, Icarus Verilog,
Verilator, Yosys, OpenROAD with OpenSTA, KLayout, and `signoff`, the project's sign-off command;
`$PYTHON_EXE` naming a Python with the klayout module; OpenROAD-flow-scripts in `$FLOW_HOME`; and
the IHP SG13G2 kit in `$PDK_ROOT`. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending
list.

Two commands do all the set-up on a fresh machine. The first runs the loop bench at the typical
corner (its start run and settling run, about 6 minutes), the second passes the tests:

    make loop
    make test

Other targets: `make sim BENCH=ring CORNER=ss` runs one bench at one corner, `make kvco` and
`make ring-curves` give local Kvco and the vctrl load over the window, `make buffer-trim` the
buffers' trim range, `make logic` the logic bench, `make flow` the logic through OpenROAD,
`make jitter` the jitter estimate at tt for N = 8, 10 and 12 with its phase-noise plot,
`make fast-select` the ring across a band step with the tracking unit's switch-back,
`make quad-split` the quadrature of the 20 samples at ss split by device group with each draw held,
`make datasheet` the datasheet's tables from the last signoff run, `make crossings` each block's shortest bench at
the crossings (doc/crossings.rst), `make loop-full
CORNER=tt` runs the whole transistor loop for 2 us (over an hour), `make cp-bench` and
`make pfd-bench` sweep those benches over the corners, `make loop-swaps` repeats the bring-up of the
loop, and `make plots` remakes the plots in `doc/plots`. CI is `.ci/run`. It gives `signoff run` as
many cores as the CPU quota of its cgroup allows (`scripts/ci_cores.py`), one for each one-thread
ngspice run, and at most four, since runs on more cores at once take more CPU time each
(doc/failures.rst, CI time), and prints the time of each bench (`scripts/bench_times.py`).

## Documents

- `doc/datasheet.rst`: the IP for its users: operation, ports, registers, the result of every row and the plots
- `doc/ring.rst`: the ring, its varactor, bank, window, stage and Kvco figures
- `doc/layout.rst`: the drawn ring, its floorplan, extracted wiring and what extraction did to the loop
- `doc/loop.rst`: the cp, PFD, dividers, the closed loop, its bring-up and its run times
- `doc/logic.rst`: the logic, its bench, the self-test monitor and the physical design
- `doc/jitter.rst`: the random jitter estimate
- `doc/model.rst`: the real-number model, its bench and the agreement bench
- `doc/phases.rst`: the buffers, the duty detectors, the quadrature and duty benches
- `doc/crossings.rst`: the blocks at the crossings of process, supply, temperature and passives
- `doc/design_review.rst`: the reviews of the plan and of the first loop, with the row or run that covers each finding
- `doc/failures.rst`: design failures met so far, with cause and fix
