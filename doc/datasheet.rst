Ambraq datasheet
================

Ambraq is a quadrature clock PLL for the DQS and DQ timing of a DDR PHY on IHP SG13G2 at 1.2 V.
It locks a four-stage differential CML ring to a 50 MHz reference at 400, 500 or 600 MHz
(N = 8, 10 or 12, for 800, 1000 or 1200 MT/s) and delivers four CMOS phases 90 degrees apart.
After reset it calibrates itself: it finds the bank code, closes the loop, trims the duty cycle of
every phase, and then keeps vctrl inside its tracking window while the die drifts from -40 to
125 C. A self-test monitor watches the output frequency and the duty of every phase against
windows set through APB.

The ring, its bank and its varactors are drawn, and every figure of the ring below is taken on its
extracted netlist. The other analog cells are xschem schematics simulated with the kit's junction
areas and estimated wire loads. The logic is SystemVerilog, routed through the kit's stock
OpenROAD flow, and the loop's long runs (calibration, lock time, the temperature ramp, bandwidth
and margin) come from a real-number model of the loop around that logic, fitted to block runs at
each corner.

Operation
---------

After ``presetn`` rises, the logic enables the bias and waits 1 us. Band search then presets vctrl
to the middle of the window and picks one of 16 bank codes by a binary search on the divided-clock
count, ending on the band whose frequency at vmid is nearer the target. The charge pump is then
enabled with the current of the Icp table entry for that band and ratio, and ``locked`` rises after
two 32-cycle windows with no slip and vctrl inside its window. Once locked, the four duty trims
are found by successive approximation against the duty detectors and then track by one LSB, and
``ready`` rises. While locked, drift tracking ramps a tracking unit on every ring node and steps
the band when the unit is at its end, while the unit switches back, so that the two changes of
capacitance cancel. On the drawn ring they do not yet cancel closely enough, and each band step
still costs the loop a phase excursion (``ramp_phase`` in ``signoff/pending``).

The self-test monitor is off after reset. Once enabled through MONITOR, it starts at ``ready`` and
repeats gates of 256 reference cycles. Each gate counts the divided clock against the window in
MON_WINDOW (254 to 258 by default, so a locked loop reads 256) and reads each duty detector of its
mask at the 51.5% and 48.5% taps. A count outside the window or a phase outside 48.5 to 51.5% sets
its sticky bit in MON_STATUS and ``mon_flag``.

``lol`` is sticky and flags any slip after lock. ``cal_fail`` flags a band step asked for past band
0 or 15, a duty trim at its range limit, no lock within 40 us of reset or of a ratio write, and vhi
and vlo set together. A cp that delivers no charge raises ``cal_fail`` only when the ring then lies
more than about one count in 64 from the target. Closer than that, ``locked`` and ``ready`` can
rise, and ``lol`` is the flag that reports it. A write to RATIO restarts the search at the new
ratio. The monitor takes no duty reading while ``ready`` is low, because a trim search then drives
trial codes, and its frequency gate runs on.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 24 8 10 58

   * - Port
     - Dir
     - Width
     - Function
   * - vdd, vss
     - supply
     - 1
     - 1.2 V +/-5%
   * - ref
     - in
     - 1
     - 50 MHz CMOS reference, also the APB clock
   * - ratio
     - in
     - 2
     - reset value of RATIO: 00 N=8, 01 N=10, 10 N=12
   * - ph0, ph90, ph180, ph270
     - out
     - 1 each
     - CMOS phases to the PHY, rated for 50 fF each
   * - presetn
     - in
     - 1
     - asynchronous reset of the logic, active low
   * - psel, penable, pwrite, paddr, pwdata
     - in
     - 1, 1, 1, 6, 32
     - APB slave
   * - prdata, pready
     - out
     - 32, 1
     - APB slave, ``pready`` always high
   * - locked, lol
     - out
     - 1 each
     - in lock, and sticky loss of lock
   * - ready, cal_fail
     - out
     - 1 each
     - calibration done (locked with every trim found), calibration failed
   * - mon_flag
     - out
     - 1
     - self-test monitor flag

Registers
---------

The APB slave has a 6-bit byte address and 32-bit registers at multiples of 4. ``pready`` is tied
high, so an access takes its setup and access cycles. Bits not listed read as 0.

