Decision time at the slow corners
=================================

The decision_time row asks for at most 500 ps from CLK rising (50 %) to Q or
QB (50 %), 1 mV beyond the trip point, in both directions, with 5 fF on Q and
QB, at untrimmed and at both ends of TRIM, at every corner. At the slow cold
corners the StrongARM in this kit runs out of supply. The two cross-coupled
pairs together need more gate drive than VDD gives them, so after integration
the outputs sit where neither pair conducts well, and the difference between
them grows slowly. For the sampler the figure that matters more is whether the
decision is finished at all before CLK falls 1.25 ns after the edge, because a
decision still under way then is lost, and that has to hold for small inputs
too.

What was simulated
------------------

Every figure here is from the block schematic as built on 2026-12-21
(``build/netlist/strongarm.spice``, 07:15 UTC, the sizes of StrongARM block,
section Devices, with the NOR latch and output inverters that the block then
had), not from the extraction. The block has since taken another SR latch
(StrongARM block document, section SR latch), so the scripts of this study
now build their baselines with that latch. The study decks add the wiring of
the capacitance budget as capacitors to ground inside a copy of the block
subcircuit: 4 fF on each of INTP and INTQ, 2.5 fF on each of OUTP and OUTN and
5 fF on CLK. Two sizings serve as baselines:

.. list-table::
   :header-rows: 1

   * - Baseline
     - Sizes
   * - landed
     - the schematic as built: tail 2 x 4 um, pair 8 um, M3 to M6 1.5 um,
       precharge 1 um, units 0.15 x 0.4 um, isolating inverters 0.5/1 um,
       NOR latch and output inverters 1/2 um (nmos/pmos)
   * - lean
     - the probe sizing of the capacitance budget: tail 2 x 4 um, pair 6 um,
       M3 to M6 1 um, precharge 0.5 um, units 0.15 x 0.45 um, isolating
       inverters and NOR latch 0.15/0.3 um, output inverters 0.5/1 um

The schematic has no dummy diffusion on INTP, INTQ or the outputs, so the lean
sizing needs no change there. ``benches/study/decision_netlists.py`` writes
every variant of this section from the built schematic into
``build/study/decision_time/netlists/``, and
``benches/study/decision_time.py`` writes one folder per run under
``build/study/decision_time/`` (``KIND.VARIANT.CORNER``) with the deck, the
corner lines, a copy of the variant netlist, the log and the start time of the
run (``run.json``). Every study run is single-threaded ngspice, and at most two
of them ran at once.

The decision deck (``benches/study/decision_time.sp`` with
``benches/study/decision_time_search.inc``) is a copy of the product's trip
search with three changes:

* A trial is decided by the sign of OUTP - OUTN 1.2 ns after the clock edge,
  so a decision still under way near the trip point counts on the side it is
  heading for.
* The trials take the same 5 ps step limit as the decision runs.
* Each decision run goes on to 6.2 ns, past the falling clock edge, and
  measures every stage of the decision as well as the highest level that the
  losing isolating inverter's output reaches.

The second change was forced by a probe at ff_hot with TRIM = -16 on the lean
sizing. With 50 ps steps the trip point lay between -116.6 mV and -117.6 mV,
with 5 ps steps between -117.6 mV and -118.6 mV, so the decision "1 mV below
the trip point" went the wrong way and gave no time at all (runs
``steps50.lean.ff_hot/steps.sp`` and ``steps5.lean.ff_hot/steps.sp``, 2026-12-21
07:40 and 07:41 UTC). At ss_cold the two step limits agree within one
bisection step.

Each search runs TRIM = 0, +15 and -16 (TRIMH and TRIMQ clear) and searches
TRIM = 0 once more after a decision for Q high, which gives the hysteresis of
the untrimmed trip point.

