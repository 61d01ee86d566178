Trim study
==========

The StrongARM block trims its offset by loading the two integrating nodes
unequally. INTP and INTQ each carry a row of nmos MOS capacitors
(``sg13_lv_nmos``, 0.3 um by 0.3 um) with the gate on the node and source and
drain on a plate line. A unit whose plate is at VSS is in inversion for the
whole integration and adds its full gate capacitance. A unit whose plate is at
VDD never forms a channel and adds only overlap, fringe and depletion
capacitance. The node with more capacitance falls more slowly, so the input
must favour it by a few millivolts before the two nodes cross the latch
threshold together.

Each row holds binary groups of 1, 2, 4, 8 and 16 units and one TRIMH unit,
with two dummy units at each end. On INTQ the twin of the TRIMH unit has its
plate tied to VDD, so it is always off. The trim code is offset binary,
u = TRIM + 16. Bit i of u turns the 2^i units on INTP on and their twins on
INTQ off, or the reverse, so every code has exactly 31 binary units on and
the load seen by the common mode does not depend on the code. INTP carries u
on units and INTQ 31 - u, a difference of 2u - 31 = 2 TRIM + 1 units. One TRIM
step is therefore two units, and the untrimmed code (TRIM = 0, TRIMH = 0)
leaves one unit more on INTP, which puts its trip point half a step positive.
TRIMH adds one unit on INTP. Together the six bits give 64 levels one unit
(half a step) apart, from -31 to +32 units, and a positive TRIM moves the trip
point up.

.. list-table:: Trim pins and plate lines
   :header-rows: 1

   * - Pin
     - Units on INTP and on INTQ
     - Plate lines
     - Pin high
   * - TRIM0 to TRIM3
     - 2^i each
     - PLP0 to PLP3, PLQ0 to PLQ3
     - INTP units on, INTQ units off
   * - TRIM4
     - 16 each
     - PLQ4, PLP4
     - INTQ units on, INTP units off (the sign bit)
   * - TRIMH
     - 1 on INTP
     - PLPH
     - INTP unit on

Each bit is driven by a chain of two inverters scaled with its group, the first
driving one plate line from the pin and the second driving the other plate line
from the first (StrongARM block, section Trim). TRIMH has one inverter.

What sets the step
------------------

The trip point sits where both nodes reach the latch threshold at the same
time, so a capacitance difference dC has to be matched by a current
difference of the same fraction. One unit therefore moves the trip point by
roughly (dC/C) x (I/gm) of the input pair. With the inputs held at
VCM = 0.7 V, I/gm grows with the overdrive, which is largest where the
threshold is lowest, and the contrast of a unit grows at the fast corners as
well. We therefore expect the smallest step at ss_cold and the largest at
ff_hot. The smallest step sets the range and the largest sets the residual
(duclay architecture, section Trim array and calibration, and Design review
of the first plan, findings 1 and 10).

Runs
----

Every run is on the block schematic that ``duclay.sizing`` gave on
2026-12-20 at commit 1fe086e (tail 2 x 8 um, input pair 8 um, unit 0.3 um by 0.3 um, drivers of
0.3 um nmos and pmos per unit). All runs are single-threaded ngspice as
sign-off runs it. The study decks under ``benches/study`` copy the trim
testbench and change only what the table says.

.. list-table::
   :header-rows: 1
   :widths: 6 64 30

   * - Run
     - Command
     - Date (UTC)
   * - A
     - ``signoff sim signoff/strongarm.toml trim --schematic -j 3``
     - 2026-12-20 21:12
   * - B
     - ``signoff sim benches/study/trimh.toml trimh --schematic --corner tt,ff_hot --at th=0,1 -j 3``
     - 2026-12-20 21:14
   * - C
     - ``.venv/bin/python benches/study/vdrop_netlist.py``, then
       ``signoff sim benches/study/vdrop.toml vdrop --schematic --at vdrop=0,0.2,0.3,0.4,0.5,0.6 -j 3``
     - 2026-12-20 21:50
   * - D
     - ``.venv/bin/python benches/study/vdrop_netlist.py --pullup 4``, then
       ``signoff sim benches/study/vdrop.toml vdrop --schematic -D pullup=4 --at vdrop=0,0.4 -j 2``
     - 2026-12-20 21:35
   * - E
     - ``.venv/bin/python benches/study/timing.py --corners tt,ss_cold --repeats 5``,
       on the decks of run A
     - 2026-12-20 22:04

Step and range
--------------

The trim bench searches the trip point at TRIM = 0, +15 and -16 and takes the
step as the span over 31 steps. The shift down is always about one step larger
than the shift up, because the untrimmed point sits half a step positive and
TRIM runs from -16 to +15.

