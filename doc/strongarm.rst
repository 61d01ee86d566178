StrongARM block
===============

``strongarm`` is a StrongARM sense amplifier with an SR latch and a 5-bit
signed offset trim on its integrating nodes. While CLK is low the four inner
nodes are precharged to VDD. When CLK rises, the input pair discharges INTP
and INTQ at rates set by INP and INN, the NMOS cross-coupled pair joins in once
the nodes are about one threshold down, and the PMOS pair completes the
regeneration of OUTP and OUTN. The output that falls sets or resets the latch,
which holds Q for the rest of the period. Q is high when INP is above INN after
trim.

The schematic is ``duclay/templates/strongarm.spice.j2``, filled from
``duclay.sizing``, and ``make`` writes it to ``build/netlist/strongarm.spice``.
The core (M0 to M10) is laid out as its own cell, ``strongarm_core``, and the
whole block as ``strongarm`` (see Block layout below). Sign-off still judges
the specification on the schematic, for the reasons given there.

Devices
-------

The sizes below are those that ``duclay.sizing`` gives at this commit. All
transistors are 1.2 V devices with a 0.13 um gate unless the table says
otherwise.

.. list-table::
   :header-rows: 1

   * - Device
     - Net names
     - Size
   * - M0a, M0b (tail halves)
     - TAIL, CLK
     - nmos, 4 um each
   * - M1, M2 (input pair)
     - INTP, INTQ
     - nmos, 8 um in 8 fingers
   * - M3, M4 (NMOS cross-coupled pair)
     - OUTN over INTP, OUTP over INTQ
     - nmos, 1.5 um
   * - M5, M6 (PMOS cross-coupled pair)
     - OUTN, OUTP
     - pmos, 1.5 um
   * - M7 to M10 (precharge)
     - OUTN, OUTP, INTP, INTQ
     - pmos, 0.5 um
   * - trim units
     - gate on INTP or INTQ, source and drain on a plate line
     - nmos, 0.15 um by 0.4 um
   * - TRIMQ element and its twin
     - gate on INTP or INTQ, plate PLPQ or VDD
     - nmos, 0.15 um by 0.24 um
   * - plate drivers
     - PLP0 to PLP4, PLPH, PLPQ, PLQ0 to PLQ4
     - 0.4 um nmos and pmos for each unit they drive
   * - latch inverters, NOR latch, output buffers
     - SET, RESET, LQ, LQB, Q, QB
     - nmos 0.5, 1 and 1 um, pmos 1, 2 and 2 um

The pair width comes from the Pelgrom term. ``duclay.sizing`` reads the
threshold and current-factor mismatch of ``sg13_lv_nmos`` from the PDK's MOS
mismatch library, takes Id/gm of the pair at the start of integration from
its device table, and rounds the width up to whole ABBA units of 1 um
fingers. The latch factor of 1.045, which covers M3 to M6, is fitted to the
40-sample Monte Carlo of the offset bench.

Core layout
-----------

``strongarm_core`` holds M0 to M10 with the sizes of ``duclay.sizing``, built
by ``duclay.blocks.core`` from the primitives. It is symmetric about its
vertical axis, with the P-side devices (those on INTP and OUTN) left of it and
the Q-side devices right of it. From the bottom up it holds:

* the tail halves in one row (``ddAAAAAAAABBBBBBBBdd``, M0a left and M0b
  right) and the input pair as two rows ABBAABBA over BAABBAAB, inside a
  substrate ring;
* the nmos cross-coupled pair M3/M4 in a second substrate ring that stands on
  the top side of the first;
* the pmos cross-coupled pair M5/M6 and, above it, the precharge half rows
  (M9 and M7 left, their mirror images M10 and M8 right) inside an n-well ring,
  whose well keeps ``NW_d`` from the p+ ring below.

Metal3 columns join the groups, each mirrored about the axis. INTP runs from
the pair's drain tracks to the sources of M3 and the drain of M9, OUTN from the
drains of M3 and M5 to the drain of M7, TAIL from the tail's drains to the
pair's Metal4 source strap beside the axis, and CLK from the tail gates to the
precharge gates just outside the pair.

The input pair is point-symmetric, while everything around it is mirrored
about the axis, so the wiring near it was placed with the extraction in hand.
A TAIL column beside the pair's drain connectors ran along DA and DB for
unequal lengths and gave INTP 0.9 % more capacitance than INTQ. The TAIL
columns therefore sit next to the axis, each of the pair's Metal3 connectors
spans the tracks of its own net and its twin's so that the two are mirror
images, and the tail row is turned so that its VSS track, not CLK, lies under
the pair's bottom gate tracks. With the last change CLK couples 1.49 fF to INP
and 1.48 fF to INN, where before it was 1.78 fF and 1.48 fF. The sources and dummy gates go out to the rings on
Metal2. The ports are labelled on Metal3 (CLK, INP, INN, INTP, INTQ, OUTP,
OUTN) and on the rings' Metal1 (VSS, VDD).