.. list-table:: Runs
   :header-rows: 1

   * - Run
     - Command (``.venv/bin/python benches/study/decision_time.py ...``)
     - Deck in each run folder
     - Date (UTC, start)
   * - T
     - ``thresholds``
     - ``thresholds.SIZE.CORNER/thresholds.sp``
     - 2026-12-21 07:21
   * - S
     - ``search VARIANT`` (all seven corners)
     - ``search.VARIANT.CORNER/decision_time.sp``
     - 2026-12-21 07:41 to 09:41, one variant at a time (table Searches)
   * - R
     - ``resolve VARIANT`` (ss_cold for every variant, the other corners for
       landed, lean and lean_kick_gated_skewed)
     - ``resolve.VARIANT.CORNER/decision_time_resolve.sp``
     - 2026-12-21 09:02 to 09:45
   * - E
     - ``energy VARIANT --corners ff_hot``
     - ``energy.VARIANT.ff_hot/decision_time_energy.sp``
     - 2026-12-21 09:01, the landed attempts 09:43

.. list-table:: Searches (run S)
   :header-rows: 1

   * - Variant
     - Started
   * - landed
     - 07:41 to 07:46
   * - lean
     - 07:46 to 07:52
   * - lean_nm_buffered
     - 07:53 to 07:57
   * - lean_nm_direct
     - 07:59 to 08:02
   * - lean_skewed
     - 08:04 to 08:09
   * - lean_strong
     - 08:11 to 08:17
   * - lean_kick
     - 08:19 to 08:23
   * - lean_kick_gated
     - 08:25 to 08:33
   * - lean_kick_gated_skewed
     - 08:34 to 08:42
   * - lean_kick_skewed
     - 08:45 to 08:52
   * - landed_bare, lean_bare (TRIM = 0 only)
     - 08:55 to 08:57
   * - landed_skewed
     - 09:31 to 09:36
   * - landed_kick_skewed
     - 09:36 to 09:41

Thresholds at the start of regeneration
---------------------------------------

While INTP and INTQ run down, M3/M4 have gate and drain at VDD, so they start
to conduct when VDD minus their source voltage reaches their threshold at that
source voltage. Run T finds that point with a DC sweep of the source of a kit
device of M3's size (gate and drain at VDD, bulk at VSS) and reads the
model's threshold (``vth`` of the PSP model) there. M5/M6 have their source at
VDD, and we read their threshold with gate and drain together at VDD (the
start of regeneration) and at half supply. The end of integration in the
stage split below is defined with this threshold: it is the moment the common
mode of INTP and INTQ has fallen to VDD minus the lifted M3/M4 threshold.

.. list-table:: Thresholds of the landed M3/M4 and M5/M6 (1.5 um, two fingers), run T
   :header-rows: 1

   * - Corner
     - VDD
     - M3/M4 source at start
     - Vtn, source lifted
     - Vtn, source at VSS
     - abs(Vtp), outputs at VDD
     - abs(Vtp), outputs at half supply
     - VDD - Vtn (lifted) - abs(Vtp) (at VDD)
   * - ss_cold
     - 1.08 V
     - 0.501 V
     - 0.579 V
     - 0.530 V
     - 0.543 V
     - 0.530 V
     - -42 mV
   * - tt
     - 1.20 V
     - 0.676 V
     - 0.524 V
     - 0.456 V
     - 0.437 V
     - 0.422 V
     - +239 mV
   * - fs_cold
     - 1.08 V
     - 0.571 V
     - 0.509 V
     - 0.451 V
     - 0.510 V
     - 0.497 V
     - +61 mV
   * - sf_cold
     - 1.08 V
     - 0.523 V
     - 0.557 V
     - 0.505 V
     - 0.446 V
     - 0.433 V
     - +77 mV
   * - ss_hot
     - 1.08 V
     - 0.555 V
     - 0.525 V
     - 0.467 V
     - 0.438 V
     - 0.424 V
     - +117 mV
   * - ff_cold
     - 1.32 V
     - 0.818 V
     - 0.502 V
     - 0.422 V
     - 0.415 V
     - 0.398 V
     - +403 mV
   * - ff_hot
     - 1.32 V
     - 0.878 V
     - 0.442 V
     - 0.353 V
     - 0.301 V
     - 0.284 V
     - +577 mV