.. list-table:: Trip points in mV, run A (signoff sim signoff/strongarm.toml trim --schematic, 2026-12-20)
   :header-rows: 1

   * - Corner
     - Untrimmed
     - TRIM = +15
     - TRIM = -16
     - Shift up
     - Shift down
     - Range
     - Step
     - Largest plate excursion
   * - tt
     - 2.45
     - 78.27
     - -78.31
     - 75.8
     - 80.8
     - 75.8
     - 5.05
     - 30.6 (PLQ0 to PLQ3)
   * - ss_hot
     - 2.33
     - 74.15
     - -74.20
     - 71.8
     - 76.5
     - 71.8
     - 4.79
     - 37.3 (PLQ0 to PLQ3)
   * - ss_cold
     - 1.54
     - 47.68
     - -47.61
     - 46.1
     - 49.1
     - 46.1
     - 3.07
     - 19.4 (PLP4)
   * - ff_hot
     - 3.59
     - 114.96
     - -115.00
     - 111.4
     - 118.6
     - 111.4
     - 7.42
     - 51.9 (PLP4)
   * - ff_cold
     - 2.72
     - 87.52
     - -87.55
     - 84.8
     - 90.3
     - 84.8
     - 5.65
     - 30.3 (PLQ0 to PLQ3)
   * - sf_cold
     - 1.74
     - 55.24
     - -55.27
     - 53.5
     - 57.0
     - 53.5
     - 3.56
     - 23.0 (PLQ0 to PLQ3)
   * - fs_cold
     - 2.22
     - 71.17
     - -71.21
     - 69.0
     - 73.4
     - 69.0
     - 4.59
     - 32.1 (PLQ0 to PLQ3)

As expected, ss_cold has the smallest step (3.07 mV) and ff_hot the largest
(7.42 mV). The range at ss_cold is 46.1 mV against the specification's
limit of at least 40 mV, and the step there is 15 % above the 2.67 mV that
the limit needs. From run A, 2026-12-20:

* step at tt over step at ss_cold (the slowest corner): 5.05 / 3.07 = 1.64
* largest over smallest step (ff_hot over ss_cold): 7.42 / 3.07 = 2.41

At ss_cold the latch is slow near the trip point. On trials within 0.03 mV of
the trip point Q is still between the rails 1.2 ns after the edge, and the
untrimmed trip point reads 0.125 mV lower after a decision for Q high than
after one for Q low (``hysteresis_mv``, run A). Every other corner shows at
most 0.03 mV.

Plate lines
-----------

The trim bench takes the excursion of every plate line as its largest
deviation from the starting value over the two decisions of the first
estimate, and keeps the largest over the four searches. Bits 0 to 3 have
identical excursions because each driver is scaled with its group.

.. list-table:: Plate excursion in mV, run A (signoff sim signoff/strongarm.toml trim --schematic, 2026-12-20)
   :header-rows: 1

   * - Corner
     - PLP0 to PLP3
     - PLP4
     - PLPH
     - PLQ0 to PLQ3
     - PLQ4
   * - tt
     - 28.2
     - 30.1
     - 21.4
     - 30.6
     - 28.4
   * - ss_hot
     - 32.2
     - 36.0
     - 23.9
     - 37.3
     - 34.1
   * - ss_cold
     - 17.4
     - 19.4
     - 14.5
     - 19.4
     - 17.7
   * - ff_hot
     - 47.4
     - 51.9
     - 28.8
     - 51.9
     - 48.8
   * - ff_cold
     - 28.1
     - 29.9
     - 19.1
     - 30.3
     - 28.4
   * - sf_cold
     - 20.4
     - 22.8
     - 14.8
     - 23.0
     - 20.8
   * - fs_cold
     - 28.0
     - 30.7
     - 23.0
     - 32.1
     - 29.2

The lines driven by the second inverter of a chain (PLQ0 to PLQ3 and PLP4)
swing the most. We think this is because that inverter's input is the first
plate line, which itself moves. At ff_hot they reach 51.9 mV, just over the 50 mV that the
drivers are sized for (duclay architecture, section Trim array and
calibration).

TRIMH
-----

Run B repeats the search at TRIM = -1, 0 and +1 with TRIMH clear and set. We
ran it at tt and at ff_hot, the corner with the largest step.

.. list-table:: Trip points in mV, run B (signoff sim benches/study/trimh.toml trimh --schematic --corner tt,ff_hot --at th=0,1, 2026-12-20)
   :header-rows: 1

   * - Corner
     - TRIMH
     - TRIM = -1
     - TRIM = 0
     - TRIM = +1
   * - tt
     - 0
     - -2.474
     - 2.446
     - 7.332
   * - tt
     - 1
     - -0.020
     - 4.847
     - 9.712
   * - ff_hot
     - 0
     - -3.619
     - 3.589
     - 10.753
   * - ff_hot
     - 1
     - -0.005
     - 7.088
     - 14.231

At TRIM = 0, TRIMH moves the trip point by 2.40 mV at tt and 3.50 mV at
ff_hot. The local step about TRIM = 0 (half the span from -1 to +1) is
4.90 mV at tt and 7.19 mV at ff_hot, so TRIMH is 0.49 of a step at both
corners, as designed. TRIM = -1 with TRIMH set is the balanced code, and its
trip point is within 0.02 mV of zero. The local step at ff_hot is 3 % below
the 7.42 mV average of run A, because the steps near the ends of the range
are larger. The six levels of run B at ff_hot are 3.48 to 3.67 mV apart.

Residual
--------