.. list-table::
   :header-rows: 1
   :widths: 10 14 8 68

   * - Address
     - Name
     - Access
     - Fields (reset value)
   * - 0x00
     - CONTROL
     - RW
     - [0] restart, [1] clear lol (both act on a write of 1 and read 0); [2] band_force (0), drive
       the bank from band_value and hold drift tracking; [3] trim_force (0), drive the trims from
       TRIM_FORCE; [4] drift_hold (0), hold drift tracking; [11:8] band_value (0). A write sets
       every field, so a restart must repeat the overrides.
   * - 0x04
     - RATIO
     - RW
     - [1:0] ratio (``ratio_pin``): 0 N=8, 1 N=10, 2 N=12; 3 is stored as 2. Every write restarts
       band search.
   * - 0x08
     - STATUS
     - RO
     - [0] locked, [1] lol, [2] ready, [3] cal_fail, [7:4] band, [8] track, [9] cp_en, [10] trims
       done, [13:12] sequencer phase (0 reset, 1 bias, 2 search, 3 loop), [23:16] slip count since
       cp enable, two's complement, 0 while the cp is off
   * - 0x0C
     - ICP
     - RW
     - [5:0] override code (0); [8] override (0), drive the cp with the override code at every
       band and ratio instead of the constant table of ``rtl/icp_table.svh``; [21:16] code that
       drives the cp now, read only
   * - 0x10
     - reserved
     - RO
     - reads 0
   * - 0x14
     - TRIM
     - RO
     - trims driven now: [5:0] trim0, [13:8] trim1, [21:16] trim2, [29:24] trim3
   * - 0x18
     - TRIM_FORCE
     - RW
     - trims driven while trim_force is set, same layout (0)
   * - 0x1C
     - TIMING
     - RW
     - [7:0] duty_settle, reference cycles a duty decision (32); [19:8] track_time, reference
       cycles given to a tracking ramp (1000)
   * - 0x20
     - SEARCH
     - RO
     - [9:0] count of the chosen band, [25:16] count of the other candidate (0)
   * - 0x24
     - MONITOR
     - RW
     - [0] enable (0); [1] clear, clears the monitor's flags on a write of 1 and reads 0; [7:4]
       duty mask, ph0 to ph270 (1111); [13:8] tap_cycles, reference cycles at each tap (8), a value
       under 4 acts as 4
   * - 0x28
     - MON_WINDOW
     - RW
     - [9:0] low limit (254), [25:16] high limit (258), in divided-clock cycles a gate of 256
       reference cycles; taken at the next gate
   * - 0x2C
     - MON_STATUS
     - RO
     - [9:0] count of the last gate, [12] count under the low limit, [13] count over the high
       limit, [14] monitor running, [15] ``mon_flag``, [19:16] duty above 51.5% (ph0 to ph270),
       [23:20] duty below 48.5%; bits 12, 13 and 16 to 23 are sticky
   * - 0x30 to 0x3C
     - reserved
     - RO
     - read 0

Results
-------

Every row of the specification and every row of our own is judged by ``signoff run`` on the
configurations ``signoff/ambraq.toml`` (kind models, every bench at the tt, ss and ff corners of
``signoff/ambraq.limits.toml``) and ``signoff/ring.toml`` (kind analog, the drawn ring alone, with
its DRC, LVS and extraction). ``make datasheet`` generates the tables below, and the table of
results at the head of the README, from the signoff run named in their first line.

The "From" column says what was simulated: the extracted ring with the other cells as
schematics, a cell's schematic alone, the settling run (transistors around a behavioural
oscillator fitted at the corner to the extracted ring), the model, the RTL, the routed logic, or
the jitter estimate. "Where" names the corner (and temperature, ratio or sample) of the worst
figure. The bandwidth and margin rows take the worst case over every band that holds each
ratio's frequency, every ratio and the window points vlo, vmid and vhi, with the local Kvco that
the model bench measures there. The status is signoff's without its netlist word. signoff says
"on the schematic" wherever any cell of a row's bench has no layout, and only the ring is drawn,
so the "From" column names the benches that hold the extracted ring. The generator fails unless the
run holds that extraction, and on a bench that it cannot name.

Rows that are not met stand in ``signoff/pending`` with their best figure, and the record of each
attempt is in doc/failures.rst. Stretch rows print without gating. The jitter row is an estimate
from .noise at the ring's bias points and its impulse sensitivity (doc/jitter.rst), because
ngspice has no periodic noise analysis and its devices are silent in a transient.

.. include:: datasheet_tables.rst

The jitter figure takes the cp's DC current. With the charge that a phase error receives, the same
estimate reads 12.22 to 13.40 ps by calculation, over the specification's 12 ps, so the row is not
met (``jitter_budget`` in ``signoff/pending``).

Plots
-----

The tuning curves are those of every band of the extracted ring at tt and 27 C, stepped 20 mV
either side of vlo, vmid and vhi (``make ring-curves``). The dotted lines are the window's edges,
vlo and vhi, as the window bench's comparators trip at tt in the same target.

.. image:: plots/tuning_tt.png

The lock transient is the settling run of the loop bench at tt from the run named in the tables:
the PFD, cp, filter, bias and window on transistors, with the oscillator and dividers behavioural
and fitted at the corner to the extracted ring, started 1.2 ns off lock. It shows how the loop
pulls in, not random jitter.

.. image:: plots/lock_settle_tt.png

Phase noise by source in lock at tt and N = 10 is an estimate (doc/jitter.rst), from the jitter
bench of the same run.

.. image:: plots/phase_noise_tt.png

The drawn ring with its bank, 271.1 x 97.4 um (``layout/ring.py``, doc/layout.rst).

.. image:: plots/ring_layout.png