The lean devices (1 um, two fingers) read 4 to 7 mV higher at ss_cold (Vtn
0.583 V lifted, abs(Vtp) 0.550 V). At ss_cold the two pairs need 1.122 V
between them and get 1.08 V. The headroom sorts the corners into three groups:
ss_cold with none, the other three slow corners with 61 to 117 mV, and tt and
the fast corners with 239 mV and more. The decision times below fall into the
same groups. Within the middle group the nmos threshold counts for more than the
pmos one, because the input pair and M3/M4 carry the integration and the first
part of the regeneration, so fs_cold, with the lowest lifted Vtn of the group,
is the fastest of them.

One decision at ss_cold
-----------------------

The split below is the decision at TRIM = 0, 1 mV above and 1 mV below the trip
point, from the decision runs of run S. ``benches/study/stages.py`` reads the
measure lines of the log and prints it (``benches/study/stages.py
build/study/decision_time/search.landed.ss_cold/run.log``). Each stage ends
where its node crosses half supply, except the end of integration (defined
above).

.. list-table:: Stage split at ss_cold, TRIM = 0, Q rising / QB rising, in ps (run S)
   :header-rows: 1

   * - Stage
     - landed
     - lean
     - landed, no trim, no wiring
     - lean, no trim, no wiring
   * - CLK to end of integration
     - 154 / 154
     - 180 / 180
     - 58 / 58
     - 51 / 51
   * - to the falling output (OUTN or OUTP)
     - 229 / 227
     - 236 / 234
     - 169 / 167
     - 148 / 149
   * - isolating inverter (SET or RESET)
     - 269 / 266
     - 247 / 242
     - 374 / 369
     - 395 / 401
   * - NOR latch (LQB or LQ)
     - 85 / 85
     - 81 / 81
     - 83 / 83
     - 78 / 78
   * - output inverter (Q or QB)
     - 55 / 55
     - 75 / 75
     - 55 / 55
     - 75 / 75
   * - CLK to Q or QB
     - 792 / 788
     - 820 / 812
     - 739 / 732
     - 747 / 754

The half-supply crossing of the falling output does not mark the end of
regeneration. Once INTP and INTQ are down (about 0.35 ns after the edge on
the lean sizing) the two outputs fall together to about 0.6 V, and at 1 mV the
difference between them is still 88 mV 0.4 ns after the edge (OUTP 0.646 V,
OUTN 0.558 V, run ``wave.lean.ss_cold/decision_time_wave.sp``, 2026-12-21
09:13 UTC, which prints the node voltages every 40 ps). The
falling output then goes on down slowly, because the other output comes back
up only through M5 or M6, whose gate drive is the falling output's distance
below VDD less 0.54 V. The isolating inverter, itself starved in the same way,
flips only when its input is well below half supply (SET crosses half supply
with OUTN near 0.25 V in the same run), so most of its 250 to 400 ps is the
tail of the regeneration. Without the trim arrays and wiring the
nodes integrate in a third of the time, the outputs start regenerating with
less signal, and the time moves into the inverter stage: the total drops by
only 53 to 66 ps.

The test ``tests/test_stages.py`` checks the reader on a stage out of order and
on a missing, failed or garbled measure line, and compares the isolating
inverter's delay in one transient of the block at ss_cold with the same SR
latch run alone from the recorded OUTN and OUTP waveforms. On the landed
schematic with 4.8 mV beyond the trip point both gave 146.5 ps (folder
``latchcheck.landed.ss_cold``, decks ``block.sp`` and ``latch.sp``, 2026-12-21
09:01 UTC).

Baselines over the corners
--------------------------

.. list-table:: Decision time in ps, worst of Q and QB rising, at TRIM = 0 / over TRIM = 0, +15 and -16 (run S)
   :header-rows: 1

   * - Corner
     - landed
     - lean
   * - tt
     - 388 / 390
     - 401 / 402
   * - ss_hot
     - 586 / 588
     - 606 / 606
   * - ss_cold
     - 792 / 808
     - 820 / 840
   * - ff_hot
     - 258 / 259
     - 267 / 267
   * - ff_cold
     - 276 / 276
     - 287 / 287
   * - sf_cold
     - 575 / 582
     - 590 / 598
   * - fs_cold
     - 521 / 524
     - 525 / 528