The calibration should leave a part at the trim level whose trip point is
nearest to zero. With five bits the trip points of neighbouring levels are one
step apart, so the nearer of the two levels that bracket zero is at most half
a step away. With TRIMH they are half a step apart and the nearer level is at
most a quarter step away. A wrong choice between the two bracketing levels
leaves the part at the farther one, which is at least half and at most one
level spacing away. This is the choice that the bracket votes of the
calibration make (Design review of the first plan, finding 9).

.. list-table:: Worst residual in mV from the step of run A (signoff sim signoff/strongarm.toml trim --schematic, 2026-12-20)
   :header-rows: 1

   * - Corner
     - Step
     - Five bits, nearer level
     - Five bits, farther level
     - With TRIMH, nearer level
     - With TRIMH, farther level
   * - tt
     - 5.05
     - 2.53
     - 5.05
     - 1.26
     - 2.53
   * - ss_hot
     - 4.79
     - 2.39
     - 4.79
     - 1.20
     - 2.39
   * - ss_cold
     - 3.07
     - 1.54
     - 3.07
     - 0.77
     - 1.54
   * - ff_hot
     - 7.42
     - 3.71
     - 7.42
     - 1.85
     - 3.71
   * - ff_cold
     - 5.65
     - 2.82
     - 5.65
     - 1.41
     - 2.82
   * - sf_cold
     - 3.56
     - 1.78
     - 3.56
     - 0.89
     - 1.78
   * - fs_cold
     - 4.59
     - 2.30
     - 4.59
     - 1.15
     - 2.30

The specification allows a residual of at most 1.5 mV. Five bits alone miss it
at every corner, narrowly at ss_cold (1.54 mV) and by 2.2 mV at ff_hot. With
TRIMH the nearer level meets it at six corners, with ff_cold closest at
1.41 mV, and misses at ff_hot by 0.35 mV. From the level spacing of run B
about TRIM = 0 the worst nearer level at ff_hot is 1.83 mV, so the miss does
not come from the averaging of the step. A wrong bracket choice at ff_hot
costs 1.85 to 3.71 mV and misses the limit in every case. These are
deterministic bounds without noise. Noise and the vote counts of the
calibration come on top and are the subject of the calibration bench.

Plates off below VDD
--------------------

To bring the steps of the corners closer together we tried holding the off
plates a fixed drop below VDD. An off unit then starts the integration with
its gate vdrop above its plate and is weakly inverted for part of it. At
the fast corners, where the threshold is low, that takes away more of the
contrast than at the slow corners, and this is the corner spread we want to
remove.

``benches/study/vdrop_netlist.py`` writes a variant of the schematic in which
the pull-ups of every plate driver and the plate of the always-off TRIMH twin
go to a port VPL, and ``benches/study/vdrop.sp`` feeds VPL from an ideal
source at VDD - vdrop. The ideal source is for the study only and can never
enter the block. Because the first estimate of the search misses by up to
50 mV once the plates move, the study bench bisects a window of 128 mV
either side of the estimate in 13 steps (``benches/study/trip_search_wide.inc``).
At vdrop = 0 run C gives the step of run A at every corner within 0.0002 mV.

.. list-table:: Step in mV with the off plates at VDD - vdrop, run C (signoff sim benches/study/vdrop.toml vdrop --schematic, 2026-12-20)
   :header-rows: 1

   * - vdrop
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
     - sf_cold
     - fs_cold
     - tt / ss_cold
     - Largest / smallest
     - Smallest range
     - Largest plate excursion
   * - 0
     - 5.05
     - 4.79
     - 3.07
     - 7.42
     - 5.65
     - 3.56
     - 4.59
     - 1.64
     - 2.41
     - 46.1
     - 52
   * - 0.2 V
     - 4.98
     - 4.73
     - 3.03
     - 7.28
     - 5.55
     - 3.51
     - 4.54
     - 1.64
     - 2.40
     - 45.5
     - 62
   * - 0.3 V
     - 4.94
     - 4.71
     - 3.04
     - 6.99
     - 5.50
     - 3.49
     - 4.57
     - 1.62
     - 2.30
     - 45.7
     - 79
   * - 0.4 V
     - 4.82
     - 4.58
     - 3.24
     - 6.28
     - 5.32
     - 3.48
     - 4.65
     - 1.49
     - 1.94
     - 48.6
     - 223
   * - 0.5 V
     - 4.40
     - 4.16
     - failed
     - 5.36
     - 4.72
     - 3.39
     - failed
     -
     -
     -
     - 281
   * - 0.6 V
     - 3.83
     - 3.35
     - failed
     - 4.44
     - 4.04
     - failed
     - failed
     -
     -
     -
     - 413

The pull-ups of the present drivers lose much of their overdrive once their
source sits at VDD - vdrop, so the off plates are held only loosely and move
by up to 223 mV at vdrop = 0.4 V (fs_cold). From 0.5 V on, some searches no
longer give a result. At 0.5 V the untrimmed trip point at ss_cold depends on
the last decision by 0.84 mV, and at fs_cold the trip point at TRIM = +15 lies
outside even the wide window. At 0.6 V sf_cold fails as well. Part of the gain at 0.4 V comes from that bounce,
because the step at ss_cold rises from 3.07 to 3.24 mV. Run D therefore makes
the pull-ups four times wider.