The layout rows have dummy fingers whose diffusion is on INTP, INTQ, OUTN or
OUTP, for example the input pair's end dummies on its drains. They are real
devices, so the core's schematic (``duclay/templates/strongarm_core.spice.j2``)
lists them after M10, and LVS matches them. The block schematic does not list
them yet. They load INTP and INTQ with four 1 um fingers and two 0.75 um
fingers each, and OUTN and OUTP with one 0.5 um pmos finger each, and the block
schematic takes them when the block is laid out.

The cell report (``build/reports/strongarm_core.md``) names the placer of every
row and route, and gives the wire length on each metal and the via counts of the
twin nets INTP/INTQ and OUTN/OUTP, measured on the GDS by ``duclay.check``. On
the sizing of this commit the core is 11.67 um by 23.12 um (269.8 um2), and the
twin nets agree on every layer. Most of the width is the tail row of 16 fingers
of 0.5 um. The core is signed off as a cell of ``signoff/primitives.toml``, with
DRC, LVS and extraction clean in the run of 2026-12-21.

.. list-table:: Twin nets of the extracted core (``make twin-caps`` after ``signoff run signoff/primitives.toml``, 2026-12-21)
   :header-rows: 1

   * - Nets
     - Capacitance (fF)
     - Difference
   * - INTP / INTQ
     - 13.696 / 13.695
     - 0.0 %
   * - OUTN / OUTP
     - 11.376 / 11.377
     - 0.0 %

The split of the drain-to-gate coupling still follows the pair's point
symmetry. INTP couples 0.92 fF to INP and 0.16 fF to INN, INTQ 0.98 fF to INN
and 0.10 fF to INP, so the totals agree but the two sides differ by 0.06 fF.

Block layout
------------

``duclay.blocks.strongarm`` builds the block from its parts. The core sits on
the block axis. The INTP trim array lies left of it at the height of the input
pair, and the INTQ array is its mirror image on the right, each in a substrate
ring tied to the core's ring by Metal1. A Metal3 jog and a Metal4 strap, mirrored
about the axis, join each array's node track to the core's INTP or INTQ column
over the input pair. The plate drivers lie under the core, and a channel of
Metal4 lines carries each plate line from its driver to a Metal3 column over its
array. The SR latch lies over the core, turned upside down, so that its VDD
strip meets the core's n-well ring, and Metal4 links mirrored about the axis
take OUTN and OUTP up to its isolating inverters. The parts lose their own port
labels, and the block labels its ports on metal in its top cell.

LVS holds the block to ``build/netlist/strongarm_layout.spice``, which is the
block schematic with the dummy fingers of the core rows added (finding A4).
The benches still simulate the schematic without them. With the dummies in the
benches' schematic, energy rose to 223.4 fJ at ff_hot and the trim search saw
0.38 mV of hysteresis at ss_hot (a CI run of this change on a clean clone), so
both rows, met on the schematic until now, would fail. The block is 99.81 um by
47.44 um (4735 um2). Each trim row is 41.3 um long, so the rows, not the core,
set the width. DRC, LVS, extraction and the LEF (``build/lef/strongarm.lef``,
written by ``duclay.lef`` from the GDS) pass as a cell of
``signoff/primitives.toml``, and the own layout check passes on it.

For one run, ``signoff/strongarm.toml`` was pointed at the layout with
capacitance-only extraction (2026-12-21, not committed). The benches on the
extracted block gave:

.. list-table::
   :header-rows: 1

   * - Row
     - Extracted block
     - Schematic (same sizing)
   * - offset_sigma
     - 5.77 mV
     - 5.73 mV
   * - offset_sigma_ff_hot
     - 5.91 mV
     - 6.19 mV
   * - trim_range
     - no figure, the untrimmed trip point moved 3.0 mV with the last
       decision (-1.11 mV and +1.94 mV at tt)
     - 45.9 mV
   * - energy
     - 232.9 to 403.1 fJ, the worst at ff_hot
     - 194.1 fJ
   * - decision_time
     - no decision within the window at ss_hot
     - 769 ps at ss_cold

The run took 130 CPU minutes, because every finger of the extraction is its
own device:

.. list-table:: Bench time on the extracted block (the same run, one thread a run)
   :header-rows: 1

   * - Bench
     - Runs
     - Run minutes
     - Longest run
   * - offset (40 samples at tt and at ff_hot)
     - 80
     - 73.0
     - 158 s
   * - trim
     - 7
     - 30.6
     - 321 s
   * - decision
     - 7
     - 23.4
     - 249 s
   * - energy
     - 7
     - 3.4
     - 36 s