Both baselines meet 500 ps at tt, ff_hot and ff_cold and miss it at the four
slow corners, and both finish every decision at 1 mV within 0.85 ns, well
inside the half period. The untrimmed trip point moved by at most 0.094 mV (two
bisection steps) after a decision for Q high. The landed sizing draws
218.9 fJ at ff_hot with the ideal clock and the lean one 161.5 fJ (run E), so
the lean sizing is the one the energy row can live with, and most attempts
below start from it.

Lower bound
-----------

With both trim arrays and their drivers removed and no wiring at all, the
decision at ss_cold still takes 739 ps on the landed sizing and 754 ps on the
lean one (variants ``landed_bare`` and ``lean_bare``, run S, TRIM = 0, worst of
both polarities). At the other slow corners the same bare schematics take 495
and 480 ps at ss_hot, 474 and 452 ps at sf_cold and 462 and 444 ps at fs_cold.
So at ss_cold no trim array and no layout can bring this topology near
500 ps, and at the other three slow corners the bare core leaves between 5 and
56 ps for the trim arrays and every femtofarad of wiring.

Attempts
--------

Each attempt changes the regeneration or the latch path of the lean sizing
with the budget's wiring, and the two that did best on it were run on the
landed sizing as well. The netlist text of each is in
``benches/study/decision_netlists.py``. The energy comes from a copy of the
energy bench with the ideal clock source
(``benches/study/decision_time_energy.sp``), so the clock load is booked at
about 7 fJ rather than the 39 fJ that a driver draws (duclay architecture,
section Capacitance budget). The differences between variants are what it is
for.

.. list-table::
   :header-rows: 1

   * - Variant
     - Change
   * - lean_nm_buffered
     - The SR latch is replaced by a latch after Nikoozadeh and Murmann. The
       falling output pulls its own side up through a pmos and the other side
       down through an nmos, and a weak inverter pair (0.15/0.3 um) holds the
       state. Each output drives one isolating inverter (0.15/0.3 um), which
       drives the nmos pull-down (0.5 um) and, through a second inverter
       (0.3/0.6 um), the pmos pull-up (1 um).
   * - lean_nm_direct
     - The same latch with the pmos pull-ups gated by OUTN and OUTP
       themselves, so Q can start rising as soon as the falling output is a
       pmos threshold below VDD.
   * - lean_skewed
     - Isolating inverters skewed up: nmos 0.15 um long 0.3 um, pmos 0.9 um,
       so they flip earlier on the falling output.
   * - lean_strong
     - Strong M3/M4 (3 um) with light outputs (M5/M6 0.5 um, output precharge
       0.3 um).
   * - lean_kick
     - A pmos kick (0.3 um, 0.3 um long) from VDD to each output, with its
       gate on the integrating node of the same side. It turns on only once
       integration has pulled the nodes down a pmos threshold, holds the common
       mode of the outputs where M3/M4 are in strong inversion, and favours the
       output whose input discharges faster. It is ratioed against M3/M4 until
       the clock falls.
   * - lean_kick_gated
     - The kick in series with a pmos switch (0.6 um) opened by the isolating
       inverter of its own output, so the losing side stops drawing current
       once it has fallen.
   * - lean_kick_gated_skewed, lean_kick_skewed
     - The gated and the plain kick with the skewed isolating inverters.
   * - landed_skewed, landed_kick_skewed
     - The skew on the landed sizing (nmos 0.3 um long 0.3 um, pmos 1.5 um),
       alone and with a plain kick of 0.45 um, 0.3 um long.

Each row below is run S of its variant, with the deck
``build/study/decision_time/search.VARIANT.CORNER/decision_time.sp`` and the
start times of the table Searches.