.. list-table:: Step in mV with four times wider pull-ups, run D (signoff sim benches/study/vdrop.toml vdrop --schematic -D pullup=4, 2026-12-20)
   :header-rows: 1

   * - vdrop
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
     - sf_cold
     - fs_cold
     - tt / ss_cold
     - Largest / smallest
     - Smallest range
     - Largest plate excursion
   * - 0
     - 5.02
     - 4.74
     - 3.06
     - 7.34
     - 5.62
     - 3.55
     - 4.56
     - 1.64
     - 2.40
     - 46.0
     - 50
   * - 0.4 V
     - 4.71
     - 4.33
     - 2.95
     - 6.15
     - 5.25
     - 3.38
     - 4.26
     - 1.60
     - 2.09
     - 44.3
     - 98

With plates that hold better, a drop of 0.4 V takes the spread from 2.40 to
2.09 and the tt to ss_cold ratio from 1.64 to 1.60. It helps, but not enough.
The largest step is still 6.15 mV at ff_hot, so the nearer level with TRIMH
can be 1.54 mV away, and the range at ss_cold falls to 44.3 mV. On chip the
off level would need its own rail that follows VDD from 1.08 to 1.32 V with a
fixed drop and takes the channel charge of the weakly inverted off units
every cycle. That means a regulator with its own bias current and decoupling
capacitance inside a block that has 250 um2 for everything, and drivers
larger still, since even four times wider pull-ups let the plates move by
up to 98 mV. Any noise on that rail reaches INTP and INTQ through the off
units, and the two nodes carry different numbers of them at every code but
the balanced one, so part of it appears at the input. We do not take the
off-plate drop into the block.

Run time
--------

The CI budget is kept in CPU seconds (Design review of the first plan,
finding 3). Run E takes the decks that sign-off wrote for run A and times them
in ngspice with the same start-up file (``set num_threads=1``). One period is the
difference between a transient of 24 periods and one of 8, over 16, with the
input alternating every period. One search is the difference between decks
that search the untrimmed trip point three times and once, over two. A search
is the operating point, the two transients of the first estimate and ten
bisection trials, each trial a transient of 4.98 ns (the conditioning
decision and the trial decision) after a reset. One offset sample is one
ngspice start and one search. The machine was shared with other sessions
while run E ran, so the user time of the same deck varies, and the table gives
the median and the range of five repeats.

.. list-table:: CPU seconds, median and range of five repeats, run E (benches/study/timing.py, 2026-12-20)
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - Planning figure
   * - one ngspice start (kit models and netlist, no analysis)
     - 0.33 (0.31 to 0.42)
     - 0.47 (0.28 to 0.58)
     - 0.8
   * - one clock period
     - 0.36 (0.29 to 0.42)
     - 0.34 (0.23 to 0.47)
     - 0.9
   * - one bench trial (two periods after a reset), a twelfth of a search
     - 0.80 (0.65 to 1.05)
     - 0.96 (0.87 to 1.03)
     - 1.8
   * - one offset sample (a start and one search)
     - 9.7 (8.6 to 12.5)
     - 11.9 (9.4 to 12.3)
     - 22.4
   * - one trim run (a start and four searches), one repeat
     - 41.5
     - 38.6
     - 87.2

The planning figures are those of the duclay architecture, section Run time
(0.9 CPU s a period and 0.8 CPU s a start), applied to the same number of
periods. On the schematic the block costs less than half of that. The trim
runs at the other corners took 38.0 s (ss_hot), 45.2 s (ff_hot), 43.0 s
(ff_cold), 46.1 s (sf_cold) and 44.8 s (fs_cold), 297 CPU s for all seven.

For CI on a machine with two cores this gives two estimates, before
extraction:

* The offset row runs 40 samples at tt, 40 x 9.7 s or about 6.5 CPU minutes,
  so about 3.2 minutes on two cores. The planning figures give 15 CPU
  minutes.
* The trim row runs seven corners, 297 CPU s or about 5 CPU minutes, and
  takes about 3 minutes on two cores, because one core gets four of the seven
  runs. The planning figures give 10 CPU minutes.

The project's own row at ff_hot adds another 40 offset samples, which run E
did not time. The extracted block has more nodes and costs more a period,
so these figures are a lower bound. Timed on the layout, every finger of the
extraction is its own device and one time step costs about 3.5 times the
schematic's; the block's sign-off takes 56 CPU minutes (``doc/strongarm.rst``,
Results).

Trim mode in operation
----------------------

At the time of run A the block ran with TRIM[4:0] and TRIMH. The calibration searches TRIMH
after TRIM[0] as a sixth, half-weight bit and leaves it at its found value in
operation. Five bits alone would leave up to half a step, which is more than
1.5 mV at every corner (1.54 mV at ss_cold, 3.71 mV at ff_hot), and with the
off-plate drop the largest step was still 6.15 mV. TRIMH halves the level spacing. It is
0.49 of a step at tt and ff_hot (run B), and it brings the nearer level within
1.5 mV at six of the seven corners.

