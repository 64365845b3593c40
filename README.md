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

Every figure below is from the schematic (xschem leaf cells with the kit's junction areas and
estimated wire loads), none from a layout or the model yet. Each names the signoff run that made it.
CI runs `signoff run signoff/ambraq.toml` on every landing.

| Row | Limit | Result (worst of the corners) | From | Run |
|---|---|---|---|---|
| stage_gain, A0 of one stage | 1.414 or more | 2.140 (tt, 125 C); 2.201 ss, 2.149 ff | schematic | stage bench, every corner at -40 and 125 C |
| range_low, band 15 at the slow window edge | 400 MHz or less | 342.7 MHz (ff, 125 C) | schematic | ring bench, every corner at -40 and 125 C |
| range_high, band 0 at the fast window edge | 600 MHz or more | 796.5 MHz (ss, 125 C) | schematic | ring bench, every corner at -40 and 125 C |
| band_overlap | 5% or more | 6.13% (ss, -40 C) | schematic | ring bench, every corner at -40 and 125 C |
| power, whole top in lock at 600 MHz | 14 mW or less | 3.72 mW (analog top; the logic is not built) | schematic | power bench, tt, ratio 12 |
| lock_start, phase error at the start | 1000 ps or more | 1200.3 ps at every corner | schematic, settling run | loop bench, tt, ss, ff |
| lock_typical, phase error over the last ten cycles | 50 ps or less | 24.5 ps | schematic, settling run | loop bench, tt |
| lock_corners | 50 ps or less | 35.4 ps (ss); 24.5 ps tt, 12.3 ps ff | schematic, settling run | loop bench, tt, ss, ff |
| spur (stretch) | -40 dBc or less | -51.7 dBc (ss); -60.6 tt, -63.9 ff | schematic, settling run | loop bench, tt, ss, ff |
| lock_count (own row), ph0 count against the ratio | 0 cycles off | 0 at every corner | schematic, agreement bench's transistor run | agreement bench, tt, ss, ff |
| lock_correction (own row), corrections of the wrong sign | 0 | 1 of 11 at tt; 0 at ss and ff (pending) | schematic, agreement bench's transistor run | agreement bench, tt, ss, ff |
| model_agreement, model against transistors on a phase step | 20% or less | 65.6% (ss); 36.5% tt, 15.3% ff (pending) | model and schematic | agreement bench, tt, ss, ff |
| duty_taps (own row) | each tap decides | met | schematic | buffer bench, tt, ss, ff |
| track_fast (own row) | 20 ns or less | 2.54 ns (ss, 125 C) | schematic | stage bench, every corner at -40 and 125 C |
| quadrature, duty, jitter, model, logic and flow rows | | not built yet | | `signoff/pending` |

The figures come from `signoff sim` of each bench at each corner, the runs that `signoff run
signoff/ambraq.toml` makes in CI (the settling figures from the 4 us run of doc/loop.rst, Results). The loop rows come from two runs in place of the whole transistor
loop, which takes over an hour a corner on the slower machine (doc/loop.rst). The lock run takes ten
reference cycles of the whole top on transistors, started in lock. The settling run keeps the bias,
PFD, cp, filter and window on transistors, with the oscillator and dividers behavioural and fitted at
the corner. The whole transistor loop, run for 2 us in the first session, gave 4.0, 15.8 and 16.8 ps at tt, ss and ff
(`make loop-full`). Two ring figures that no row holds: at tt and 27 C band 0 spans 694 to
955 MHz and band 15 290 to 332 MHz, and the vctrl load of the eight varactors is 619 fF at vlo,
350 fF at vmid and 66 fF at vhi. The cp bench gives 20.2 uA at code 16 and an up/down mismatch of
0.98% over 0.3 to 0.9 V at tt, and the PFD reset overlap is 0.38 ns at tt, 0.54 ns at ss and
0.28 ns at ff (`make cp-bench`, `make pfd-bench`).

Rows that are not met or not built yet are listed in `signoff/pending`, which CI prints.

## Blocks

| Cell | Function |
|---|---|
| ring_stage | NMOS pair, rppd loads, NMOS tail, MOS capacitor on vctrl, 4-bit cmim bank and one tracking unit per output |
| cml2cmos | differential input stage, then inverters; 6-bit signed current trim of the duty cycle |
| duty_det | two-pole rppd and cmim average of one phase, clocked comparator against vdd/2 or a tap 1.5% above or below |
| vctrl_window | two clocked comparators on vctrl (vlo, vhi) and the preset switch to vmid |
| pfd | two sg13g2_dfrbp_1 with D high, AND reset through a delay |
| cp | cascoded source and sink, 6-bit current DAC (1.25 uA LSB), gate-switched cascodes |
| lpf | R 20 kOhm (rppd), C1 32 pF and drawn C2 0.3 pF (cap_cmim) |
| bias | replica swing loop (vbn), vdd/R cp reference (vbcp), beta multiplier start-up |
| div2 | TSPC divide-by-2 |
| div456 | self-starting synchronous divide-by-4, 5 or 6 of kit flip-flops |

The ring (`spice/ring.spice`) and the analog top (`spice/ambraq_top.spice`) are hand-written SPICE
above the leaf cells. The logic, the real-number model, the ring layout and the self-test monitor
come later and stand in `signoff/pending`.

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
| vc_preset | in | presets vctrl to vdd/2 |
| t0_0..t3_5 | in | duty trims of ph0, ph90, ph180, ph270 (bit 5 is the sign, 0 raises the duty) |
| bias_en | in | bias enable |
| vhi, vlo | out | vctrl above 0.7083 vdd, below 0.2917 vdd |
| dsel_hi, dsel_lo | in | duty detector reference: 51.5% or 48.5% of vdd, else vdd/2 |
| duty_hi0..duty_hi3 | out | phase duty above the selected reference |

## Using it

The project needs the tools of this machine's image on PATH: xschem, ngspice, and `signoff`, the
project's sign-off command. The IHP SG13G2 kit must be in `$PDK_ROOT`. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending
list.

Two commands do all the set-up on a fresh machine. The first runs the loop bench at the typical
corner (its lock run and settling run, about 34 minutes), the second passes the tests:

    make loop
    make test

Other targets: `make sim BENCH=ring CORNER=ss` runs one bench at one corner, `make loop-full
CORNER=tt` runs the whole transistor loop for 2 us (over an hour), `make cp-bench` and
`make pfd-bench` sweep those benches over the corners, `make loop-swaps` repeats the bring-up of the
loop, and `make plots` remakes the plots in `doc/plots`. CI is `.ci/run`. It gives `signoff run` as
many cores as the CPU quota of its cgroup allows (`scripts/ci_cores.py`), one for each one-thread
ngspice run, and prints the time of each bench (`scripts/bench_times.py`).

## Documents

- `doc/loop.rst`: the closed loop, its bring-up and its run times
- `doc/design_review.rst`: the review of the plan, with the test that covers each finding
- `doc/failures.rst`: design failures met so far, with cause and fix