.. list-table:: Decision time in ps, worst of Q and QB rising at TRIM = 0 / over TRIM = 0, +15 and -16 (run S)
   :header-rows: 1

   * - Variant
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
     - sf_cold
     - fs_cold
     - Energy at ff_hot, ideal clock (run E)
   * - lean (baseline)
     - 401 / 402
     - 606 / 606
     - 820 / 840
     - 267 / 267
     - 287 / 287
     - 590 / 598
     - 525 / 528
     - 161.5 fJ
   * - lean_nm_buffered
     - 413 / 414
     - 624 / 628
     - 842 / 863
     - 272 / 272
     - 293 / 293
     - 602 / 613
     - 552 / 556
     - 164.0 fJ
   * - lean_nm_direct
     - 364 / 368
     - 545 / 549
     - 768 / 793
     - 228 / 228
     - 262 / 263
     - 548 / 559
     - 501 / 509
     - 161.7 fJ
   * - lean_skewed
     - 388 / 389
     - 582 / 585
     - 798 / 823
     - 246 / 246
     - 279 / 279
     - 584 / 590
     - 513 / 519
     - 167.4 fJ
   * - lean_strong
     - 398 / 399
     - 598 / no trip point found at TRIM = -16
     - 936 / 953
     - 250 / 250
     - 285 / 285
     - 616 / 623
     - 557 / 562
     - 170.5 fJ
   * - lean_kick
     - 427 / 429
     - 634 / 639
     - 742 / 757
     - 286 / 286
     - 308 / 310
     - 608 / 616
     - 510 / 515
     - 221.2 fJ
   * - lean_kick_gated
     - 446 / 450
     - 669 / 672
     - 781 / 794
     - 300 / 300
     - 321 / 322
     - 633 / 644
     - 543 / 549
     - 170.6 fJ
   * - lean_kick_gated_skewed
     - 432 / 435
     - 645 / 649
     - 758 / 770
     - 278 / 278
     - 311 / 312
     - 623 / 631
     - 527 / 530
     - 175.9 fJ
   * - lean_kick_skewed
     - 424 / 427
     - 632 / 635
     - 736 / 749
     - 267 / 269
     - 306 / 308
     - 609 / 617
     - 506 / 511
     - 227.1 fJ
   * - landed (baseline)
     - 388 / 390
     - 586 / 588
     - 792 / 808
     - 258 / 259
     - 276 / 276
     - 575 / 582
     - 521 / 524
     - 218.9 fJ
   * - landed_skewed
     - 383 / 385
     - 580 / 581
     - 787 / 803
     - 249 / 249
     - 272 / 272
     - 573 / 581
     - 517 / 521
     - 223.1 fJ
   * - landed_kick_skewed
     - 416 / 419
     - 619 / 622
     - 726 / 742
     - 271 / 271
     - 299 / 301
     - 603 / 612
     - 507 / 512
     - 309.9 fJ

Every decision measured on an attempt finishes within 0.96 ns of the clock
edge at 1 mV, inside the 1.25 ns half period, at every corner. What else each
one showed:

.. list-table::
   :header-rows: 1

   * - Variant
     - Result
   * - lean_nm_buffered
     - Slower everywhere, by 5 to 28 ps. Each isolating inverter now drives
       the 0.5 um pull-down and the 0.3/0.6 um buffer instead of one NOR input,
       which adds 39 ps to it at ss_cold, and the NOR stage it replaces was
       hardly slower than the buffer.
   * - lean_nm_direct
     - The fastest at every corner but ss_cold, and 501 ps at fs_cold, but the
       pmos pull-up's gate loads the falling output by the latch's state. The
       untrimmed trip point moved by 0.375 mV at ss_cold and 1.17 mV at ff_hot
       with the last decision, against the 0.2 mV that the trim bench accepts,
       and the faster of its two polarities is flattered by it. Rejected.
   * - lean_skewed
     - 6 to 24 ps faster, but at ff_hot the losing inverter's output rose to
       0.66 V, half the supply, while the outputs fell together. After an
       opposite decision that input's NOR output is already low, so nothing
       happens, but when a decision repeats the last one it pulls on the NOR
       output that holds the state. In such a repeat at ff_hot the loser rose
       to 0.63 V and QB, which must stay low, to 3 mV (run
       ``repeat.lean_skewed.ff_hot/decision_time_wave.sp``, 2026-12-21
       09:13 UTC). The margin is thin, so the skew that helps at ss_cold is
       limited by ff_hot.
   * - lean_strong
     - Slower at ss_cold by 116 ps. The wide M3/M4 load the outputs with their
       gates, and the narrow M5/M6 bring the winning output back up too slowly
       for the isolating inverter. The search at TRIM = -16 at ss_hot did not
       find the trip point (its first estimate had the wrong sign).
   * - lean_kick
     - 78 ps faster at ss_cold and 15 ps at fs_cold, and it cuts the
       regeneration time constant at ss_cold from 176 to 194 ps to 63 to 70 ps
       (section Small inputs), but it is slower by 18 to 28 ps at the other
       corners, where it holds the common mode too high, and its ratioed
       current costs 60 fJ at ff_hot.
   * - lean_kick_gated
     - The switch cuts the kick's cost to 9 fJ, and half of the gain at
       ss_cold is kept (39 ps). Slower than the baseline by 18 to 63 ps at
       every other corner.
   * - lean_kick_gated_skewed
     - The skew brings back part of the kick's loss at the corners where the
       pmos threshold is low. The losing inverter's output reached 0.38 V at
       ff_hot.
   * - lean_kick_skewed
     - The fastest lean variant at ss_cold (736 ps at TRIM = 0) and 506 ps at
       fs_cold, at 66 fJ more than the baseline.
   * - landed_skewed
     - 2 to 9 ps faster than the landed sizing at every corner, for 4 fJ. The
       losing inverter's output reached 0.40 V at ff_hot.
   * - landed_kick_skewed
     - The fastest of all at ss_cold (726 ps at TRIM = 0, 742 ps over the
       codes) and 507 ps at fs_cold, but slower than the landed sizing by 13
       to 33 ps at the other corners, and the kick costs 91 fJ at ff_hot.