At ff_hot this mode still leaves up to 1.85 mV (a quarter of 7.42 mV, run A),
so the residual row cannot be met there with TRIM and TRIMH alone. Meeting it
needs levels a quarter step apart, as the quarter-step element TRIMQ of the
architecture gives, which would bring the worst nearer level to 0.93 mV at
ff_hot. The other way is a step of at most 6.0 mV at ff_hot while ss_cold
keeps at least 2.67 mV, a spread of at most 2.25 against the 2.41 measured.
Neither TRIMQ nor such a spread was in the schematic of run A. The trim
closure below adds TRIMQ and sizes the unit, the core and the fine elements
together, and with TRIMQ the block runs with TRIM[4:0], TRIMH and TRIMQ, the
two fine bits searched after TRIM[0] and kept in operation.

Trim closure
------------

With TRIMQ the calibration levels are a quarter step apart, so the residual
no longer decides the unit. What is left is a core and a unit that hold the
trim range, the decision time and the energy together, and these have to be
sized with both full arrays in place, because the arrays are a large part of
the load on INTP and INTQ and of the charge switched every cycle (duclay
architecture, section Trim array and calibration). Each candidate is a set of
``duclay.sizing`` targets in ``benches/study/candidates.py``, which writes the
whole block schematic for it: both arrays of 32 units, the TRIMH unit and the
TRIMQ element with their twins on INTQ, plate drivers of 0.4 um nmos and pmos
per unit, and the SR latch with its buffers, all as ``duclay.sizing`` gives
them at commit d42e718. Run F puts every candidate through the product's trim,
decision and energy benches at all seven corners.

We started from the three sizings probed for the architecture, of which
probe_tail16 is the current sizing. A wider input pair leaves more difference
on INTP and INTQ when regeneration starts, so pair16 and pair16_tail8 double
it to 16 um. small_unit shortens the unit to 0.25 um and halves the tail, the
cross-coupled pairs and the output precharge to save energy. The other four
use units at the kit's smallest width of 0.15 um. The overlap and fringe
capacitance, which does not switch, scales with the width, and the channel,
which does, scales with the area, so a narrow unit gives the same step for
less capacitance on the integrating nodes. narrow_unit keeps the current core.
narrow_unit_tail8 halves the tail and all four precharge devices for energy,
and narrow_unit_lean also narrows the cross-coupled pairs to 1.5 um.
narrow_unit_pair16 goes for the decision time with a 16 um pair, 4 um cross-
coupled pairs and a 0.5 um output precharge. For the narrow units we set the
length of the TRIMQ element for half a unit's contrast from the device table
of ``duclay.sizing``.

.. list-table:: Runs of the trim closure
   :header-rows: 1
   :widths: 6 64 30

   * - Run
     - Command
     - Date (UTC)
   * - F
     - ``signoff sim benches/study/candidate.toml BENCH --schematic -D candidate=NAME -j 1``
       for BENCH trim, decision and energy and each candidate, started by
       ``.venv/bin/python benches/study/closure.py run NAME ...`` after
       ``.venv/bin/python benches/study/candidates.py``
     - 2026-12-20 22:55 to 23:37
   * - G
     - ``.venv/bin/python benches/study/outputs.py NAME CORNER ...``, on the
       decision decks of run F
     - 2026-12-20 23:35
   * - H
     - ``signoff sim benches/study/seeded.toml BENCH --schematic -D candidate=NAME --corner CORNER --at guess=STEP -j 1``
     - 2026-12-20 23:28 to 23:34
   * - I
     - ``signoff sim benches/study/candidate.toml fine --schematic -D candidate=narrow_unit_lean --corner ss_cold,ff_hot --at tq=0,1 -j 2``
     - 2026-12-20 23:29

Each of the 30 signoff sim runs of run F ran its seven corners one after the
other. A trim run took 4.9 to 6.4 minutes, a decision run 4.9 to 6.5 and an
energy run 0.7 to 1.1, so a candidate took 11 to 14 minutes, with up to six
runs at a time on a shared machine. ``benches/study/closure.py table NAME ...``
reads the figures back from the runs.