The node wiring of the arrays adds about 18 fF to INTP and to INTQ (31.8 fF of
wiring against 13.7 fF in the core alone), and the plate lines carry 363 fF of
the block's 534 fF of wiring, 37 to 59 fF each. To see where the energy goes,
the extraction was edited and the energy bench run at ff_hot with
``signoff sim`` (extractions and configurations not committed). Without the
wiring capacitance of INTP and INTQ the block took 317.5 fJ instead of
402.6 fJ, and without that of OUTN and OUTP 362.6 fJ. signoff refuses an
extraction that holds under half of Magic's wiring, so the plate lines could
not be taken out the same way. The latch's own nets carry 8 to 14 fF of wiring
each (LQ, LQB, SET, RESET), and the schematic carries none, so the latch is a
likely share of the rest. What makes the hysteresis has not been found yet.
Every trial of that trim search ended at a rail by the read time (its
``run.log`` prints Q with each trial), so the hysteresis is not an undecided
output. At TRIM = -16 the first estimate came out at +12.7 mV, and every trial
down to -11.3 mV decided high, so the search's seeding does not hold on the
extracted block either.

The hysteresis comes from the reset. With the wiring on INTP, INTQ, OUTN and
OUTP, the 0.5 um precharge devices no longer bring the nodes back to VDD within
the low half of the clock, so each decision starts from where the last one
left off. With the precharge devices widened to 1 um (and to 2 um), and the
block rebuilt and extracted the same way, the trim bench at tt found no
hysteresis (0 mV). It then measured a step of 1.63 mV and a range of 24.4 mV
(24.6 mV at 2 um), against the 40 mV of the row. The trim units, sized on the
schematic, are diluted by the node wiring and need the trim closure again with
the layout's parasitics. The sizing of this commit keeps 0.5 um, because the
schematic rows were not rerun with the wider devices. Until the block
meets its rows on the extraction and its benches fit the CI budget,
``signoff/strongarm.toml`` judges the schematic and the rows stay on
``signoff/pending`` with these figures.

Trim
----

Each integrating node carries 32 units and one shorter element. On INTP they
are the binary groups of 1, 2, 4, 8 and 16 units, the TRIMH unit and the TRIMQ
element, and on INTQ the same groups and twins of the TRIMH unit and the TRIMQ
element whose plates are tied to VDD. A unit whose plate is low is
in inversion and adds its gate capacitance, and a unit whose plate is high adds
only its overlap and depletion capacitance. With the offset-binary code
u = TRIM + 16, bit i of u puts the 2^i units of INTP on and the 2^i units of
INTQ off, or the reverse. Every code therefore has 31 binary units on, and the
difference between the nodes is 2u - 31 units, so one TRIM step is two units.
At TRIM = 0 INTP carries one on unit more than INTQ, which puts the untrimmed
trip point about half a step positive (2.45 mV at tt). Two dummy units close
each row end.

Each bit has two inverters in a chain. The first drives one plate line from the
TRIM pin and the second drives the other plate line from the first, so both
plate lines of a bit are driven on chip with the same strength. The inverters
are scaled with the group they drive, because the channel charge of the on
units flows through the driver every cycle. With one fixed 1 um driver for
every group, the 16-unit group lagged the small groups and the first estimate
of the untrimmed trip point changed sign. TRIMH drives its unit's plate through
one inverter, and so does TRIMQ. The TRIMQ element is as wide as a unit and
0.24 um long, so its channel is 0.6 of a unit's. Its effect is smaller than
that, because the overlap and fringe parts, which do not switch, are the same
as a unit's, and it moves the trip point by about a quarter step.

The units are 0.15 um wide, the smallest width of the PDK. The overlap and
fringe capacitance scales with the width and the channel with the area, so a
narrow unit longer than minimum switches more of its capacitance than a wide
one. A 0.15 um diffusion is narrower than a contact with its enclosure, so the
trim array row will need contacts on widened diffusion at each end of a unit.

``doc/trim_study.rst`` gives the step over the corners and the choice of
trim mode.

SR latch
--------

OUTP and OUTN each drive one inverter, and the inverters set and reset a NOR
latch, which drives Q and QB through output inverters. Both inverters are in
the same state while the core evaluates, so the load on OUTP and OUTN does not
depend on what the latch holds. A NAND latch driven straight from OUTP and OUTN
gave the trip point 5.9 mV of hysteresis at tt, because the NAND input whose
output is low shows its full gate capacitance. The design review table keeps
this as finding A1.

Benches
-------