Other kick sizes were worse at ss_cold (table below, TRIM = 0 only). A
narrower kick helps less, and the more a wider one holds the outputs up, the
longer the losing output takes to fall past it.

.. list-table:: Kick size at ss_cold, TRIM = 0, worst of Q and QB rising (run S, 2026-12-21 09:10 to 09:12 UTC for the sizes not in the table above)
   :header-rows: 1

   * - Kick
     - Decision time
   * - none (lean)
     - 820 ps
   * - 0.15 um, 0.5 um long
     - 768 ps
   * - 0.3 um, 0.3 um long (lean_kick)
     - 742 ps
   * - 0.6 um, 0.13 um long
     - 1016 ps
   * - 1.2 um, 0.13 um long
     - none, because even the 10 mV conditioning decision left Q at 0.84 V:
       the losing output no longer falls far enough to flip its inverter
   * - gated, 0.45 um, 0.3 um long, 1 um switch
     - 812 ps

Small inputs
------------

A decision still under way when CLK falls is a functional failure, so the
figure that matters is the smallest input that brings Q (or QB) to its rail
within the half period. Run R narrows the untrimmed trip point from the
search's bracket by eight more bisection steps on the sign of OUTP - OUTN,
measures the delay at 1, 0.3 and 0.1 mV beyond it, and then bisects the
overdrive (12 steps from 0 to 2 mV) for the smallest one at which the output
is within a tenth of the supply of its rail when CLK falls through half
supply. The regeneration time constant is the growth of the delay (to half
supply) from 1 mV to 0.1 mV, divided by ln 10.

Note that this counts QB rising for a decision for Q low. The resolution bench
of the sizing study (Sizing against the capacitance budget, section Benches)
reads Q itself in both directions, 1.2 ns after the edge, and Q falls one NOR
gate after QB rises, through the two series pmos that pull LQB up. On the
probe sizing it needs 0.163 mV for Q high and 0.720 mV for Q low at ss_cold,
where the count below gives 0.132 mV.