.. list-table:: Candidates with both full arrays, run F (signoff sim benches/study/candidate.toml, 2026-12-20)
   :header-rows: 1

   * - Candidate
     - Pair (um)
     - Tail (um)
     - Unit (um)
     - Step at ss_cold (mV)
     - Step at ff_hot (mV)
     - Smallest range (mV)
     - Decision time, worst (ps)
     - Decision time at ss_cold (ps)
     - Energy at ff_hot (fJ)
     - Energy at ff_cold (fJ)
     - Largest plate excursion (mV)
   * - probe_tail4
     - 8
     - 2 x 2
     - 0.5 x 0.13
     - +1.07
     - +2.75
     - 16.1 (ss_cold)
     - 873 (ss_cold)
     - 873
     - 225.9
     - 215.7
     - 23.2 (ff_hot)
   * - probe_tail8
     - 8
     - 2 x 4
     - 0.3 x 0.3
     - +2.88
     - +6.77
     - 43.2 (ss_cold)
     - 799 (ss_cold)
     - 799
     - 234.3
     - 220.9
     - 31.7 (ff_hot)
   * - probe_tail16 (current)
     - 8
     - 2 x 8
     - 0.3 x 0.3
     - +3.03
     - +7.38
     - 45.6 (ss_cold)
     - 764 (ss_cold)
     - 764
     - 245.7
     - 230.9
     - 39.9 (ff_hot)
   * - pair16
     - 16
     - 2 x 8
     - 0.3 x 0.3
     - +2.47
     - +5.85
     - 37.0 (ss_cold)
     - 669 (ss_cold)
     - 669
     - 275.6
     - 257.8
     - 53.9 (ff_hot)
   * - pair16_tail8
     - 16
     - 2 x 4
     - 0.3 x 0.3
     - +2.28
     - +5.24
     - 34.2 (ss_cold)
     - 704 (ss_cold)
     - 704
     - 262.9
     - 247.3
     - 39.9 (ff_hot)
   * - small_unit
     - 8
     - 2 x 4
     - 0.3 x 0.25
     - +2.46
     - +6.01
     - 36.9 (ss_cold)
     - 819 (ss_cold)
     - 819
     - 213.5
     - 201.6
     - 30.2 (ff_hot)
   * - narrow_unit
     - 8
     - 2 x 8
     - 0.15 x 0.45
     - +3.43
     - +8.19
     - 51.4 (ss_cold)
     - 738 (ss_cold)
     - 738
     - 221.5
     - 206.0
     - 38.4 (ff_hot)
   * - narrow_unit_tail8
     - 8
     - 2 x 4
     - 0.15 x 0.4
     - +2.96
     - +7.16
     - 44.4 (ss_cold)
     - 769 (ss_cold)
     - 769
     - 200.1
     - 185.9
     - 30.6 (ff_hot)
   * - narrow_unit_lean
     - 8
     - 2 x 4
     - 0.15 x 0.4
     - +3.06
     - +7.33
     - 45.9 (ss_cold)
     - 764 (ss_cold)
     - 764
     - 194.1
     - 181.0
     - 30.9 (ff_hot)
   * - narrow_unit_pair16
     - 16
     - 2 x 8
     - 0.15 x 0.6
     - +3.15
     - +7.43
     - 47.3 (ss_cold)
     - 708 (ss_cold)
     - 708
     - 286.7
     - 264.0
     - 55.5 (ff_hot)

The step is signed, positive where a positive TRIM moves the trip point up,
and it is positive at every corner for every candidate. The range and the
decision time are the worst over untrimmed and both ends of TRIM. For every
candidate the smallest step, the smallest range and the slowest decision are
at ss_cold, and the largest step, the largest energy and the largest plate
excursion are at ff_hot. The step at ff_hot is 2.30 to 2.56 times the step
at ss_cold, so no sizing here changes the spread.

The current sizing reads a little differently from run A and the product's
decision and energy runs, because it now carries the TRIMQ element and 0.4 um
drivers. Its range at ss_cold is 45.6 mV (46.1 mV in run A), its decision time
at ss_cold is 764 ps against 759 ps, its energy at ff_hot is 245.7 fJ against
244 fJ (``signoff sim signoff/strongarm.toml decision --schematic`` and
``energy --schematic``, 2026-12-20), and its largest plate excursion has come
down from 51.9 to 39.9 mV.

Margins
~~~~~~~

Each margin is the distance from the worst corner to the limit, negative
where the limit is missed. The plate excursion is held to the 50 mV that the
drivers are sized for.

.. list-table:: Margins against the limits, run F (signoff sim benches/study/candidate.toml, 2026-12-20)
   :header-rows: 1

   * - Candidate
     - Range, at least 40 mV
     - Decision time, at most 500 ps
     - Energy, at most 200 fJ
     - Plate excursion, at most 50 mV
   * - probe_tail4
     - -23.9 mV
     - -373 ps
     - -25.9 fJ
     - +26.8 mV
   * - probe_tail8
     - +3.2 mV
     - -299 ps
     - -34.3 fJ
     - +18.3 mV
   * - probe_tail16 (current)
     - +5.6 mV
     - -264 ps
     - -45.7 fJ
     - +10.1 mV
   * - pair16
     - -3.0 mV
     - -169 ps
     - -75.6 fJ
     - -3.9 mV
   * - pair16_tail8
     - -5.8 mV
     - -204 ps
     - -62.9 fJ
     - +10.1 mV
   * - small_unit
     - -3.1 mV
     - -319 ps
     - -13.5 fJ
     - +19.8 mV
   * - narrow_unit
     - +11.4 mV
     - -238 ps
     - -21.5 fJ
     - +11.6 mV
   * - narrow_unit_tail8
     - +4.4 mV
     - -269 ps
     - -0.1 fJ
     - +19.4 mV
   * - narrow_unit_lean
     - +5.9 mV
     - -264 ps
     - +5.9 fJ
     - +19.1 mV
   * - narrow_unit_pair16
     - +7.3 mV
     - -208 ps
     - -86.7 fJ
     - -5.5 mV

Choice
~~~~~~

No candidate holds the decision time, so no candidate holds range, decision
time and energy together. The best figure of each row comes from a different
candidate: 51.4 mV of range from narrow_unit, 669 ps from pair16 and 194.1 fJ
from narrow_unit_lean. The fastest candidate misses 500 ps by 169 ps and
misses the range and the energy as well.