The offset and trim benches (``benches/offset.sp``, ``benches/trim.sp``) share
the testbench circuit in ``benches/strongarm_bench.inc`` and the search in
``benches/trip_search.inc``. The clock is a 400 MHz square wave with 30 ps
edges, the inputs sit at VCM = 0.7 V, Q and QB drive 5 fF each, and the trim
pins are static sources. A trial is two clock periods. The first period is a
conditioning decision more than 10 mV outside the search window, and the
second is the trial input. Q is read 1.2 ns after the second rising edge.

The search first estimates the trip point from the imbalance of INTP and INTQ
while they are still integrating, at the inputs 0 and 4 mV, and refines the
estimate once about its own result. It then bisects a window of 24 mV either
side of the estimate ten times, to 0.047 mV. The estimate misses the trip point
by up to 13 mV at the ends of the trim range, so the window leaves room for
that and for the offset of M3 to M6, which the estimate does not see. Where
the nodes respond weakly the estimate can be far off, so a first estimate
beyond 150 mV is dropped for zero, and while every trial of a round of ten
falls on one side the window moves by its own width that way, up to three
times. ``benches/trip.py`` reads the search
from the ngspice log and refuses it when every trial of the last window decided
the same (the trip point lies outside it), when the final bracket is wider than
0.05 mV or does not follow from the trials, or when Q is still between the
rails at a trial more than 0.05 mV from the trip point. Near the trip point a
slow decision is expected, because the latch is close to metastable.

.. list-table::
   :header-rows: 1

   * - Bench
     - Prints
   * - decision
     - the trip points at TRIM = 0, +15 and -16 and, 1 mV beyond each in
       both directions, the time from CLK rising to Q or QB rising, with the
       worst as ``tdec_ps``
   * - energy
     - ``energy_fj``, the energy drawn from VDD and the clock source over 16
       decisions alternating between -10 mV and +10 mV, after one
       conditioning decision, divided by 16
   * - offset
     - ``offset_mv``, the untrimmed trip point INP - INN
   * - trim
     - the trip points at TRIM = 0, +15 and -16, ``shift_up_mv``,
       ``shift_down_mv``, ``trim_range_mv`` (the smaller shift),
       ``step_mv`` (the span over 31 steps), ``hysteresis_mv`` and the
       excursion of every plate line

The trim bench also searches the untrimmed trip point after a decision for Q
high, and ``benches/trip.py`` refuses the trim figures when it differs from the
one after Q low by more than 0.2 mV.

Results
-------

Figures from ``signoff run signoff/strongarm.toml`` on the schematic of the
narrow-unit sizing, 2026-12-20. The layout is not drawn, so every row is met or
missed on the schematic only.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - offset_sigma (tt, 40 samples)
     - 5.73 mV
     - at most 10 mV
   * - offset_sigma_ff_hot (own row, 40 samples)
     - 6.19 mV
     - at most 10 mV
   * - trim_range, worst corner (ss_cold)
     - 45.9 mV
     - at least 40 mV
   * - decision_time, worst corner (ss_cold)
     - 769 ps
     - at most 500 ps
   * - energy, worst corner (ff_hot)
     - 194.1 fJ
     - at most 200 fJ
   * - trim_range_plate_excursion (own row), worst corner (ff_hot)
     - 30.9 mV
     - at most 50 mV

.. list-table:: Per corner, same run
   :header-rows: 1

   * - Corner
     - Step
     - Range
     - Decision time
     - Energy
     - Plate excursion
   * - tt
     - 5.10 mV
     - 76.5 mV
     - 348 ps
     - 144.8 fJ
     - 19.4 mV
   * - ss_hot
     - 4.69 mV
     - 70.3 mV
     - 528 ps
     - 115.6 fJ
     - 20.7 mV
   * - ss_cold
     - 3.06 mV
     - 45.9 mV
     - 769 ps
     - 109.8 fJ
     - 13.0 mV
   * - ff_hot
     - 7.33 mV
     - 110.0 mV
     - 235 ps
     - 194.1 fJ
     - 30.9 mV
   * - ff_cold
     - 5.70 mV
     - 85.6 mV
     - 248 ps
     - 181.0 fJ
     - 18.8 mV
   * - sf_cold
     - 3.60 mV
     - 54.0 mV
     - 524 ps
     - 113.6 fJ
     - 14.8 mV
   * - fs_cold
     - 4.65 mV
     - 69.8 mV
     - 487 ps
     - 117.6 fJ
     - 21.3 mV

The decision time misses the specification's limit at ss_cold, ss_hot and
sf_cold. At ss_cold most of it goes into regeneration. After the integrating
nodes have run down, OUTP and OUTN sit together near 0.55 V, where the
cross-coupled devices at 1.08 V and -40 C are barely on, before one of them
wins. Ten sizings of the core and unit were tried in the trim closure
(``doc/trim_study.rst``) and none came under 669 ps there, so the row stays
open on the pending list with its figure.