.. list-table:: Small inputs at ss_cold, TRIM = 0, worse of Q and QB rising (run R, 2026-12-21 09:02 to 09:10 UTC, the landed attempts 09:45 UTC)
   :header-rows: 1

   * - Variant
     - Delay at 1 / 0.3 / 0.1 mV
     - Time constant
     - Smallest input resolved within the half period
   * - landed
     - 790 / 998 / 1199 ps
     - 177 ps
     - 0.088 mV
   * - lean
     - 818 / 1042 / 1264 ps
     - 176 to 194 ps
     - 0.132 mV
   * - landed, no trim, no wiring
     - 736 / 916 / 1082 ps
     - 150 ps
     - 0.040 mV
   * - lean, no trim, no wiring
     - 751 / 931 / 1096 ps
     - 150 ps
     - 0.048 mV
   * - lean_nm_buffered
     - 840 / 1064 / 1284 ps
     - 176 to 193 ps
     - 0.148 mV
   * - lean_nm_direct (Q rising)
     - 768 / 1026 / 1284 ps
     - 224 ps
     - 0.144 mV
   * - lean_skewed
     - 799 / 1044 / 1309 ps
     - 202 to 222 ps
     - 0.151 mV
   * - lean_strong
     - 932 / 1199 ps / QB not at half supply by 6.2 ns
     - 255 ps or more
     - 0.290 mV
   * - lean_kick
     - 741 / 826 / 903 ps
     - 63 to 70 ps
     - under 0.002 mV
   * - lean_kick_gated
     - 780 / 872 / 956 ps
     - 71 to 76 ps
     - under 0.004 mV
   * - lean_kick_gated_skewed
     - 757 / 858 / 950 ps
     - 79 to 84 ps
     - under 0.005 mV
   * - lean_kick_skewed
     - 736 / 829 / 913 ps
     - 70 to 77 ps
     - under 0.003 mV
   * - landed_skewed
     - 787 / 1012 / 1234 ps
     - 193 to 194 ps
     - 0.106 mV
   * - landed_kick_skewed
     - 726 / 819 / 903 ps
     - 77 ps
     - under 0.002 mV

Neither baseline meets the aim of 0.05 mV at ss_cold. The figure of about
820 ps at 1 mV for 0.05 mV (duclay architecture, section Capacitance budget)
assumed a time constant of 113 ps, and these runs measure 176 to 194 ps with
the latch path included, so even the landed
sizing at 790 ps resolves only 0.088 mV, and the skew alone makes it worse.
Every kick variant resolves inputs below 0.005 mV. At that level the side that was conditioned from above (QB
rising) resolved at the smallest overdrive the bisection tried, 0.5 uV, so the
figure depends on the last decision by a few microvolts, and the table gives
the larger one. lean_nm_direct resolves QB at 0.5 uV too, but only through its
0.375 mV hysteresis, so only its Q side is given.

At the other corners every input down to 0.01 mV reaches its rail within the
half period on all three sizings below, so the figure that matters there is the
time constant. The bisection's last steps are 0.5 uV, and below about 0.01 mV
the result depends on the trip point's last digits and the last decision, so
the table gives no smaller figure.

.. list-table:: Regeneration time constant and smallest resolved input at every corner, TRIM = 0 (run R)
   :header-rows: 1

   * - Corner
     - landed
     - lean
     - lean_kick_gated_skewed
   * - tt
     - 37 ps, under 0.01 mV
     - 37 to 38 ps, under 0.01 mV
     - 43 to 44 ps, under 0.01 mV
   * - ss_hot
     - 67 ps, under 0.01 mV
     - 51 to 70 ps, under 0.01 mV
     - 59 to 77 ps, under 0.01 mV
   * - ss_cold
     - 177 ps, 0.088 mV
     - 176 to 194 ps, 0.132 mV
     - 79 to 84 ps, under 0.005 mV
   * - ff_hot
     - 18 to 19 ps, under 0.01 mV
     - 19 ps, under 0.01 mV
     - 14 ps, under 0.01 mV
   * - ff_cold
     - 21 ps, under 0.01 mV
     - 21 ps, under 0.01 mV
     - 25 ps, under 0.01 mV
   * - sf_cold
     - 76 ps, under 0.01 mV
     - 77 ps, under 0.01 mV
     - 72 ps, under 0.01 mV
   * - fs_cold
     - 79 ps, under 0.01 mV
     - 74 to 82 ps, under 0.01 mV
     - 65 to 70 ps, under 0.01 mV

The time constant at ss_cold is more than twice that of the other slow corners,
and most of what the missing headroom costs is in that step.

Discussion
----------