narrow_unit_lean comes nearest. It holds the range by 5.9 mV and the energy by
5.9 fJ, keeps its plates 19.1 mV inside 50 mV, and takes 764 ps at ss_cold,
the same as the current sizing and 264 ps over the limit. Compared with the
current sizing it saves 51.6 fJ at ff_hot for the same range. The block now
uses it: the defaults of ``duclay.sizing`` are its targets, and the
decision-time row stays open on the pending list with its figure. Its
cross-coupled pairs are narrower than those the latch factor was first fitted
on, so the offset was run again on it (``signoff sim signoff/strongarm.toml
offset --schematic --samples 40``, 2026-12-20). It gave 5.73 mV at tt and
6.19 mV at ff_hot against 5.59 and 5.90 mV before, and the latch factor is now
1.045. Noise was not run.

Beyond the current sizing the table holds nine recorded attempts, and none of
them holds the decision time. The records are run F for each candidate and
run H for the ss_hot and tt corners named below. Sizing the
core and the unit alone does not close the decision time.

Residual budget of the chosen sizing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With TRIMH and TRIMQ each step holds four levels, at 0, q, h and h + q (q the
TRIMQ shift, h the TRIMH shift), so the gaps are q, h - q, q and s - h - q.
The nearer of the two levels that bracket the trip point is at most half the
widest gap away, and the farther one at most the widest gap.
``duclay.trim_budget`` takes the step from the trim bench and the two shifts
at TRIM = 0 from run J.

.. list-table:: Runs of the budget
   :header-rows: 1
   :widths: 6 64 30

   * - Run
     - Command
     - Date (UTC)
   * - J
     - ``signoff sim benches/study/candidate.toml fine --schematic -D candidate=narrow_unit_lean --at th=0,1 --at tq=0,1 -j 4 --out build/study/narrow_unit_lean/fine``
     - 2026-12-20 23:50
   * - K
     - ``signoff run signoff/strongarm.toml`` on the block with the
       narrow-unit sizing, then ``.venv/bin/python -m duclay.trim_budget
       build/signoff/strongarm build/study/narrow_unit_lean/fine``
     - 2026-12-20 23:56

.. list-table:: Budget in mV, runs J and K (duclay.trim_budget, 2026-12-20)
   :header-rows: 1

   * - Corner
     - Step
     - TRIMH
     - TRIMQ
     - TRIMH / step
     - TRIMQ / step
     - Widest gap
     - Nearer level
     - Farther level
   * - tt
     - 5.10
     - 2.40
     - 1.22
     - 0.470
     - 0.239
     - 1.48
     - 0.74
     - 1.48
   * - ss_hot
     - 4.69
     - 2.25
     - 1.09
     - 0.479
     - 0.232
     - 1.36
     - 0.68
     - 1.36
   * - ss_cold
     - 3.06
     - 1.49
     - 0.72
     - 0.486
     - 0.236
     - 0.85
     - 0.43
     - 0.85
   * - ff_hot
     - 7.33
     - 3.43
     - 1.82
     - 0.469
     - 0.249
     - 2.07
     - 1.03
     - 2.07
   * - ff_cold
     - 5.70
     - 2.68
     - 1.41
     - 0.470
     - 0.248
     - 1.60
     - 0.80
     - 1.60
   * - sf_cold
     - 3.60
     - 1.71
     - 0.82
     - 0.475
     - 0.227
     - 1.07
     - 0.54
     - 1.07
   * - fs_cold
     - 4.65
     - 2.18
     - 1.10
     - 0.470
     - 0.237
     - 1.36
     - 0.68
     - 1.36

TRIMQ is 0.23 to 0.25 of a step at every corner, inside the 0.2 to 0.3 it is
sized for. The largest step is at ff_hot, and there the nearer level is at
most 1.03 mV away, just over the 1.0 mV we aimed for and inside the residual
row's 1.5 mV. The farther level can be 2.07 mV away at ff_hot and 1.60 mV at
ff_cold, so the calibration must keep the nearer level at those two corners.
The widest gap is the last one, s - h - q, because TRIMH moves the trip point
by only 0.47 of a step. A TRIMH element a little longer than a unit would even
the gaps and bring the nearer level at ff_hot to about 0.92 mV. That was not
tried here.

Where the decision time goes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run G repeats decision decks of run F with two more measures after each
delay: the time from the clock edge to the falling output (OUTN for Q rising,
OUTP for QB rising) at half the supply, and to SET or RESET at half the
supply. The delays to Q and QB are the same as in run F. Each range is over
the six measured decisions.

.. list-table:: Decision time split in ps, run G (benches/study/outputs.py on the decks of run F, 2026-12-20)
   :header-rows: 1

   * - Candidate and corner
     - CLK to falling output
     - CLK to SET or RESET
     - CLK to Q or QB
     - Architecture's probe
   * - probe_tail16, ss_cold
     - 336 to 343
     - 603 to 629
     - 738 to 764
     - 329
   * - probe_tail8, ss_cold
     - 383 to 390
     - 637 to 664
     - 773 to 799
     - 369
   * - probe_tail4, ss_cold
     - 479 to 487
     - 714 to 737
     - 849 to 873
     - 471
   * - narrow_unit_lean, ss_cold
     - 309 to 314
     - 605 to 628
     - 741 to 764
     -
   * - probe_tail16, tt
     - 172 to 180
     - 264 to 279
     - 350 to 363
     -
   * - probe_tail4, tt
     - 259 to 260
     - 345
     - 430 to 431
     -

