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
whole block as ``strongarm`` (see Block layout below). Sign-off judges the
specification on the extraction of the block layout. ``build/netlist/strongarm.spice``
is the schematic before layout, without the rows' dummy fingers; the study
decks and the unit tests simulate it.

Devices
-------

The sizes below are those that ``duclay.sizing`` gives at this commit: the
defaults of ``duclay.sizing.Target`` are the sizing ``budget_tail6_latch12_buffer3``
chosen in the document Sizing against the capacitance budget, with the budget's
wiring (4 fF on each integrating node, 2.5 fF on each output, 5 fF on CLK) in
its estimates and none in the schematic, with wider precharge devices and with
the SR latch of section SR latch below. The study's 0.4 um and 0.5 um precharge
devices restored the nodes with the budget's wiring, but on the extracted
compact block, whose nodes carry about four times that, the core's untrimmed
trip point at ss_hot moved 0.42 mV with the last decision. With 0.6 um and
0.75 um the core's trip point, with every trial decided by the sign of OUTP -
OUTN, does not move at any corner (Results below). All transistors are 1.2 V
devices with a 0.13 um gate unless the table says otherwise.

.. list-table::
   :header-rows: 1

   * - Device
     - Net names
     - Size
   * - M0a, M0b (tail halves)
     - TAIL, CLK
     - nmos, 3 um each in 8 fingers
   * - M1, M2 (input pair)
     - INTP, INTQ
     - nmos, 4.48 um in 8 fingers of 0.56 um
   * - M3, M4 (NMOS cross-coupled pair)
     - OUTN over INTP, OUTP over INTQ
     - nmos, 1.2 um in 2 fingers
   * - M5, M6 (PMOS cross-coupled pair)
     - OUTN, OUTP
     - pmos, 1.2 um in 2 fingers
   * - M7, M8 (output precharge)
     - OUTN, OUTP
     - pmos, 0.6 um
   * - M9, M10 (integrating-node precharge)
     - INTP, INTQ
     - pmos, 0.75 um
   * - trim units
     - gate on INTP or INTQ, source and drain on a plate line
     - nmos, 0.15 um by 0.42 um
   * - TRIMQ element and its twin
     - gate on INTP or INTQ, plate PLPQ or VDD
     - nmos, 0.15 um by 0.25 um
   * - plate drivers
     - PLP0 to PLP4, PLPH, PLPQ, PLQ0 to PLQ4
     - 0.4 um nmos and pmos for each unit they drive
   * - first stages of the buffered plate drivers
     - NTRIM0 to NTRIM4
     - one finger of 0.4 um (bit 0) or 0.8 um, nmos and pmos
   * - isolating inverters
     - OUTN to SET, OUTP to RESET
     - nmos 0.15 um, pmos 1.2 um in 2 fingers
   * - second inverters
     - SET to SETB, RESET to RESETB
     - nmos 0.3 um, pmos 0.6 um
   * - pull-downs of QB and Q
     - gates on SET and RESET
     - nmos, 0.3 um
   * - pull-ups of Q and QB
     - gates on SETB and RESETB
     - pmos, 0.6 um
   * - holding pair
     - Q to QB and QB to Q
     - nmos and pmos, 0.15 um by 0.26 um

The pair width comes from the Pelgrom term. ``duclay.sizing`` reads the
threshold and current-factor mismatch of ``sg13_lv_nmos`` from the PDK's MOS
mismatch library, takes Id/gm of the pair at the start of integration from
its device table, and rounds the width up to whole groups of 8 fingers (two
rows of two-finger units ABBA) of ``pair_finger_width``. The study chose a
4.5 um pair in 4 fingers of 1.125 um; in groups of 8 that would be 0.5625 um
fingers, off the 5 nm grid, so the pair is 8 fingers of 0.56 um, 4.48 um. Its
Pelgrom estimate is 0.2 % above that of 4.5 um. The latch factor of 1.045,
which covers M3 to M6, was fitted to the 40-sample Monte Carlo of the offset
bench with 1.5 um cross-coupled pairs and has not been refitted for 1.2 um;
the estimate is 7.65 mV, against 7.12 mV from the study's 40 samples of the
chosen schematic at tt.

Core layout
-----------

``strongarm_core`` holds M0 to M10 with the sizes of ``duclay.sizing``, built
by ``duclay.blocks.core`` from the primitives. It is symmetric about its
vertical axis, with the P-side devices (those on INTP and OUTN) left of it and
the Q-side devices right of it. From the bottom up it holds:

* the tail halves in one row (``ddAAAAAAAABBBBBBBBdd``, M0a left and M0b
  right) and the input pair as two rows of two-finger units,
  ``ddAABBBBAAdd`` over ``ddBBAAAABBdd``, inside a substrate ring;
* the nmos cross-coupled pair M3/M4 in a second substrate ring that stands on
  the top side of the first;
* the pmos cross-coupled pair M5/M6 and, above it, the precharge half rows
  (M9 and M7 left, their mirror images M10 and M8 right) inside an n-well ring,
  whose well keeps ``NW_d`` from the p+ ring below.

Metal3 columns join the groups, each mirrored about the axis. INTP runs from
the pair's drain tracks to the sources of M3 and the drain of M9, OUTN from the
drains of M3 and M5 to the drain of M7, and TAIL from the tail's drains to the
pair's Metal4 source strap, one column out from the axis. OUTN starts above
the pair, so its column keeps one free column between it and INTP. CLK is one
Metal3 spine on the axis, from the tail's gate track to the precharge rows,
whose left and right CLK tracks a short Metal2 bridge joins across the axis.
The axis lies between two tracks of the Metal3 grid, so klayout.db draws the
spine and its vias.

The catalogue cell ``strongarm_core_pair20`` is built at such a sizing (the pair,
tail and latch of the study candidate ``extracted_pair16_tail16_latch3``), so
that ``signoff/primitives.toml`` signs off a second core size.

The input pair is point-symmetric, while everything around it is mirrored
about the axis, so the wiring near it was placed with the extraction in hand.
A TAIL column beside the pair's drain connectors ran along DA and DB for
unequal lengths and gave INTP 0.9 % more capacitance than INTQ. The TAIL
columns therefore sit next to the axis, each of the pair's Metal3 connectors
spans the tracks of its own net and its twin's so that the two are mirror
images, and the tail row is turned so that its VSS track, not CLK, lies under
the pair's bottom gate tracks. The sources and dummy gates go out to the rings
on Metal2. The ports are labelled on Metal3 (CLK, INP, INN, INTP, INTQ, OUTP,
OUTN) and on the rings' Metal1 (VSS, VDD).