The best figure at each corner comes from the variants that kept the trip
point's hysteresis under 0.2 mV (so lean_nm_direct is left out). The lower
bound is the faster of the two bare schematics, without trim arrays and
wiring.

.. list-table:: Best decision time at each corner, worst of Q and QB rising (run S)
   :header-rows: 1

   * - Corner
     - Best at TRIM = 0 / over TRIM = 0, +15 and -16
     - Variant
     - Lower bound (bare core, TRIM = 0)
     - 500 ps
   * - tt
     - 383 / 385 ps
     - landed_skewed
     - 288 ps
     - met
   * - ss_hot
     - 580 / 581 ps
     - landed_skewed
     - 480 ps
     - not reached
   * - ss_cold
     - 726 / 742 ps
     - landed_kick_skewed
     - 739 ps
     - out of reach
   * - ff_hot
     - 246 / 246 ps
     - lean_skewed, with the thin margin on the losing inverter (landed_skewed
       249 / 249 ps)
     - 188 ps
     - met
   * - ff_cold
     - 272 / 272 ps
     - landed_skewed
     - 187 ps
     - met
   * - sf_cold
     - 573 / 581 ps
     - landed_skewed
     - 452 ps
     - not reached
   * - fs_cold
     - 506 / 511 ps
     - lean_kick_skewed (landed_kick_skewed 507 / 512 ps)
     - 444 ps
     - not reached

The best figures at TRIM = 0 are 383 ps at tt, 580 ps at ss_hot, 726 ps at
ss_cold, 246 ps at ff_hot, 272 ps at ff_cold, 573 ps at sf_cold and 506 ps at
fs_cold, so 500 ps is met at tt, ff_hot and ff_cold and nowhere else. At
ss_cold it is out of reach for this topology in this kit. When
regeneration starts, M3/M4 need 0.579 V with their source lifted and M5/M6 need
0.543 V, 1.122 V together against a supply of 1.08 V. After integration the
outputs therefore fall together until M3/M4 are barely on and stall near
0.6 V, where M5/M6 are still off, and the difference between them grows with a
time constant of 176 to 194 ps, against 51 to 82 ps at the other slow corners.
The core alone, without trim arrays and wiring, takes 739 ps. The best change
to the regeneration and the latch path, a pmos kick with skewed isolating
inverters on the landed sizing, came 13 ps below that at TRIM = 0 and stayed
above it over the trim codes, for 91 fJ more at ff_hot.
At ss_hot, sf_cold and fs_cold the pairs have 61 to 117 mV of headroom, the
time constant is 51 to 82 ps and the bare core takes 444 to 495 ps, but the
trim arrays, which the trim range needs, and the budget's wiring add 60 to
140 ps, so 500 ps is not reachable there either with the trim arrays in place.
fs_cold came closest, with the pmos kick, at 66 fJ more energy at ff_hot than
the lean sizing, which the energy row cannot pay, and the skew alone gains only
2 to 9 ps. At tt, ff_hot and ff_cold
both baselines meet 500 ps with about 100 ps or more to spare. On these
schematics, with the budget's wiring only, the condition that matters for
function holds at every corner, since every decision at 1 mV is finished
within 0.96 ns of the clock edge. The extracted block fails it at ss_cold,
where a decision 2 mV or less from the trip point does not reach Q within its
period (StrongARM block document, section SR latch). Small inputs are the weak point. At ss_cold the baselines bring Q to
a rail within the half period only from 0.088 mV (landed) and 0.132 mV (lean),
against the 0.05 mV we aimed for. The pmos kick is the one change that closes
that, to under 0.005 mV, because it keeps M3/M4 in strong inversion while the
outputs regenerate. Its gated form costs 9 fJ at ff_hot and 18 to 63 ps at the
corners that have headroom, and with the skewed inverters 14 fJ.

Not run here: any of this on the extracted block, the energy with CLK driven
through an inverter, the offset, noise and trim range of the attempts (the kick
pair adds its own mismatch to the offset), the attempts other than the skew and
the kick with skew on the landed sizing, the smallest resolved input at corners
other than ss_cold for all but three sizings, and codes with TRIMH or TRIMQ
set. For lean_strong the search at TRIM = -16 at
ss_hot did not find the trip point.