The decision times of the architecture's probes (duclay architecture, section
Trim array and calibration) are 2 to 6 % below the time to the falling output
at half the supply, and about 400 ps short of the time to Q. We take them to
have been measured to OUTP or OUTN at half VDD. OUTP and OUTN fall
together through the common-mode phase, so the falling output reaches half
the supply before the outputs have split by much, and the decision is not made
there. At ss_cold the regeneration from that point to SET or RESET takes
another 260 to 290 ps, because the outputs sit near 0.55 V, where the
cross-coupled devices are barely on at 1.08 V and -40 C. The NOR latch and the
output buffer then take about 135 ps. Even before the NOR latch, the current
core and its input inverters reach SET after 603 to 629 ps, well over 500 ps. narrow_unit_lean reaches half
the supply about 28 ps sooner than the current sizing, but its narrower latch
regenerates more slowly and it reaches SET at the same time.

Searches seeded from the step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On three candidates the first estimate of the search, as the product's benches
had it then, missed the trip point at TRIM = -16 by more than the 24 mV half
window, at ss_hot for
narrow_unit_tail8, narrow_unit_lean and narrow_unit_pair16 and at tt for
narrow_unit_pair16, so ``benches/trip.py`` refused the trim figures and the
decision time there. ``benches/study/seeded.toml`` runs the same benches with
the window centred on guess x (TRIM + 1/2), where guess is the expected step
(``benches/study/trip_search_seeded.inc``), with the same window, ten steps
and checks. On the current sizing at ss_hot it gives a range of 71.02 mV and a
decision time of 525.8 ps against 71.06 mV and 525.7 ps from run F. Run H
gives these corners of the three candidates with guesses of 4.7 to 5.2 mV.
None of them is the worst corner of any column. The product's search has since
been changed so that such a miss no longer stops it. A first estimate beyond
150 mV is dropped, a refined estimate more than the half window from the first
is dropped, and while every trial of a round of ten falls on one side the
window moves by its own width that way, up to three times. On narrow_unit_lean
at ss_hot the search then found the trip point at TRIM = -16 in its third
window and gave a range of 70.3 mV, as run H did (``signoff sim
benches/study/candidate.toml trim --schematic -D candidate=narrow_unit_lean
--corner ss_hot``, 2026-12-20).

.. list-table:: Corners from run H (signoff sim benches/study/seeded.toml, 2026-12-20)
   :header-rows: 1

   * - Candidate and corner
     - Step (mV)
     - Range (mV)
     - Decision time (ps)
     - Largest plate excursion (mV)
   * - narrow_unit_tail8, ss_hot
     - +4.56
     - 68.3
     - 525
     - 20.4
   * - narrow_unit_lean, ss_hot
     - +4.69
     - 70.3
     - 529
     - 20.7
   * - narrow_unit_pair16, tt
     - +5.22
     - 78.4
     - 314
     - 34.1
   * - narrow_unit_pair16, ss_hot
     - +4.88
     - 73.3
     - 477
     - 38.2

At ss_cold the bench refused the trim figures of probe_tail4 and small_unit
because of the search after a decision for Q high. On probe_tail4 Q was still
between the rails at a trial 0.07 mV from the trip point, and on small_unit
the trip point after Q high was 0.28 mV below the one after Q low, over the
0.2 mV the bench allows. For these two the range, step and plate excursion at
ss_cold come from the three searches after Q low in the same run, which
closed normally. small_unit's hysteresis would rule it out even if its range
were met.

TRIMQ on a narrow unit
~~~~~~~~~~~~~~~~~~~~~~

Run I searches the trip points at TRIM = -1, 0 and +1 on narrow_unit_lean
with TRIMQ clear and set.

.. list-table:: Trip points in mV on narrow_unit_lean, run I (signoff sim benches/study/candidate.toml fine, 2026-12-20)
   :header-rows: 1

   * - Corner
     - TRIMQ
     - TRIM = -1
     - TRIM = 0
     - TRIM = +1
   * - ss_cold
     - 0
     - -1.479
     - 1.530
     - 4.537
   * - ss_cold
     - 1
     - -0.733
     - 2.252
     - 5.235
   * - ff_hot
     - 0
     - -3.560
     - 3.535
     - 10.588
   * - ff_hot
     - 1
     - -1.704
     - 5.359
     - 12.375

TRIMQ moves the trip point by 0.70 to 0.75 mV at ss_cold, where the local
step is 3.01 mV, and by 1.79 to 1.86 mV at ff_hot, where it is 7.07 mV. That
is 0.23 to 0.26 of a step, so the 0.15 um by 0.24 um element works as a
quarter step. With levels a quarter of the largest step (7.33 mV at ff_hot)
apart, the nearer level would be within about 0.9 mV. TRIMH was not searched
on this candidate.

Not run
~~~~~~~

Every figure of the trim closure is from the schematic. The offset, noise,
residual and kickback rows were not run on any candidate. No layout of a 0.15 um unit row has been drawn,
so its area and the wiring it adds to INTP and INTQ are not known.