The row dummies follow the architecture's rule (Capacitance budget): none of
them shares diffusion with INTP, INTQ, OUTN or OUTP. The tail row ends on VSS
and the input pair's rows end on TAIL, so their dummies share those. The M3/M4
half rows read ``d|AA|d``: their sources are INTP and INTQ, so each dummy sits
across a diffusion break on its own diffusion tied to VSS. M5/M6 end on VDD.
The single-finger M9 and M10 end on their drain on one side, where the dummy
sits across a break (``dA|d``), and the two-finger M7 and M8 end on VDD at both
ends. The dummies are real devices, so the core's schematic
(``duclay/templates/strongarm_core.spice.j2``) lists them after M10, all on
TAIL, VSS or VDD, and LVS matches them. Before this layout the dummies loaded
INTP and INTQ with four 1 um and two 0.75 um nmos fingers and one 1 um pmos
finger each, and OUTN and OUTP with one 1 um pmos finger each (36.2 fJ at
ff_hot in the anatomy below).

The cell report (``build/reports/strongarm_core.md``) names the placer of every
row and route, and gives the wire length on each metal and the via counts of the
twin nets INTP/INTQ and OUTN/OUTP, measured on the GDS by ``duclay.check``. On
the sizing of this commit the core is 11.67 um by 30.50 um (355.9 um2), and the
twin nets agree on every layer. Most of the width is the tail row of 16 fingers
of 0.375 um with its four dummies. The core is signed off as a cell of ``signoff/primitives.toml``, with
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

Budget nets of the cells
------------------------

``make twin-caps`` prints, after the sign-off, the extracted capacitance of
every net of the capacitance budget in the core, in each folded trim array and
in the block, each against its wiring share (the wiring targets of
``duclay.sizing``), and names the nets that are over. The figures count every
capacitor of the net, its coupling to other nets included. A net over its
share is reported and does not stop the run. A missing extraction, a missing
budget net or an unreadable capacitor line stops it with exit 2.

.. list-table:: Budget nets on each cell's own extraction, in fF (``signoff run signoff/primitives.toml`` and ``make twin-caps``, 2026-12-21)
   :header-rows: 1

   * - Cell
     - INTP, INTQ
     - OUTP, OUTN
     - CLK
   * - share
     - 4.0
     - 2.5
     - 5.0
   * - ``strongarm_core``
     - 10.63, 10.62
     - 10.07, 10.07
     - 11.24
   * - ``trimarray_p``, ``trimarray_q``
     - 5.25, 5.25
     -
     -
   * - ``strongarm`` (the block, ``signoff run signoff/strongarm.toml``, 2026-12-22)
     - 16.45, 16.43
     - 12.79, 12.78
     - 11.30

Every net is over its share. The core was rerouted for the budget in steps,
each measured by ``signoff extract`` of the core alone (2026-12-21):

.. list-table:: Core wiring after each step, in fF
   :header-rows: 1

   * - Step
     - INTP
     - OUTN
     - CLK
     - TAIL
   * - row dummies off the budget nets, at the chosen sizing
     - 15.53
     - 12.32
     - 17.45
     - 14.98
   * - CLK as one spine on the axis instead of two columns outside the pair
     - 15.70
     - 12.50
     - 13.94
     - 16.08
   * - one free column between INTP and OUTN
     - 14.48
     - 11.27
     - 13.91
     - 16.08
   * - the pair's tracks DA, S and DB a track apart, and each strap only up
       to its own track
     - 11.38
     - 11.02
     - 14.09
     - 14.68
   * - a free track between source and drain in M3 to M10, and between the
       off rail and CLK in the tail and precharge rows
     - 10.59
     - 10.04
     - 11.32
     - 14.68

The steps were taken with the 0.4 and 0.5 um precharge devices, and the wider
ones of the table above add 0.04 fF to INTP and 0.03 fF to OUTN.
Before the steps, a third of INTP's wiring was coupling to TAIL, INTQ and
OUTN, each about 3.7 fF, and two thirds of CLK's went to the rails. What is
left on INTP is 3.3 fF to TAIL, 2.1 fF to VSS, 1.8 fF to OUTN and 1.3 fF to
INP, and OUTN keeps 3.1 fF to VDD and 2.3 fF to OUTP. We expect most of the
TAIL coupling in the pair's alternating source and drain straps and most of
the OUTP coupling in the cross wires, but the split by layer was not
extracted. The steps made the core 4.5 um taller (30.50 um). The block with
this core is in Results below. The core's nets stay on
signoff/pending through the energy row, whose reason gives these figures.

Block layout
------------

``duclay.blocks.strongarm`` builds the block from its parts in named steps:
the parts, their places, the array rings, the integrating nodes, the outputs,
the plate lines, the supplies and the ports. The block is 42.01 um by 52.19 um
(2193 um2), against 5472 um2 for the first floorplan with its 41 um trim rows::

     latch, upside down:  SB  OQB  HQB  IS | IR  HQ  OQ  RB
                            core n-well ring: M5/M6, M7 to M10
                            M3/M4
     INTP array (5 rows) |  tail and pair  | INTQ array (5 rows)
     plate channel: PLP lines left of the axis, PLQ lines right
     drivers: PLPQ PLPH PLP4 PLP3 PLP2 PLP1 PLP0 | PLQ0 PLQ1 PLQ2 PLQ3 PLQ4

The core sits on the block axis. The folded trim arrays sit beside the tail
and the input pair, the INTP array left with its node spine on the core side
and the INTQ array right, its units the mirror images of the INTP array's. A
short Metal3 jog and a Metal4 strap, mirrored about the axis, join each spine
to the core's INTP or INTQ column.

One substrate ring holds every nmos device of the core and both arrays. Its
outline is a T, wide around the tail, the pair and the arrays and narrow around
M3/M4 above them. The core is drawn with its own rings and the tap between its
groups is then taken out (``StrongArmCore(shared_substrate=True)``). Where the
core's first ring had its sides next to the arrays, a Metal1 line without tap
stays, because the VSS source and dummy gate tracks of the tail and the pair
and the row-end dummies of the arrays strap to it on Metal1 and Metal2. The
implant of the removed tap stays as it was drawn. The core's n-well ring holds
M5/M6 and the precharge devices.

The plate drivers lie under the arrays, the PLP drivers under the INTP array
and the PLQ drivers under the INTQ array, and a channel of Metal4 lines under
each array takes each plate line to its column. Every plate line is driven
from its TRIM input on its own side of the axis, so no plate line crosses the
block. Only the static TRIM lines do, as Metal4 links along the bottom edge of
the driver strip. The SR latch lies over the core,
turned upside down so that its VDD strip meets the core's n-well ring, with
the isolating inverters on the axis (primitives document, Gate strips). Metal4
links, mirrored about the axis and two tracks clear of the latch's own Metal4
lines, take OUTN and OUTP up to the isolating inverters. The parts
lose their own port labels, and the block labels its ports on metal in its
top cell. Metal3 links beside the block join the supply rails of the drivers,
the core and the latch.

The buffers that drive the plate lines that follow their TRIM input add a
first stage each to the driver strip. Two areas of about 14 um by 18 um stay empty beside M3/M4 and the n-well ring,
above the arrays. Moving the drivers there would take two strips on each side,
with the TRIM lines crossing above the latch, and was not tried.

LVS holds the block to ``build/netlist/strongarm_layout.spice``, the block
schematic with the dummy fingers of the core rows and the ten dummy units of
each folded array (finding A4). ``signoff/strongarm.toml`` points at the GDS,
that schematic and the LEF (``build/lef/strongarm.lef``, written by
``duclay.lef`` from the GDS), and every bench simulates the extraction. The
five planted cases of the own layout check (a dummy deleted, a ring opened,
two input-pair fingers swapped, a dummy gate and a finger's outer diffusion
left floating) are faults of the same configuration, and all five are caught
on this block.

The extraction is capacitance only. No resistance extraction of the block has
been run: its benches take about an hour of CPU time on the capacitance-only
netlist, and the CI budget is 60 minutes on two cores. The extracted input
pair's systematic offset is judged with wire resistance in
``signoff/primitives.toml``.

The capacitance-only extraction books some nets' Metal1 as junction area on one
device. The kit's Magic extraction rules have the ndiff and pdiff resistance
classes commented out, which is the likely cause; the rules belong to the kit
and to signoff, and the block is judged with them as they are. On the first
block a dummy on INTQ carried as = 7.19 um2 and ps = 88.6 um, about 6.6 fF on
that node. On the compact block no device on INTP, INTQ, OUTP or OUTN carries
such a lump; the largest sit on VSS (83.3 um2), VDD (46.8 um2), the plate lines
of bits 2 to 4 and, with 6.35 um2 and 71.4 um on one input-pair device, on
TAIL (the extraction of ``signoff run signoff/strongarm.toml``, 2026-12-21).
No row is missed by as little as such a lump adds, so none of the pending
reasons starts with 'tool:'.

At the former sizing each integrating node carried 24.8 fF of wiring: 13.7 fF
in the core, 9.8 fF in its trim row and the rest in the straps between them. OUTN and OUTP carry
14.4 fF each, and the plate lines 37 to 59 fF each, of the block's 519 fF
(``signoff extract signoff/strongarm.toml``, 2026-12-21). The schematic
carries none of it, and every timing and trim figure moves with it (Results
below). Before the trim rows' off track was cut back to the dummy islands
(section Trim array of the primitives document), each node carried 31.8 fF.
At the chosen sizing, with the taller core of two-finger pair units and
dummies across breaks, ``make twin-caps`` after the sign-off run of
2026-12-21 gave 26.8 fF on each integrating node and 15.5 fF on each output,
of which the core's own extraction held 15.5 fF and 12.3 fF. With the
rerouted core the block carries 21.9 fF and 13.1 fF (Results below, Intermediate runs).

With the first sizing, whose precharge devices were 0.5 um, the extracted
block's untrimmed trip point moved 3.0 mV with the last decision (-1.11 mV
after Q low and +1.94 mV after Q high at tt). The precharge devices no longer
brought the wired nodes back to VDD within the low half of the clock, so each
decision started where the last one had left off. They were made 1 um, and the
trim bench then found no hysteresis of the core's trip point, decided by
OUTP - OUTN, at the corners where it gave figures. The chosen sizing first had
0.4 and 0.5 um precharge devices, sized for the budget's wiring, and the core's
trip point moved with the last decision again on the extracted blocks; it has
0.6 and 0.75 um now (Devices above, Results below).

To see where the energy goes, the extraction of that first sizing was edited
and the energy bench run at ff_hot with ``signoff sim`` (extractions and
configurations not committed). Without the wiring capacitance of INTP and
INTQ the block took 317.5 fJ instead of 402.6 fJ, and without that of OUTN and
OUTP 362.6 fJ. signoff refuses an extraction that holds under half of
Magic's wiring, so the plate lines could not be taken out the same way.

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
trip point about half a step positive (1.54 mV at tt with a 3.31 mV step,
Results below). Each array is folded
into five rows, each closed by a dummy unit at both ends (primitives document,
Trim array).

Each plate line has its own driver on the side of its array, driven from the
TRIM pin. PLP0 to PLP3 and PLQ4 are the inverse of their TRIM input and take one
inverter. PLQ0 to PLQ3 and PLP4 follow theirs and take a buffer, whose first
stage is a single finger of the bit's finger width (0.4 um for bit 0 and 0.8 um
for the others) inverting TRIM onto NTRIM0 to NTRIM4. Both plate lines of a bit
are driven with the same strength. The last stages
are scaled with the group they drive, because the channel charge of the on
units flows through the driver every cycle. With one fixed 1 um driver for
every group, the 16-unit group lagged the small groups and the first estimate
of the untrimmed trip point changed sign. TRIMH drives its unit's plate through
one inverter, and so does TRIMQ. The TRIMQ element is as wide as a unit and
0.25 um long, so its channel is 0.6 of a unit's. Its effect is smaller than
that, because the overlap and fringe parts, which do not switch, are the same
as a unit's, and it moves the trip point by about a quarter step.

The units are 0.15 um wide, the smallest width of the PDK. The overlap and
fringe capacitance scales with the width and the channel with the area, so a
narrow unit longer than minimum switches more of its capacitance than a wide
one. A 0.15 um diffusion is narrower than a contact with its enclosure, so the
units sit on dogbone diffusion, widened around each contact.

``doc/trim_study.rst`` gives the step over the corners and the choice of
trim mode.

SR latch
--------

OUTP and OUTN each drive one isolating inverter, whose output (SET for OUTN,
RESET for OUTP) is low in reset and rises when its input falls. SET pulls QB
down through an nmos and, through the second inverter, pulls Q up through a
pmos, and RESET does the same the other way round. In reset all four output
devices are off, and a holding pair of inverters with 0.26 um gates keeps Q
and QB. So the falling output moves one stage after the isolating inverter and
the rising output two stages after it. Both isolating inverters are in the
same state while the core evaluates, so the load on OUTP and OUTN does not
depend on what the latch holds. A NAND latch driven straight from OUTP and
OUTN gave the trip point 5.9 mV of hysteresis at tt, because the NAND input
whose output is low shows its full gate capacitance. The design review table
keeps this as finding A1.

A decision that the core finishes late in the clock's high half leaves only a
short pulse on SET or RESET, because the precharge lifts OUTP and OUTN as soon
as CLK falls. The latch has to flip on that pulse. The output devices act on Q
and QB directly against the weak holding pair, which completes the flip once
the pulse has moved Q and QB past its own threshold. How small a decision
still reaches Q is then set by how early SET rises on a slowly falling
output. At ss_cold OUTN falls from about 0.6 V, where the isolating inverter is
barely on, so its pmos is 1.2 um against a 0.15 um nmos and SET rises while
OUTN is still well above a threshold from VSS. The skew has a limit at ff_hot,
where both outputs dip together at the start of each evaluation and the
losing side's inverter output rises to 0.44 V. In a decision that repeats the
last one, that pulse turns on the pull-down of the output held high, and the
held outputs moved by at most 83 mV there, against 132 mV for 10 % of the
supply (a deck of repeated decisions at 30, 3 and 1 mV on the extraction of the
sign-off run of 2026-12-22, with CLK from the bench source and from the energy
bench's driver; the deck is not committed). At the other corners they moved by
at most 75 mV, at ss_cold leaving out the 1 mV decisions, which Q does not
follow there.

The latch strip is drawn dense, with every track cut back to its outermost via
(primitives document, Gate strips). On the block's extraction SET and RESET
carry 4.7 and 4.6 fF of wiring, SETB and RESETB 4.2 and 4.6 fF, and Q and QB
5.6 and 5.9 fF beside their 5 fF loads.

.. list-table:: Decisions that reach Q, input alternating in sign about the trip point (lost-decision bench in ``signoff run signoff/strongarm.toml`` and ``signoff sim benches/study/latch.toml follow``, 2026-12-22)
   :header-rows: 1

   * - Corner
     - Lost of the row's 32 periods, ideal inputs
     - OUTP - OUTN 1.2 ns after the edge, least
     - Smallest input that reaches Q, ideal inputs
     - Lost behind 5 kOhm
   * - tt, ss_hot, ff_hot, ff_cold, sf_cold, fs_cold
     - 0
     - 1.07 V or more
     - 1.5 mV or less
     - 0, down to 1.5 mV
   * - ss_cold
     - 0
     - 0.45 V, at 3 mV with CLK from the driver
     - 2.5 mV
     - 4 of 32 (the 3 mV periods); 3 mV and less are lost

Q follows every decision of the row's bench at every corner. At ss_cold a
decision 2 mV or less from the trip point is lost, and behind 5 kOhm one of
3 mV or less. There the core's outputs are still less than about 0.35 V apart
1.2 ns after the edge, and the precharge ends the pulse before it has moved
the holding pair. Those decisions are not finished by the core within the half
period, which is what the decision_time row shows at ss_cold (Results below).

Over 1.08 V and 1.32 V and -40 C and 125 C at each of the five process corners
(``signoff sim signoff/strongarm.toml lost --at vdd=1.08,1.32 --at
temp=-40,125``, 2026-12-22) no period is lost with ideal inputs. Behind
5 kOhm only ss at 1.08 V and -40 C loses the 3 mV periods. With mismatch, 40
samples at ss_cold (``signoff sim signoff/strongarm.toml lost --corner ss_cold
--samples 40``, same day) lose no period except one sample, which loses its
four 3 mV periods. Its core's outputs are 0.32 V apart 1.2 ns after the edge,
the least of the 40, against 0.45 V without mismatch.

The lost-decision bench with 10 ps steps in place of its 50 ps at ss_cold
gave the same counts (one ngspice run of the sign-off deck, same day).

Benches
-------

The offset and trim benches (``benches/offset.sp``, ``benches/trim.sp``) share
the testbench circuit in ``benches/strongarm_bench.inc`` and the search in
``benches/trip_search.inc``. The clock is a 400 MHz square wave with 30 ps
edges, the inputs sit at VCM = 0.7 V, Q and QB drive 5 fF each, and the trim
pins are static sources. Every figure of this document holds for INP and INN
driven from ideal voltage sources at VCM. A source impedance, such as the
5 kOhm of the kickback row, slows the decision and lowers the trim range,
because the clock edge couples through the input pair and pulls both inputs
down during evaluation. A trial is two clock periods. The first period is a
conditioning decision more than 10 mV outside the search window, and the
second is the trial input. The trial is decided by the sign of OUTP - OUTN
1.2 ns after the second rising edge, and Q is read at the same time.

At the slow cold corners Q does not always follow the outputs within the half
period. On the lean probe sizing with the budget's wiring at ss_cold, trials
within about 0.5 mV of the trip point had OUTP and OUTN a full supply apart at
the read while Q still showed the conditioning decision, and read on Q the
untrimmed trip point came out at 1.635 mV after a decision for Q low and
1.213 mV after one for Q high. Decided by the outputs, both searches give
1.541 mV (``signoff sim`` of the trim bench on that schematic at ss_cold,
2026-12-21). ``benches/trip.py`` prints how many trials had Q short of the rail
that the outputs point to (``unfinished_trials``), and refuses a search with a
trial whose outputs are less than 1 mV apart more than 0.05 mV from the trip
point.

The estimate and trial runs take time steps of up to 50 ps, and the
decision-time runs steps of up to 5 ps. With 10 ps steps one offset sample of
the extracted block at tt took 52.8 s of CPU time and gave a trip point of
-4.749 mV; with 25 ps steps 36.8 s and -4.740 mV, and with 50 ps steps 27.0 s
and -4.757 mV. On the schematic of the same sample the three gave 3.916 mV,
3.901 mV and 3.977 mV (single ngspice runs of the sign-off deck,
2026-12-21). At the ends of the trim range the limit matters more. On the
probe sizing with the budget's wiring at ff_hot and TRIM = -16 the trip point
lay between -116.6 mV and -117.6 mV with 50 ps steps and between -117.6 mV
and -118.6 mV with 5 ps steps (decision-time study, section What was
simulated), so the decision bench's run 1 mV below it can go the wrong way.
``benches/trip.py`` then refuses the decision figures rather than report a
wrong one. Each finger of the extraction is its own device, 232 against the
schematic's 68, so one time step of the extraction costs about 3.5 times as
much.

The search first estimates the trip point from the imbalance of INTP and INTQ
while they are still integrating, at the inputs 0 and 4 mV, and refines the
estimate once about its own result. Each imbalance is taken in the second
period of its own run. The first period after the operating point differs
from the later ones, and at TRIM = -16 at ss_hot on the probe sizing that
difference (14 mV of imbalance) outweighed what the 4 mV probe moved (9 mV),
so the estimate came out at +142 mV for a trip point near -74 mV. It then bisects a window of 24 mV either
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
   * - lost
     - ``lost_decisions``, the periods whose Q or QB is on the wrong side of
       half supply just before the next rising edge while the input
       alternates in sign about the untrimmed trip point, four periods each
       at 30, 10, 5 and 3 mV after a -30 mV conditioning decision, with CLK
       from the bench source and from the energy bench's driver, counted
       apart by amplitude; ``core_split_mv``, the least OUTP - OUTN 1.2 ns
       after an edge with the input's sign; and the same figures behind
       5 kOhm per input with ``_5kohm`` in their names, which no row judges
   * - energy
     - ``energy_fj``, the energy per decision over 16 decisions alternating
       between -10 mV and +10 mV, after one conditioning decision. It is the
       energy drawn from VDD (``supply_fj``) and the clock's share
       (``clock_fj``), what the clock driver draws with the block less what
       its unloaded twin draws (``driver_idle_fj``), with the edges of CLK
   * - offset
     - ``offset_mv``, the untrimmed trip point INP - INN
   * - trim
     - the trip points at TRIM = 0, +15 and -16, ``shift_up_mv``,
       ``shift_down_mv``, ``trim_range_mv`` (the smaller shift),
       ``step_mv`` (the span over 31 steps), ``hysteresis_mv`` and the
       excursion of every plate line

The energy bench drives CLK through a CMOS inverter (2 um nmos, 4 um pmos) on
its own supply, as the sampler's delay line will. A twin inverter takes the
same input with nothing on its output, and its draw, the driver's own cost, is
not charged to the block. ``benches/energy.py`` refuses the figure when a part
is missing, when either driver draws nothing or the loaded one no more than
the twin, or when Q does not follow the alternating input. On the schematic at
tt the clock's share is 29.1 fJ against 27.6 fJ for the gate charge of the tail
and precharge devices times VDD squared, from the PDK's gate capacitance, and
the edges are 33 ps and 31 ps at ff_hot (``signoff sim`` of the energy bench,
2026-12-21).

The trim bench also searches the untrimmed trip point after a decision for Q
high, and ``benches/trip.py`` refuses the trim figures when it differs from the
one after Q low by more than 0.2 mV.

Results
-------

Figures from ``signoff run signoff/strongarm.toml`` on the extracted block
(capacitance only, Block layout above), 2026-12-22, at the sizing of the table
in Devices. Each integrating node carries 16.5 fF of wiring, each output
12.8 fF and CLK 11.3 fF (``make twin-caps`` after that run), against the
budget's 4, 2.5 and 5 fF. DRC, LVS, extraction, LEF and the five planted faults
passed, and the spec part took 274 s on eight cores. The Monte Carlo hands
out its draws device by device, so a change to any device of the extraction,
the latch's included, gives the offset samples other draws. A sigma from 40
samples has a standard error of about 11 %.

.. list-table::
   :header-rows: 1

   * - Row
     - Extracted block
     - Limit
   * - offset_sigma (tt, 40 samples)
     - 8.41 mV
     - at most 10 mV
   * - offset_sigma_ff_hot (own row, 40 samples)
     - 8.58 mV
     - at most 10 mV
   * - trim_range
     - 28.1 mV at ss_cold
     - at least 40 mV
   * - decision_time
     - 787 ps at tt, 480 ps at ff_hot; no rising Q or QB within the window at
       some codes at ss_hot and sf_cold and at every code at ss_cold
     - at most 500 ps
   * - energy, worst corner (ff_hot)
     - 288.6 fJ
     - at most 200 fJ
   * - trim_range_plate_excursion (own row)
     - 12.8 mV at ff_hot
     - at most 50 mV
   * - lost_decisions (own row)
     - 0 at every corner
     - at most 0
   * - area (stretch)
     - 2193 um2
     - at most 250 um2

.. list-table:: Per corner, same run, and the resolution bench on the same layout
   :header-rows: 1

   * - Corner
     - Step
     - Range
     - Hysteresis of the core's trip point
     - Decision time
     - Energy
     - Trials decided by OUTP - OUTN, trim and decision
     - Smallest input that brings Q to a rail by the read
   * - tt
     - 3.31 mV
     - 49.7 mV
     - 0
     - 787 ps
     - 220.8 fJ
     - 2, 2
     - 0.0070 mV
   * - ss_hot
     - 3.01 mV
     - 45.1 mV
     - 0
     - none
     - 178.7 fJ
     - 17, none
     - 3.40 mV
   * - ss_cold
     - 1.88 mV
     - 28.1 mV
     - 0
     - none
     - 169.8 fJ
     - 21, none
     - over 10 mV for Q high
   * - ff_hot
     - 5.03 mV
     - 75.5 mV
     - 0
     - 480 ps
     - 288.6 fJ
     - 0, 0
     - 0.0038 mV
   * - ff_cold
     - 3.82 mV
     - 57.3 mV
     - 0
     - 537 ps
     - 270.9 fJ
     - 0, 0
     - 0.0023 mV
   * - sf_cold
     - 2.27 mV
     - 34.0 mV
     - 0
     - none
     - 173.5 fJ
     - 14, none
     - 2.17 mV
   * - fs_cold
     - 3.09 mV
     - 46.4 mV
     - 0
     - 1111 ps
     - 179.4 fJ
     - 13, 11
     - 0.96 mV

The hysteresis is that of the core's trip point, with every trial decided by
the sign of OUTP - OUTN; what Q keeps at ss_cold is in section SR latch above.
The trials decided by OUTP - OUTN are those whose Q was still short of the rail
that the outputs pointed to at the read (``unfinished_trials`` of
``benches/trip.py``); "none" is a search that gave no figure. The last column
comes from the study's resolution bench (``benches/study/resolution.sp``),
which brings the input down from 10 mV to find the smallest that still takes
Q to its rail by the read, 1.2 ns after the clock edge, in both directions.
It was run by ``signoff sim benches/study/layout_candidate.toml resolution -D
candidate=budget_block`` on the extraction of the same layout, drawn by
``benches/study/candidates.py budget_block --layout`` (2026-12-22). Q reaches
its rail within the read at 1 mV at tt, ff_hot, ff_cold and fs_cold. At
ss_hot and sf_cold it needs 2 to 3.4 mV, and at ss_cold the rising Q does
not reach its rail by the read even 10 mV beyond the trip point, although it
does before the next edge (section SR latch). The decision bench times the
rising one of Q and QB, two stages after the isolating inverter, so it gives
no figure where that output is not at half supply within the window.

The wider precharge devices remove the core trip point's memory of the last
decision, and the trim bench finds none at any corner. The trim range is met
at every corner but ss_cold and sf_cold. The energy row is met at the four
slow corners and missed at tt, ff_hot and ff_cold. The decision stays slow:
the outputs keep 12.8 fF of wiring, 10.1 fF of it inside the core.

The sizing was chosen for the budget's wiring, on which the schematic holds
trim range, energy and offset (document Sizing against the capacitance budget,
section In the block). On the extraction the nodes still carry four to five
times their shares, so trim range, decision time and energy stay on
signoff/pending with these figures.

Intermediate runs
~~~~~~~~~~~~~~~~~

The compact block with 0.4 and 0.5 um precharge devices and the NOR latch (run of 2026-12-21)
gave 297.8 fJ at ff_hot, 1021 ps at tt, a range of 27.2 mV at ss_cold and
49.9 mV at tt, and 0.42 mV of hysteresis at ss_hot, where the trim bench
refused the range; its offset sigma was 8.07 mV. Two runs before it were at
the same sizing on the first floorplan with the single-row trim arrays. With the core as first drawn (26.8
fF on each integrating node, 15.5 fF on each output), the block took 330.0 fJ
at ff_hot and 1107 ps at tt, and the trim bench refused tt, ss_hot, ss_cold
and fs_cold for hysteresis. With the rerouted core (21.9 and 13.1 fF) it took
318.9 fJ and 1053 ps, the range was 43.0 mV at tt and 29.4 mV at sf_cold, and
the bench refused ss_hot, ss_cold and fs_cold. Against the former sizing
(below), the narrower units and leaner devices raised the range where the
bench gave it and took over 100 fJ off the energy at ff_hot, while the offset
sigma rose from 5.83 mV with the smaller pair. The lean devices did not bring
the wired nodes back within the low half of the clock at the slow corners,
as the first layout's 0.5 um precharge devices had not (Block layout above);
that this is the cause was not measured.

Results of the former sizing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Figures from ``signoff run signoff/strongarm.toml`` on the extracted block
(capacitance only), 2026-12-21, with the former sizing (8 um pair in 8
fingers, 2 x 4 um tail, 1.5 um cross-coupled pairs, 1 um precharge devices,
0.15 by 0.4 um units) and the first layout, whose row dummies shared INTP,
INTQ, OUTN and OUTP, with every
trial decided by the sign of OUTP - OUTN and CLK driven by the CMOS inverter of
the energy bench. The energy figures at ss_hot, ss_cold and sf_cold come from
``signoff sim`` of the energy bench on the same extraction, after the bench
moved its reading of Q to the end of each period. Before that it read Q
1.15 ns after each edge, where the slow corners had not finished. The spec
part of the sign-off took 1235 s on eight cores that other simulations
shared. The whole of ``.ci/run`` on a clean clone of commit 17a3144, held to
two cores with ``taskset``, took 42.7 minutes and 78.5 CPU minutes, of which
the spec part of the block's sign-off took 36.7 minutes. With the earlier
benches it took 32.6 minutes (commit 0f1ade1). The searches at the slow
corners, which used to stop early, now run to the end, and each first
estimate takes two more runs. The share of each in the difference was not
measured.

.. list-table::
   :header-rows: 1

   * - Row
     - Extracted block
     - Limit
   * - offset_sigma (tt, 40 samples)
     - 5.83 mV
     - at most 10 mV
   * - offset_sigma_ff_hot (own row, 40 samples)
     - 5.97 mV
     - at most 10 mV
   * - trim_range
     - 14.6 mV at ss_cold; refused at ss_hot for 0.375 mV of hysteresis
     - at least 40 mV
   * - decision_time
     - 1203 ps at sf_cold; no rising Q or QB within the window at ss_hot and
       ss_cold
     - at most 500 ps
   * - energy, worst corner (ff_hot)
     - 435.0 fJ
     - at most 200 fJ
   * - trim_range_plate_excursion (own row)
     - at most 11.8 mV at the six corners with trim figures
     - at most 50 mV
   * - area (stretch)
     - 4735 um2
     - at most 250 um2

.. list-table:: Per corner, same run
   :header-rows: 1

   * - Corner
     - Step
     - Range
     - Decision time
     - Energy
     - Unfinished trials, trim and decision
   * - tt
     - 1.81 mV
     - 27.2 mV
     - 772 ps
     - 342.4 fJ
     - 0, 0
   * - ss_hot
     - refused
     - refused
     - none
     - 279.5 fJ
     - none
   * - ss_cold
     - 0.98 mV
     - 14.6 mV
     - none
     - 270.4 fJ
     - 17, none
   * - ff_hot
     - 2.79 mV
     - 41.9 mV
     - 485 ps
     - 435.0 fJ
     - 0, 0
   * - ff_cold
     - 2.15 mV
     - 32.3 mV
     - 525 ps
     - 415.0 fJ
     - 0, 0
   * - sf_cold
     - 1.20 mV
     - 18.1 mV
     - 1203 ps
     - 273.4 fJ
     - 15, 12
   * - fs_cold
     - 1.66 mV
     - 24.9 mV
     - 1084 ps
     - 276.6 fJ
     - 14, 9

Decided by the outputs, the trim searches now close at every corner but
ss_hot. There the untrimmed trip point is -0.050 mV after a decision for Q low
and 0.325 mV after one for Q high, with the outputs a full supply apart on the
trials that set the bracket, so the core itself carries the last decision into
the next at ss_hot, and ``benches/trip.py`` refuses the range. The trim bench
found at most 0.094 mV elsewhere. The energy is higher than with the ideal
clock because the driver now pays for the 14.5 fF of CLK wiring and the gates.
That wiring also slows the driver's edges, to 46 ps at ff_hot and 83 to 89 ps
at ss_cold and ss_hot. The decision bench times the rising one of Q and QB at
1 mV, and at ss_hot and ss_cold neither rises within the evaluation window.

What holds the decision back at the slow corners shows in one transient of the
extracted block at ss_cold, with INP - INN at 8.9 mV, 1 mV above the trip point
that the decision bench found there. CLK crosses half the supply at 3.765 ns,
INTP at 4.033 ns, OUTN at 4.414 ns, SET at 4.688 ns and Q at 4.931 ns, so Q
comes 1.17 ns after the clock edge and just before the clock falls. The
integrating nodes take 0.27 ns, the discharge of the outputs until the pmos pair
takes over 0.38 ns, the isolating inverter 0.27 ns and the NOR latch with its
output inverter 0.24 ns. The same transient was run with devices of that
extraction multiplied and its wiring left as it is (``m`` added in the netlist,
single ngspice runs, 2026-12-21):

.. list-table::
   :header-rows: 1

   * - Devices multiplied by two
     - Q after the clock edge
   * - none
     - 1.17 ns
   * - NOR latch and output inverters
     - 1.15 ns
   * - tail
     - 1.10 ns
   * - input pair
     - 0.99 ns
   * - input pair and tail
     - 0.93 ns
   * - input pair, tail and M3 to M6
     - 0.85 ns
   * - input pair, tail, M3 to M6, isolating inverters, NOR latch and output inverters
     - 0.75 ns

The input is the same in every row, so the overdrive changes with each
variant's trip point, and the wiring of the larger devices is missing. The
table therefore ranks the changes rather than predicting them. The wiring does
not grow with the devices, so drive buys back more time on the layout than on
the schematic.

Two study candidates were then drawn and extracted with a 20 um input pair and
3 um M3 to M6, one with a 2 x 8 um tail and one with 2 x 16 um
(``extracted_pair16_tail16_latch3`` and ``extracted_pair16_tail32_latch3`` in
``benches/study/candidates.py``, decision bench by ``signoff sim`` of
``benches/study/layout_candidate.toml`` at ss_hot and ss_cold, 2026-12-21).
At ss_hot both now decide within the window, in 911 ps and 886 ps. At ss_cold
Q still rises 1.07 ns and 1.05 ns after the clock edge, QB not within the
window, and the trip points at TRIM = +15 and -16 lie only about 11 mV from
the untrimmed one. Drive alone therefore does not close the slow corners, and
it costs trim range, because the wider pair lowers I/gm at ss_cold.

The schematic of the previous sizing (0.5 um precharge devices, no wiring)
gave 5.73 mV and 6.19 mV of offset, a trim range of 45.9 mV at ss_cold,
769 ps at ss_cold and 194.1 fJ at ff_hot (``signoff run`` of 2026-12-20). At
ss_cold most of the decision time went into regeneration: after the
integrating nodes had run down, OUTP and OUTN sat together near 0.55 V, where
the cross-coupled devices at 1.08 V and -40 C are barely on. Ten sizings of the
core and unit in the trim closure (``doc/trim_study.rst``) came no closer than
669 ps there.

Energy budget
-------------

The energy row binds at ff_hot, and the architecture splits the 188 fJ that
the block may draw there into shares by net group (duclay architecture,
section Capacitance budget). To see where the energy goes, we charge each
group with what its own supply branch draws in the energy bench.
``benches/study/anatomy.py`` writes a study schematic from the block schematic
in which every device terminal on VDD reaches VDD through a 0 V source of its
group, and a few paths between groups get a source as well. It then runs
``benches/study/anatomy.sp``, which is the energy bench with one more integral
for each source over the same 16 periods, with ``signoff sim`` at ff_hot. The
bench's own figure comes from a second run, of ``benches/energy.sp`` on the
same schematic without the sources.

Most groups are one branch, but some charge crosses between groups inside the
block, and the script books it as follows.

.. list-table::
   :header-rows: 1

   * - Group
     - Charged with
   * - CLK load
     - what the clock driver draws with the block, less what its unloaded twin
       draws
   * - INTP and INTQ
     - M9 and M10, and what M7 and M8 pass to the nodes through M3 and M4
       while CLK is low, less the TAIL charge below
   * - OUTP and OUTN
     - M7 and M8 less that transfer, and the restore of the output that stays
       high
   * - TAIL
     - the charge that reaches TAIL through the input pair while CLK is low,
       and the pair's own source junctions over the swing of TAIL
   * - isolating inverters, second inverters, output stages and holding pair
       with the 5 fF loads, plate drivers
     - each its own VDD branch
   * - crowbar
     - M5 and M6, less the restore of the output that stays high

The transfer through M3 and M4 is not small. On the side whose output fell,
M3 (or M4) has its gate on the other output, which is high, so in reset M7 (or
M8) charges the integrating node together with the output until the node is
one threshold below VDD. On the probe sizing this moves 9.8 fJ from the output
branches to the integrating nodes.

Two parts have no terminal of their own to sense. The pair's source junctions
fill through the pair's channel, so their charge is their capacitance from the
PDK's device table over the measured swing of TAIL. The output that stays high
dips during regeneration and M5 or M6 pulls it back, so that charge is the
output's capacitance (``duclay.sizing.output_capacitance`` and the wiring) from
its lowest level to its level at the end of evaluation. The rest of what M5
and M6 draw is the crowbar current.

INTP and INTQ are split into the trim units, the row dummies, the wiring and
the rest (pair drains, M3/M4 sources and precharge drains). The wiring
capacitor is exact, so it is booked as its capacitance times VDD times the
measured swing. What the nodes draw beyond it is shared among the device parts
by their charge over the swing, from ``duclay.sizing.node_capacitance`` and,
for the dummies, the junction data of the same table.

The script refuses a run (exit 2) whose groups do not add up to the energy
bench's figure within 0.2 fJ, or whose sense sources do not add up to the
deck's own VDD integral within 0.05 fJ. A device on VDD that belongs to no group is
refused when the study schematic is written. A log with a missing or garbled
integral or level fails, and a missing integral never counts as zero.

Anatomy
~~~~~~~

We ran the anatomy on three schematics with the NOR latch and output
inverters that the block then had, each with the budget's wiring as
capacitors inside the block (4 fF on each of INTP and INTQ, 2.5 fF on each of
OUTP and OUTN, 5 fF on CLK). Run (a) is the block schematic at the former
sizing (8 um pair, 2 x 4 um tail, 1.5 um cross-coupled pairs, 1 um precharge
devices, 0.15 by 0.4 um units, isolating inverters, NOR latch and output
inverters at 0.5/1, 1/2 and 1/2 um). Run (b) is the architecture's probe sizing, built by
``duclay.sizing`` from the study's ``LEAN`` targets with the noise target at
1.0 mV. It has a 6 um pair in four fingers, a 2 x 4 um tail, 1 um cross-coupled
pairs, 0.5 um precharge devices, 0.15 by 0.45 um units, isolating inverters and
NOR latch at 0.15/0.3 um and output inverters at 0.5/1 um. Run (c) is the block
schematic with the dummy fingers of the layout rows
(``build/netlist/strongarm_layout.spice``), which is what LVS holds the layout
to. Every run is at the untrimmed code of the energy bench. Each code has 31
units on, so the code moves the trim units between INTP and INTQ but not
their sum.

.. list-table:: Energy per decision at ff_hot in fJ (``python3 benches/study/anatomy.py`` with (a) ``landed_wired --wiring``, (b) ``probe_wired --probe --wiring``, (c) ``layout_wired --schematic build/netlist/strongarm_layout.spice --wiring``, 2026-12-21)
   :header-rows: 1

   * - Group
     - (a) block
     - (b) probe
     - (c) layout rows
   * - CLK load
     - 45.76
     - 39.02
     - 45.75
   * - trim units
     - 53.78
     - 60.68
     - 50.43
   * - row dummies
     - 0.00
     - 0.00
     - 36.15
   * - wiring on INTP and INTQ
     - 13.93
     - 13.93
     - 13.93
   * - pair drains, M3/M4 sources, precharge drains
     - 30.45
     - 22.33
     - 28.56
   * - OUTP and OUTN
     - 26.76
     - 18.22
     - 29.59
   * - TAIL
     - 15.96
     - 13.58
     - 15.97
   * - isolating inverters
     - 14.66
     - 3.56
     - 14.66
   * - NOR latch
     - 34.57
     - 9.13
     - 34.51
   * - output inverters and 5 fF loads
     - 15.84
     - 12.70
     - 15.80
   * - plate drivers
     - 1.14
     - 1.11
     - 1.11
   * - crowbar
     - 4.59
     - 3.25
     - 4.39
   * - sum of groups
     - 257.44
     - 197.50
     - 290.85
   * - energy bench
     - 257.44
     - 197.50
     - 290.86

In every run the groups and the energy bench agree within 0.001 fJ. The
probe sizing gives 197.5 fJ, against the 196.4 fJ that the architecture
records for the same sizing, wiring and clock driver. The corrections above
come out as follows in the same runs.

.. list-table:: Parts moved between branches, fJ per decision at ff_hot (same runs)
   :header-rows: 1

   * - Part
     - (a) block
     - (b) probe
     - (c) layout rows
   * - M7/M8 charge passed to INTP and INTQ through M3/M4
     - 6.81
     - 9.81
     - 10.25
   * - TAIL charge through the pair
     - 6.04
     - 5.88
     - 6.06
   * - pair source junctions over the swing of TAIL
     - 9.92
     - 7.69
     - 9.91
   * - M5 and M6 in all
     - 12.17
     - 8.52
     - 12.18
   * - of which the restore of the output that stays high
     - 7.58
     - 5.27
     - 7.79

The split of INTP and INTQ leans on the device table, so a test holds it to
the simulation. ``tests/test_anatomy.py`` runs the anatomy deck once at ff_hot
on the block schematic without wiring and compares what INTP and INTQ draw
with the sum of their device parts from ``duclay.sizing.node_capacitance``
times VDD times the measured swing. The test passes between 0.75 and 1.33,
which catches a factor of two. The same code, run outside pytest on
2026-12-21, gave 84.5 fJ drawn against 82.4 fJ from the capacitance.

Against the shares
~~~~~~~~~~~~~~~~~~

The script prints every share with its margin and names the share with the
smallest margin in femtojoules. The total is the binding figure. A total over 188 fJ
is a miss (exit 1), and then every share over its figure is listed as a miss
as well. A share over its figure while the total holds is printed as over but
is no miss, because the architecture lets the study move energy between
shares as long as the total stays at or under 188 fJ. The script holds the
architecture's shares until the architecture takes the changed table below.

.. list-table:: Shares of the architecture against the anatomy, fJ at ff_hot (same runs)
   :header-rows: 1

   * - Share
     - Budget
     - (a) block
     - (b) probe
     - (c) layout rows
   * - CLK load
     - 39
     - 45.76
     - 39.02
     - 45.75
   * - INTP and INTQ
     - 102
     - 98.16
     - 96.94
     - 129.07
   * - OUTP and OUTN
     - 13
     - 26.76
     - 18.22
     - 29.59
   * - TAIL
     - 6
     - 15.96
     - 13.58
     - 15.97
   * - isolating inverters, SR latch, output inverters and loads
     - 23
     - 65.08
     - 25.39
     - 64.97
   * - crowbar and plate drivers
     - 5
     - 5.72
     - 4.36
     - 5.50
   * - Total
     - 188
     - 257.44
     - 197.50
     - 290.85

All three runs miss the total. The block misses it by 69 fJ, and most of that
is the latch path. Its NOR latch alone takes 34.6 fJ with 1/2 um NOR gates
that drive 1/2 um output inverters, where the probe's NOR latch at 0.15/0.3 um
driving 0.5/1 um inverters takes 9.1 fJ. The 1 um precharge devices
cost the block 6.7 fJ of clock over the probe's 0.5 um devices. Run (c) shows
what the dummy fingers of the current layout rows add, 36.2 fJ on INTP and
INTQ. The architecture does not allow a row dummy to share diffusion with P,
Q, OUTP or OUTN, and the layout of this commit still has the input pair's end
dummies, the M3/M4 row's dummies and a precharge dummy on each integrating
node.

Changed budget
~~~~~~~~~~~~~~

Two shares of the architecture leave out charge that the anatomy finds in
their groups, so they grow, and the integrating nodes give up the difference.
The total stays at 188 fJ and the wiring column is unchanged.

.. list-table:: Capacitance budget at ff_hot, changed from the anatomy (probe figures from run (b) above)
   :header-rows: 1

   * - Share
     - Architecture
     - Changed
     - Probe (b)
     - Reason
   * - CLK load (wiring 5 fF)
     - 39 fJ
     - 39 fJ
     - 39.02 fJ
     - The probe lands on it.
   * - INTP and INTQ (wiring 4 fF each)
     - 102 fJ
     - 89 fJ
     - 96.94 fJ
     - Gives up the 13 fJ that TAIL and the outputs need. See the note below.
   * - OUTP and OUTN (wiring 2.5 fF each)
     - 13 fJ
     - 18 fJ
     - 18.22 fJ
     - The output that stays high dips to 0.82 V or 0.90 V during
       regeneration, and M5 or M6 restores it, 5.3 fJ on the probe. The
       precharge of the output that fell takes 12.9 fJ there.
   * - TAIL
     - 6 fJ
     - 14 fJ
     - 13.58 fJ
     - The pair's source junctions fill through the pair every reset and are
       emptied by the tail every evaluation, 7.7 fJ on the probe beside the
       5.9 fJ that reaches the tail's drains.
   * - isolating inverters, SR latch, output inverters and loads
     - 23 fJ
     - 23 fJ
     - 25.39 fJ
     - Unchanged. The probe is 2.4 fJ over, and the two 5 fF loads alone take
       8.7 fJ (5 fF times 1.32 V squared, one output rising a decision), so
       the saving has to come from the output inverters and the NOR latch
       that drives them.
   * - crowbar and plate drivers
     - 5 fJ
     - 5 fJ
     - 4.36 fJ
     - Unchanged. The crowbar is what M5 and M6 draw beyond the restore of the
       output.
   * - Total
     - 188 fJ
     - 188 fJ
     - 197.50 fJ
     -

The integrating nodes are where the architecture already looked for the
probe's missing energy, and the changed share asks 8 fJ of them on the probe
sizing. Two changes would give about that, estimated from the device table
(``duclay.sizing.node_capacitance`` at ff_hot over the full swing, not
simulated). Units of 0.15 by 0.40 um instead of 0.45 um take 1.4 fF off each
node (5.0 fJ), and a 4.5 um pair instead of 6 um takes 1.2 fF off each node
(4.1 fJ). The shorter unit costs trim range at ss_cold and the smaller pair
costs offset, so the closure study has to weigh them against the trim_range and
offset_sigma rows.

Anatomy of the chosen sizing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same script on the block schematic at the chosen sizing (Devices above),
with the budget's wiring, run (d), and on its layout schematic with the row
dummies of the redrawn rows, run (e):

.. list-table:: Energy per decision at ff_hot in fJ (``python3 benches/study/anatomy.py`` with (d) ``chosen_wired --wiring`` and (e) ``chosen_layout_wired --schematic build/netlist/strongarm_layout.spice --wiring``, 2026-12-22)
   :header-rows: 1

   * - Group
     - (d) block
     - (e) layout rows
   * - CLK load
     - 35.58
     - 35.57
   * - trim units
     - 56.91
     - 56.63
   * - row dummies
     - 0.00
     - 0.00
   * - wiring on INTP and INTQ
     - 13.93
     - 13.93
   * - pair drains, M3/M4 sources, precharge drains
     - 19.30
     - 19.21
   * - OUTP and OUTN
     - 22.31
     - 22.27
   * - TAIL
     - 9.85
     - 14.20
   * - isolating inverters
     - 9.48
     - 9.49
   * - second inverters
     - 4.13
     - 4.12
   * - output stages, holding pair and 5 fF loads
     - 14.39
     - 14.40
   * - plate drivers
     - 1.14
     - 1.16
   * - crowbar
     - 3.48
     - 3.48
   * - sum of groups, and the energy bench
     - 190.51
     - 194.46

The row dummies draw nothing from P, Q or the outputs: against the 36.2 fJ of
run (c), the dummies of the redrawn rows cost the junctions of the input
pair's eight end dummies on TAIL (4.4 fJ more on TAIL in (e)). Both runs miss
the 188 fJ total, (d) by 2.5 fJ and (e) by 6.5 fJ. These schematics carry no
wiring on the latch's nets, so they show the latch's devices alone: the
skewed isolating inverters, the second inverters and the output stages take
28.0 fJ, and the isolating pmos loads OUTP and OUTN. The latch nets' wiring
on the extraction (section SR latch) adds to that, and the block draws 288.6 fJ
there (Results above). The script prints the architecture's shares, against
which OUTP and OUTN (22.3 against 13 fJ), TAIL and the latch path are over.
Against the changed table above, OUTP and OUTN are 4.3 fJ over their 18 fJ
in both runs, and TAIL is 4.2 fJ under its 14 fJ in (d) and 0.2 fJ over it in
(e).

Only ff_hot was run, and only on schematics with the budget's wiring as lumped
capacitors. No anatomy of the extracted block has been run, and ff_cold,
where the sizing checks the noise target against the energy, was not looked
at.
