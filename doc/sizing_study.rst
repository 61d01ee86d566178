Sizing against the capacitance budget
=====================================

Once the StrongARM block is drawn, its energy row is the binding one, so the
sizing works to a budget of capacitance that must still hold after
extraction (duclay architecture, section Capacitance budget). The budget
allows 4 fF of wiring on each of INTP and INTQ, 2.5 fF on each of OUTP and
OUTN and 5 fF on CLK, and 188 fJ a decision at ff_hot with CLK driven from a
CMOS inverter, which leaves 12 fJ of the 200 fJ row for what extraction adds
beyond the wiring. The architecture's probe sizing misses that total. This
study looks for a leaner sizing on the schematic, with the budget's wiring
as capacitors inside the block, that still holds the trim range, the fine
trim, the offset and a decision within the half period at every corner.

Every figure here is from the schematic. None of the candidates has been
drawn, so the wiring is the budget's and not an extraction. The study ran with
the NOR latch and output inverters that the block then had, and its
candidates keep those widths in ``benches/study/candidates.py``. The block has
since taken another SR latch (StrongARM block document, section SR latch),
with which the candidates now build, so a rerun differs in the latch path.

Wiring in the estimates
-----------------------

``duclay.sizing`` carries the budget's wiring as three targets. Each is a
capacitance to ground in fF. When the study ran they defaulted to zero; since
the chosen sizing moved into the block (section In the block below) they
default to the budget's shares, and the netlist never carries them.

.. list-table::
   :header-rows: 1

   * - Target
     - Net
     - Enters
   * - ``wiring_node_ff``
     - INTP and INTQ, each
     - the node capacitance, and through it the step, the noise, the
       decision time and the energy
   * - ``wiring_output_ff``
     - OUTP and OUTN, each
     - the output capacitance, and through it the regeneration time
       constant, the latch noise term and the energy
   * - ``wiring_clock_ff``
     - CLK
     - the clock's share of the energy

A wiring target must be a finite number of zero or more. The study
candidates in ``benches/study/candidates.py`` whose names start with
``budget_`` set the three targets to 4, 2.5 and 5 fF, and the schematic that
the script writes for them gets its capacitors from the same targets, so the
estimates and the simulations see one set of numbers.

Without its wiring, the probe sizing could not be sized at all. Its noise
estimate at ff_hot was 0.815 mV against the 0.8 mV target and asked for 1.5
fF more on each integrating node, while the 500 ps decision-time target at
ss_cold left room for none, and ``duclay.sizing`` refused it. With 4 fF on
each node the estimate is 0.73 mV at ff_hot, its noisiest corner, and no
capacitance needs to be added. As a hand check, 4 fF on each node adds 2 x 4
fF x (1.32 V)^2 = 13.9 fJ to the energy estimate at ff_cold, and
``tests/test_sizing.py`` holds the estimate to that.

Benches
-------

Every candidate runs the configuration ``benches/study/sizing.toml`` on its
study schematic. It includes the locked limits, so the specification's rows
are printed with every run, and it adds one row of its own for the offset.

.. list-table::
   :header-rows: 1

   * - Bench
     - Deck and reader
     - Gives
   * - trim
     - ``benches/trim.sp``, ``benches/trip.py trim``
     - trip points at TRIM = 0, +15 and -16, the range and step, the
       excursion of every plate line, ``unfinished_trials``
   * - decision
     - ``benches/decision.sp``, ``benches/trip.py decision``
     - time from CLK to Q or QB rising at 1 mV beyond the trip point at
       TRIM = 0, +15 and -16, the worst as ``tdec_ps``
   * - energy
     - ``benches/energy.sp``, ``benches/energy.py``
     - ``energy_fj``, the supply's share and the clock driver's share less
       its unloaded twin
   * - fine
     - ``benches/study/fine.sp``, ``benches/study/trips.py``
     - the untrimmed trip point, run with TRIMH clear and set
       (``--at th=0,1``) and with TRIMQ set (``--at tq=1``)
   * - resolution
     - ``benches/study/resolution.sp``, ``benches/study/resolution.py``
     - the smallest input beyond the untrimmed trip point that brings Q to
       its rail 1.2 ns after the clock edge, for Q high and for Q low
   * - offset
     - ``benches/offset.sp``, ``benches/trip.py offset``
     - the untrimmed trip point of each of 40 Monte Carlo samples at tt

The fine bench searches only TRIM = 0, because ``duclay.trim_budget`` takes
the TRIMH and TRIMQ shifts there, and their fractions of a step use the trim
bench's step at the same corner.

The resolution bench runs the trim bench's search for the untrimmed trip
point first. That search takes time steps of up to 50 ps, which can move the
trip point by a few hundredths of a millivolt, about what the bench is
looking for. So the bench opens the bracket to 0.25 mV either side, checks
that its two ends decide differently, and halves it twelve times with steps
of at most 10 ps, to 0.00012 mV. For each polarity it then decides one trial
0.1 uV beyond that point and one 10 mV beyond it, and bisects between them
ten times in equal ratios, to about 1 % of the result. Each trial follows a
10 mV decision the other way, so Q starts at the opposite rail, and Q counts
as at its rail when it is within a tenth of the supply of it at the read,
1.2 ns after the clock edge, as in the trip searches. Where even the 0.1 uV
trial reaches the rail, the tables give 0.0001 mV or less.
``benches/study/resolution.py`` refuses a log whose bracket does not close
on a crossing, whose searches do not finish, whose Q did not start at the
opposite rail, or where a larger input missed the rail that a smaller one
reached.

Note that the decision bench measures Q rising and QB rising. In the NOR
latch the output that falls comes one gate later than the one that rises: Q
falls only once LQB has been pulled up through the two series pmos of its
NOR gate. The resolution bench reads Q in both directions, so it sees that
extra stage for Q low.

A candidate holds when it meets all of these at once:

.. list-table::
   :header-rows: 1

   * - Condition
     - Bound
   * - trim range, every corner
     - at least 44 mV
   * - energy at ff_hot, CLK driven
     - at most 188 fJ
   * - offset sigma, 40 samples at tt
     - at most 8.5 mV
   * - TRIMH as a fraction of the step, every corner
     - 0.4 to 0.6
   * - TRIMQ as a fraction of the step, every corner
     - 0.2 to 0.3 (``duclay.trim_budget.QUARTER_BAND``)
   * - decision, every corner
     - the decision bench gives a time at every corner, and so every
       decision at 1 mV ends within the 1.25 ns half period
   * - Q at its rail at 1 mV, every corner, both directions
     - the resolution bench's figure for Q high and for Q low is at most
       1 mV

The TRIMH band is the TRIMQ band's relative width about a half step. The
last row is there because the decision bench never times Q falling, which
comes one NOR gate after QB rising. ``benches/study/closure.py table NAME
...`` prints every figure of a candidate per corner and holds it to these
conditions. A figure missing at any corner fails its condition.

Runs
----

Every run is ``signoff sim`` of ``benches/study/sizing.toml`` on the study
schematic of one candidate, written by ``.venv/bin/python
benches/study/candidates.py NAME``. ngspice runs single-threaded, one corner
after another, and never more than three at once. ``benches/study/closure.py
run NAME ... --budget-bench BENCH ...`` starts, for each candidate and
bench, ``signoff sim benches/study/sizing.toml BENCH --schematic -D
candidate=NAME -j 1 --out build/study/sizing/NAME/BENCH`` (the fine bench
with ``--at th=0,1`` into ``fine_h`` and with ``--at tq=1`` into ``fine_q``,
the offset bench with ``--corner tt --samples 40``), and records the
command, its start and its exit status in ``build/study/sizing/runs.csv``.
signoff exits with 1 where a row of the limits is missed, which every
decision run does against the 500 ps row.

.. list-table::
   :header-rows: 1
   :widths: 6 64 30

   * - Run
     - Command
     - Date (UTC)
   * - P
     - ``signoff sim benches/study/sizing.toml BENCH --schematic -D candidate=budget_probe -j 1 --out build/study/sizing/budget_probe/BENCH``
       for BENCH trim, decision, energy and resolution; the fine runs of
       ``budget_probe`` came with run R1
     - 2026-12-21 07:35 to 07:47
   * - R1
     - ``closure.py run budget_probe budget_pair45_unit40 budget_tail6_pair45_unit42 budget_pair45_unit40_logic --slots 2``
     - 2026-12-21 07:40 to 08:06
   * - D
     - ``signoff sim benches/study/sizing.toml resolution --schematic -D candidate=NAME --corner ss_cold -j 1 --out build/study/sizing/probe_runs/...``
       for the four ``budget_probe_*`` variants and
       ``budget_tail6_pair45_unit42_nor6``
     - 2026-12-21 07:47 to 07:57
   * - R2
     - ``closure.py run budget_tail6_nor6_iso6 budget_tail6_latch12_logic budget_tail6_latch15_logic --slots 3``
       for trim, energy and fine_h, then the same with ``--budget-bench``
       resolution, decision, fine_q, stopped after starting the three
       resolution runs; run R3 ran the rest
     - 2026-12-21 08:04 to 08:24
   * - R3
     - ``closure.py run budget_tail6_latch12_buffer3 budget_tail6_latch12_nor9 budget_tail6_latch12_nor9_iso6``
       followed by the three candidates of run R2, ``--budget-bench`` trim,
       energy, resolution, decision, fine_h, fine_q, ``--slots 3``
     - 2026-12-21 08:20 to 09:17
   * - R4
     - ``closure.py run budget_tail6_latch15p_buffer3 budget_tail72_latch12_buffer3 budget_tail6_latch15_buffer3``,
       the same benches, ``--slots 3``
     - 2026-12-21 08:32 to 09:19
   * - M
     - ``closure.py run NAME --budget-bench offset``, for
       ``budget_tail6_pair45_unit42`` and ``budget_tail6_latch12_buffer3``
     - 2026-12-21 07:58 and 08:45
   * - M2
     - ``signoff sim benches/study/sizing.toml offset --schematic -D candidate=budget_tail6_latch12_buffer3 --corner ff_hot --samples 40 -j 2 --out build/study/sizing/budget_tail6_latch12_buffer3/offset_ff_hot``
     - 2026-12-21 09:25
   * - S
     - ``ngspice -b stage.sp`` in ``build/study/sizing/stage`` (deck and
       ``.spiceinit`` kept there, not in the repository), single transients
       at ss_cold of ``budget_tail6_pair45_unit42`` with the header of its
       resolution run, printing the crossing times of SET, RESET, LQ, LQB
       and Q
     - 2026-12-21 08:30
   * - B
     - ``.venv/bin/python -m duclay.trim_budget`` on the trim, fine_h,
       fine_q, decision and energy folders of
       ``build/study/sizing/budget_tail6_latch12_buffer3``
     - 2026-12-21 09:15

Candidates
----------

Every candidate keeps the units at the kit's smallest width of 0.15 um, the
plate drivers at 0.4 um a unit, the TRIMH unit equal to a unit, two dummy
units at each row end, and an input pair of four fingers (1.5 um fingers in
the 6 um pair, 1.125 um in the 4.5 um pair). The widths below are totals of
each device, and every device is 0.13 um long except the units and the TRIMQ
element. The estimates are those of ``duclay.sizing`` with the budget's
wiring, the Pelgrom term at tt times the latch factor of 1.045, and the
energy at ff_hot.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Pair (um)
     - Tail (um)
     - Unit (um)
     - TRIMQ element (um)
     - M3/M4, M5/M6 (um)
     - Precharge OUT, INT (um)
     - Isolating n/p (um)
     - NOR n/p (um)
     - Output n/p (um)
     - Pelgrom estimate (mV)
     - Energy estimate at ff_hot (fJ)
   * - ``budget_probe``
     - 6
     - 2 x 4
     - 0.15 x 0.45
     - 0.15 x 0.26
     - 1, 1
     - 0.5, 0.5
     - 0.15 / 0.3
     - 0.15 / 0.3
     - 0.5 / 1
     - 6.61
     - 181.4
   * - ``budget_pair45_unit40``
     - 4.5
     - 2 x 4
     - 0.15 x 0.4
     - 0.15 x 0.24
     - 1, 1
     - 0.5, 0.5
     - 0.15 / 0.3
     - 0.15 / 0.3
     - 0.5 / 1
     - 7.64
     - 171.2
   * - ``budget_pair45_unit40_logic``
     - 4.5
     - 2 x 4
     - 0.15 x 0.4
     - 0.15 x 0.24
     - 1, 1
     - 0.4, 0.5
     - 0.15 / 0.3
     - 0.15 / 0.3
     - 0.3 / 0.6
     - 7.64
     - 167.9
   * - ``budget_tail6_pair45_unit42``
     - 4.5
     - 2 x 3
     - 0.15 x 0.42
     - 0.15 x 0.25
     - 1, 1
     - 0.5, 0.5
     - 0.15 / 0.3
     - 0.15 / 0.3
     - 0.5 / 1
     - 7.63
     - 166.3
   * - ``budget_tail6_nor6_iso6``
     - 4.5
     - 2 x 3
     - 0.15 x 0.42
     - 0.15 x 0.25
     - 1, 1
     - 0.5, 0.5
     - 0.15 / 0.6
     - 0.15 / 0.6
     - 0.5 / 1
     - 7.63
     - 169.8
   * - ``budget_tail6_latch12_logic``
     - 4.5
     - 2 x 3
     - 0.15 x 0.42
     - 0.15 x 0.25
     - 1.2, 1.2
     - 0.4, 0.4
     - 0.15 / 0.6
     - 0.15 / 0.6
     - 0.5 / 1
     - 7.63
     - 170.8
   * - ``budget_tail6_latch15_logic``
     - 4.5
     - 2 x 3
     - 0.15 x 0.42
     - 0.15 x 0.25
     - 1.5, 1.5
     - 0.4, 0.4
     - 0.15 / 0.6
     - 0.15 / 0.6
     - 0.3 / 0.6
     - 7.63
     - 173.0
   * - ``budget_tail6_latch12_buffer3``
     - 4.5
     - 2 x 3
     - 0.15 x 0.42
     - 0.15 x 0.25
     - 1.2, 1.2
     - 0.4, 0.5
     - 0.15 / 0.6
     - 0.15 / 0.6
     - 0.3 / 0.6
     - 7.63
     - 169.1
   * - ``budget_tail6_latch12_nor9``
     - 4.5
     - 2 x 3
     - 0.15 x 0.42
     - 0.15 x 0.25
     - 1.2, 1.2
     - 0.4, 0.5
     - 0.15 / 0.3
     - 0.15 / 0.9
     - 0.2 / 0.4
     - 7.63
     - 168.2
   * - ``budget_tail6_latch12_nor9_iso6``
     - 4.5
     - 2 x 3
     - 0.15 x 0.42
     - 0.15 x 0.25
     - 1.2, 1.2
     - 0.4, 0.5
     - 0.15 / 0.6
     - 0.15 / 0.9
     - 0.2 / 0.4
     - 7.63
     - 169.8
   * - ``budget_tail6_latch15p_buffer3``
     - 4.5
     - 2 x 3
     - 0.15 x 0.42
     - 0.15 x 0.25
     - 1.2, 1.5
     - 0.4, 0.5
     - 0.15 / 0.6
     - 0.15 / 0.6
     - 0.3 / 0.6
     - 7.63
     - 170.5
   * - ``budget_tail72_latch12_buffer3``
     - 4.5
     - 2 x 3.6
     - 0.15 x 0.42
     - 0.15 x 0.25
     - 1.2, 1.2
     - 0.4, 0.5
     - 0.15 / 0.6
     - 0.15 / 0.6
     - 0.3 / 0.6
     - 7.63
     - 173.2
   * - ``budget_tail6_latch15_buffer3``
     - 4.5
     - 2 x 3
     - 0.15 x 0.42
     - 0.15 x 0.25
     - 1.5, 1.5
     - 0.4, 0.5
     - 0.15 / 0.6
     - 0.15 / 0.6
     - 0.3 / 0.6
     - 7.63
     - 173.8

We started from the probe sizing, ``budget_probe``, which runs 9.5 fJ over
the 188 fJ at ff_hot (run P). Its range at ss_cold, 47.3 mV, leaves 3.3 mV
over the 44 mV we hold it to, so the first round (run R1) traded range for
energy on INTP and INTQ. A 4.5 um pair raises I/gm and so the step, which
pays for a shorter unit, and its drains load the nodes less.
``budget_pair45_unit40`` takes that with a 0.4 um unit, and
``budget_tail6_pair45_unit42`` also narrows the tail to 2 x 3 um, which
saves clock energy, with a 0.42 um unit to hold the range.
``budget_pair45_unit40_logic`` narrows the output precharge devices and the
output inverters as well.

The second round (run R2) spent what ``budget_tail6_pair45_unit42`` leaves
under the budget on the slow corners. ``budget_tail6_nor6_iso6`` widens the
pull-ups of the isolating inverters and NOR gates to 0.6 um, and the two
``_logic`` candidates add wider cross-coupled pairs and pay for them with
0.4 um precharge devices. The third and fourth rounds (runs R3 and R4) keep
the 0.5 um precharge of INTP and INTQ, narrow the output inverters, which
lightens LQ and LQB, and try wider NOR pull-ups, wider cross-coupled pairs
and a 2 x 3.6 um tail. The ``budget_probe_*`` variants and
``budget_tail6_pair45_unit42_nor6`` ran the resolution bench at ss_cold only
(run D), to rank the latch-path changes before spending a full run on them.

Results
-------

The summary gives each candidate's worst corner for every condition. The
range and the decision time are worst at ss_cold for every candidate, and
the energy is highest at ff_hot. Where a figure is missing the condition is
not met, and the offset was run on two candidates only.

.. list-table:: Every candidate over the seven corners, runs P, R1 to R4 and M (signoff sim benches/study/sizing.toml, 2026-12-21)
   :header-rows: 1

   * - Candidate
     - Smallest range (mV)
     - Energy at ff_hot / ff_cold (fJ)
     - TRIMH / step
     - TRIMQ / step
     - Slowest decision (ps)
     - Resolution at ss_cold, Q high / Q low (mV)
     - Offset sigma, 40 samples (mV)
     - Holds
   * - ``budget_probe``
     - 47.3 (ss_cold)
     - 197.5 / 188.3
     - 0.475 to 0.522
     - 0.226 to 0.242
     - 868 (ss_cold)
     - 0.1633 / 0.7201
     - not run
     - no: energy at ff_hot, offset not run
   * - ``budget_pair45_unit40``
     - 45.6 (ss_cold)
     - 185.7 / 176.8
     - 0.464 to 0.491
     - 0.234 to 0.245
     - 911 (ss_cold)
     - 0.2393 / 1.0917
     - not run
     - no: offset not run, Q low at 1 mV by the read
   * - ``budget_pair45_unit40_logic``
     - 45.5 (ss_cold)
     - 181.0 / 172.6
     - 0.464 to 0.493
     - 0.236 to 0.248
     - 915 (ss_cold)
     - 0.2678 / 0.8718
     - not run
     - no: offset not run
   * - ``budget_tail6_pair45_unit42``
     - 46.6 (ss_cold)
     - 180.3 / 171.4
     - 0.470 to 0.484
     - 0.226 to 0.245
     - 940 (ss_cold)
     - 0.2678 / 1.2493
     - 7.20
     - no: Q low at 1 mV by the read
   * - ``budget_tail6_nor6_iso6``
     - 46.4 (ss_cold)
     - 185.9 / 176.4
     - 0.470 to 0.479
     - 0.227 to 0.246
     - 954 (ss_cold)
     - 0.3099 / 0.7618
     - not run
     - no: offset not run
   * - ``budget_tail6_latch12_logic``
     - 45.3 (ss_cold); none at ss_hot
     - 184.2 / 174.7
     - missing at ss_hot
     - missing at ss_hot
     - 935 (ss_cold)
     - 0.2769 / 0.6293
     - not run
     - no: range, TRIMH and TRIMQ (none at ss_hot), offset not run
   * - ``budget_tail6_latch15_logic``
     - 44.3 (ss_cold); none at ss_hot
     - 183.8 / 174.3
     - missing at ss_hot
     - missing at ss_hot
     - 944 (ss_cold)
     - 0.2801 / 0.5882
     - not run
     - no: range, TRIMH and TRIMQ (none at ss_hot), offset not run
   * - ``budget_tail6_latch12_buffer3``
     - 46.0 (ss_cold)
     - 181.5 / 172.5
     - 0.474 to 0.483
     - 0.228 to 0.248
     - 952 (ss_cold)
     - 0.3099 / 0.6436
     - 7.12
     - yes
   * - ``budget_tail6_latch12_nor9``
     - 46.2 (ss_cold)
     - 180.2 / 171.9
     - 0.466 to 0.476
     - 0.227 to 0.247
     - 1032 (ss_cold)
     - 0.5437 / 0.8335
     - not run
     - no: offset not run
   * - ``budget_tail6_latch12_nor9_iso6``
     - 46.0 (ss_cold)
     - 182.8 / 173.9
     - 0.474 to 0.483
     - 0.228 to 0.248
     - 1007 (ss_cold)
     - 0.4698 / 0.7041
     - not run
     - no: offset not run
   * - ``budget_tail6_latch15p_buffer3``
     - 45.8 (ss_cold)
     - 183.0 / 173.8
     - 0.468 to 0.493
     - 0.225 to 0.249
     - 966 (ss_cold)
     - 0.3278 / 0.7121
     - not run
     - no: offset not run
   * - ``budget_tail72_latch12_buffer3``
     - 46.7 (ss_cold)
     - 186.1 / 177.0
     - 0.471 to 0.491
     - 0.225 to 0.245
     - 930 (ss_cold)
     - 0.2897 / 0.6016
     - not run
     - no: offset not run
   * - ``budget_tail6_latch15_buffer3``
     - 45.2 (ss_cold)
     - 184.9 / 175.4
     - 0.468 to 0.494
     - 0.226 to 0.253
     - 956 (ss_cold)
     - 0.2832 / 0.6582
     - not run
     - no: offset not run

Four things stand out.

* The energy changed in the direction the estimates gave, by 1.1 to 1.6
  times their change, though the estimate of ``duclay.sizing`` sits 11 to 16
  fJ under the energy bench at ff_hot for every candidate. From
  ``budget_probe`` to ``budget_pair45_unit40`` the 4.5 um pair and the 0.4
  um unit saved 11.8 fJ for 1.7 mV of range at ss_cold, and the 2 x 3 um
  tail of ``budget_tail6_pair45_unit42`` saved another 5.8 fJ of clock
  energy (33.2 fJ against 39.0 fJ at ff_hot). * With 0.4 um precharge
  devices on all four nodes, both ``_logic`` candidates of run R2 found the
  untrimmed trip point at ss_hot 0.28 mV apart after a decision for Q high
  and one for Q low, and ``benches/trip.py`` refused their trim figures
  there. A 0.4 um precharge on OUTP and OUTN alone showed one bisection step
  (0.05 mV) at most at ss_hot on every candidate that had it, so we take it
  that INTP and INTQ, which carry the trim arrays, are not back at VDD by
  the next edge, and kept 0.5 um there. * At ss_cold, Q falls much later
  than it rises. The resolution for Q low is 1.5 to 4.7 times that for Q
  high on every candidate. In run S, 1 mV above 1.53 mV (the untrimmed trip
  point is 1.52 mV) on ``budget_tail6_pair45_unit42``, RESET crossed half
  the supply 752 ps after the clock edge and LQ 836 ps, but LQB, pulled up
  through the two 0.3 um pmos in series, took until 1019 ps, and Q crossed
  half the supply at 1162 ps and had not reached its rail by the read. Q
  high took the same path to SET (750 ps) and was at its rail at 951 ps. So
  that candidate passes the decision bench at 940 ps and still leaves Q
  short of the rail at 1 mV, which the last condition catches. * Widening
  the NOR pull-ups helps Q low only while the isolating inverter can drive
  them. At 0.6 um, with 0.6 um isolating pull-ups, Q low at ss_cold went
  from 1.25 to 0.76 mV, while 0.9 um pull-ups with 0.3 um isolating pull-ups
  and 0.2/0.4 um output inverters (``budget_tail6_latch12_nor9``) made both
  directions slower than ``budget_tail6_latch12_buffer3`` (0.54 and 0.83 mV
  against 0.31 and 0.64 mV) and the slowest decision 80 ps later. It also
  showed 0.19 mV of hysteresis at ff_cold, just inside the 0.2 mV that the
  trim bench allows. Narrower output inverters load LQB less, and on the 2 x
  4 um tail they took Q low at ss_cold from 1.09 to 0.87 mV
  (``budget_pair45_unit40`` against ``budget_pair45_unit40_logic``).

Per corner
~~~~~~~~~~

The tables give every corner of every candidate. The step and range come
from the trim bench, TRIMH and TRIMQ from the fine runs against that step,
the decision time from the decision bench, the energy with its supply and
clock shares from the energy bench, and the resolution from the resolution
bench. The unfinished trials are those of the trim and the decision searches
whose Q was short of the rail that the outputs pointed to at the read. The
noise is the estimate of ``duclay.sizing`` (``notes["noise_mv"]``), not a
simulation. A dash is a figure that the run did not give.
``benches/study/closure.py rst NAME ...`` prints these tables and the
summary above from the run folders, and the captions name the runs.

.. list-table:: ``budget_probe``, runs P and R1 (signoff sim benches/study/sizing.toml, 2026-12-21)
   :header-rows: 1

   * - Corner
     - Step (mV)
     - Range (mV)
     - Plate (mV)
     - TRIMH / step
     - TRIMQ / step
     - Decision time (ps)
     - Energy (fJ)
     - Supply / clock (fJ)
     - Resolution, Q high / Q low (mV)
     - Unfinished trials, trim / decision
     - Noise estimate (mV)
   * - tt
     - 5.26
     - 78.9
     - 15.7
     - 0.475
     - 0.232
     - 443
     - 150.2
     - 118.7 / 31.4
     - 0.0001 or less / 0.0001 or less
     - 0 / 0
     - 0.46
   * - ss_hot
     - 4.80
     - 72.2
     - 17.6
     - 0.478
     - 0.226
     - 608
     - 118.8
     - 94.4 / 24.5
     - 0.0006 / 0.0001 or less
     - 1 / 0
     - 0.56
   * - ss_cold
     - 3.15
     - 47.3
     - 10.4
     - 0.483
     - 0.233
     - 868
     - 113.5
     - 89.4 / 24.1
     - 0.1633 / 0.7201
     - 10 / 6
     - 0.31
   * - ff_hot
     - 7.55
     - 113.5
     - 25.2
     - 0.522
     - 0.242
     - 279
     - 197.5
     - 158.5 / 39.0
     - 0.0001 or less / 0.0012
     - 0 / 0
     - 0.73
   * - ff_cold
     - 5.83
     - 87.5
     - 15.4
     - 0.475
     - 0.238
     - 290
     - 188.3
     - 148.8 / 39.5
     - 0.0001 or less / 0.0006
     - 0 / 0
     - 0.42
   * - sf_cold
     - 3.72
     - 55.8
     - 12.6
     - 0.479
     - 0.226
     - 608
     - 117.1
     - 92.2 / 24.9
     - 0.0008 / 0.0087
     - 1 / 0
     - 0.34
   * - fs_cold
     - 4.76
     - 71.1
     - 16.3
     - 0.481
     - 0.234
     - 641
     - 122.4
     - 96.7 / 25.7
     - 0.0006 / 0.0001 or less
     - 0 / 0
     - 0.39

.. list-table:: ``budget_pair45_unit40``, run R1 (signoff sim benches/study/sizing.toml, 2026-12-21)
   :header-rows: 1

   * - Corner
     - Step (mV)
     - Range (mV)
     - Plate (mV)
     - TRIMH / step
     - TRIMQ / step
     - Decision time (ps)
     - Energy (fJ)
     - Supply / clock (fJ)
     - Resolution, Q high / Q low (mV)
     - Unfinished trials, trim / decision
     - Noise estimate (mV)
   * - tt
     - 5.11
     - 76.7
     - 12.4
     - 0.481
     - 0.240
     - 459
     - 141.4
     - 110.0 / 31.4
     - 0.0001 or less / 0.0001 or less
     - 0 / 0
     - 0.49
   * - ss_hot
     - 4.69
     - 70.4
     - 14.5
     - 0.483
     - 0.236
     - 653
     - 111.9
     - 87.5 / 24.4
     - 0.0010 / 0.0001 or less
     - 1 / 0
     - 0.59
   * - ss_cold
     - 3.04
     - 45.6
     - 8.3
     - 0.491
     - 0.245
     - 911
     - 107.2
     - 83.2 / 24.1
     - 0.2393 / 1.0917
     - 13 / 8
     - 0.33
   * - ff_hot
     - 7.48
     - 112.2
     - 20.5
     - 0.464
     - 0.234
     - 292
     - 185.7
     - 146.7 / 39.0
     - 0.0001 or less / 0.0012
     - 0 / 0
     - 0.78
   * - ff_cold
     - 5.67
     - 85.1
     - 11.9
     - 0.472
     - 0.239
     - 315
     - 176.8
     - 137.8 / 38.9
     - 0.0001 or less / 0.0004
     - 0 / 0
     - 0.44
   * - sf_cold
     - 3.58
     - 53.8
     - 9.8
     - 0.473
     - 0.237
     - 650
     - 110.5
     - 85.6 / 24.9
     - 0.0015 / 0.0180
     - 0 / 0
     - 0.36
   * - fs_cold
     - 4.64
     - 69.7
     - 13.0
     - 0.479
     - 0.244
     - 577
     - 115.3
     - 89.6 / 25.7
     - 0.0011 / 0.0027
     - 0 / 0
     - 0.41

.. list-table:: ``budget_pair45_unit40_logic``, run R1 (signoff sim benches/study/sizing.toml, 2026-12-21)
   :header-rows: 1

   * - Corner
     - Step (mV)
     - Range (mV)
     - Plate (mV)
     - TRIMH / step
     - TRIMQ / step
     - Decision time (ps)
     - Energy (fJ)
     - Supply / clock (fJ)
     - Resolution, Q high / Q low (mV)
     - Unfinished trials, trim / decision
     - Noise estimate (mV)
   * - tt
     - 5.11
     - 76.7
     - 12.4
     - 0.481
     - 0.244
     - 461
     - 138.1
     - 107.2 / 30.9
     - 0.0001 or less / 0.0001 or less
     - 0 / 0
     - 0.49
   * - ss_hot
     - 4.69
     - 70.3
     - 14.5
     - 0.483
     - 0.236
     - 654
     - 109.3
     - 85.2 / 24.1
     - 0.0012 / 0.0001 or less
     - 0 / 0
     - 0.59
   * - ss_cold
     - 3.03
     - 45.5
     - 8.3
     - 0.493
     - 0.246
     - 915
     - 104.6
     - 80.9 / 23.7
     - 0.2678 / 0.8718
     - 11 / 7
     - 0.33
   * - ff_hot
     - 7.49
     - 112.5
     - 20.5
     - 0.464
     - 0.246
     - 290
     - 181.0
     - 142.6 / 38.3
     - 0.0001 or less / 0.0013
     - 0 / 0
     - 0.78
   * - ff_cold
     - 5.68
     - 85.2
     - 11.9
     - 0.475
     - 0.248
     - 315
     - 172.6
     - 134.3 / 38.3
     - 0.0001 or less / 0.0005
     - 0 / 0
     - 0.44
   * - sf_cold
     - 3.57
     - 53.6
     - 9.8
     - 0.475
     - 0.238
     - 648
     - 107.9
     - 83.3 / 24.5
     - 0.0016 / 0.0129
     - 0 / 0
     - 0.36
   * - fs_cold
     - 4.64
     - 69.7
     - 13.0
     - 0.479
     - 0.244
     - 582
     - 112.6
     - 87.3 / 25.3
     - 0.0012 / 0.0004
     - 0 / 0
     - 0.41

.. list-table:: ``budget_tail6_pair45_unit42``, run R1 (signoff sim benches/study/sizing.toml, 2026-12-21)
   :header-rows: 1

   * - Corner
     - Step (mV)
     - Range (mV)
     - Plate (mV)
     - TRIMH / step
     - TRIMQ / step
     - Decision time (ps)
     - Energy (fJ)
     - Supply / clock (fJ)
     - Resolution, Q high / Q low (mV)
     - Unfinished trials, trim / decision
     - Noise estimate (mV)
   * - tt
     - 5.15
     - 77.3
     - 11.8
     - 0.473
     - 0.237
     - 451
     - 137.2
     - 110.2 / 27.0
     - 0.0001 or less / 0.0001 or less
     - 0 / 0
     - 0.47
   * - ss_hot
     - 4.75
     - 71.2
     - 13.2
     - 0.477
     - 0.242
     - 668
     - 108.6
     - 87.5 / 21.2
     - 0.0014 / 0.0001 or less
     - 1 / 0
     - 0.57
   * - ss_cold
     - 3.10
     - 46.6
     - 7.6
     - 0.471
     - 0.226
     - 940
     - 104.1
     - 83.2 / 20.9
     - 0.2678 / 1.2493
     - 12 / 7
     - 0.32
   * - ff_hot
     - 7.47
     - 112.2
     - 19.1
     - 0.482
     - 0.245
     - 302
     - 180.3
     - 147.1 / 33.2
     - 0.0001 or less / 0.0008
     - 0 / 0
     - 0.75
   * - ff_cold
     - 5.76
     - 86.5
     - 11.4
     - 0.470
     - 0.242
     - 329
     - 171.4
     - 138.2 / 33.3
     - 0.0001 or less / 0.0004
     - 0 / 0
     - 0.43
   * - sf_cold
     - 3.65
     - 54.8
     - 9.2
     - 0.484
     - 0.236
     - 678
     - 107.3
     - 85.7 / 21.6
     - 0.0020 / 0.0236
     - 0 / 0
     - 0.35
   * - fs_cold
     - 4.73
     - 71.0
     - 12.3
     - 0.477
     - 0.242
     - 649
     - 111.8
     - 89.7 / 22.1
     - 0.0013 / 0.0030
     - 1 / 0
     - 0.40

.. list-table:: ``budget_tail6_nor6_iso6``, runs R2 and R3 (signoff sim benches/study/sizing.toml, 2026-12-21)
   :header-rows: 1

   * - Corner
     - Step (mV)
     - Range (mV)
     - Plate (mV)
     - TRIMH / step
     - TRIMQ / step
     - Decision time (ps)
     - Energy (fJ)
     - Supply / clock (fJ)
     - Resolution, Q high / Q low (mV)
     - Unfinished trials, trim / decision
     - Noise estimate (mV)
   * - tt
     - 5.12
     - 76.9
     - 11.8
     - 0.475
     - 0.238
     - 459
     - 141.2
     - 114.1 / 27.0
     - 0.0001 or less / 0.0001 or less
     - 0 / 0
     - 0.47
   * - ss_hot
     - 4.73
     - 71.0
     - 13.2
     - 0.479
     - 0.233
     - 678
     - 111.7
     - 90.6 / 21.2
     - 0.0001 or less / 0.0001 or less
     - 0 / 0
     - 0.57
   * - ss_cold
     - 3.09
     - 46.4
     - 7.6
     - 0.473
     - 0.227
     - 954
     - 107.1
     - 86.2 / 20.9
     - 0.3099 / 0.7618
     - 10 / 6
     - 0.32
   * - ff_hot
     - 7.44
     - 111.7
     - 19.1
     - 0.471
     - 0.246
     - 306
     - 185.9
     - 152.7 / 33.2
     - 0.0001 or less / 0.0018
     - 0 / 0
     - 0.74
   * - ff_cold
     - 5.74
     - 86.2
     - 11.4
     - 0.470
     - 0.242
     - 336
     - 176.4
     - 143.2 / 33.3
     - 0.0001 or less / 0.0012
     - 0 / 0
     - 0.43
   * - sf_cold
     - 3.63
     - 54.5
     - 9.2
     - 0.473
     - 0.237
     - 695
     - 110.4
     - 88.9 / 21.6
     - 0.0021 / 0.0127
     - 0 / 0
     - 0.35
   * - fs_cold
     - 4.72
     - 70.8
     - 12.3
     - 0.478
     - 0.243
     - 659
     - 114.9
     - 92.7 / 22.1
     - 0.0013 / 0.0001 or less
     - 0 / 0
     - 0.40

.. list-table:: ``budget_tail6_latch12_logic``, runs R2 and R3 (signoff sim benches/study/sizing.toml, 2026-12-21)
   :header-rows: 1

   * - Corner
     - Step (mV)
     - Range (mV)
     - Plate (mV)
     - TRIMH / step
     - TRIMQ / step
     - Decision time (ps)
     - Energy (fJ)
     - Supply / clock (fJ)
     - Resolution, Q high / Q low (mV)
     - Unfinished trials, trim / decision
     - Noise estimate (mV)
   * - tt
     - 5.13
     - 77.0
     - 11.8
     - 0.475
     - 0.247
     - 449
     - 139.7
     - 113.7 / 25.9
     - 0.0001 or less / 0.0001 or less
     - 0 / 0
     - 0.47
   * - ss_hot
     - -
     - -
     - -
     - -
     - -
     - 659
     - 110.2
     - 89.9 / 20.3
     - 0.0001 or less / 0.0001 or less
     - - / 0
     - 0.57
   * - ss_cold
     - 3.02
     - 45.3
     - 7.5
     - 0.478
     - 0.238
     - 935
     - 105.8
     - 85.7 / 20.1
     - 0.2769 / 0.6293
     - 8 / 5
     - 0.32
   * - ff_hot
     - 7.47
     - 112.1
     - 19.2
     - 0.472
     - 0.247
     - 299
     - 184.2
     - 152.3 / 31.9
     - 0.0001 or less / 0.0009
     - 0 / 0
     - 0.74
   * - ff_cold
     - 5.77
     - 86.6
     - 11.5
     - 0.469
     - 0.249
     - 328
     - 174.7
     - 142.8 / 31.9
     - 0.0001 or less / 0.0011
     - 0 / 0
     - 0.42
   * - sf_cold
     - 3.62
     - 54.4
     - 9.2
     - 0.476
     - 0.225
     - 680
     - 109.2
     - 88.5 / 20.7
     - 0.0011 / 0.0040
     - 1 / 0
     - 0.34
   * - fs_cold
     - 4.66
     - 69.9
     - 12.2
     - 0.472
     - 0.240
     - 644
     - 113.6
     - 92.3 / 21.3
     - 0.0006 / 0.0001 or less
     - 0 / 0
     - 0.39

.. list-table:: ``budget_tail6_latch15_logic``, runs R2 and R3 (signoff sim benches/study/sizing.toml, 2026-12-21)
   :header-rows: 1

   * - Corner
     - Step (mV)
     - Range (mV)
     - Plate (mV)
     - TRIMH / step
     - TRIMQ / step
     - Decision time (ps)
     - Energy (fJ)
     - Supply / clock (fJ)
     - Resolution, Q high / Q low (mV)
     - Unfinished trials, trim / decision
     - Noise estimate (mV)
   * - tt
     - 5.05
     - 75.8
     - 11.7
     - 0.479
     - 0.240
     - 449
     - 139.3
     - 113.4 / 25.9
     - 0.0001 or less / 0.0001 or less
     - 0 / 0
     - 0.46
   * - ss_hot
     - -
     - -
     - -
     - -
     - -
     - 657
     - 110.0
     - 89.6 / 20.3
     - 0.0001 or less / 0.0001 or less
     - - / 0
     - 0.55
   * - ss_cold
     - 2.96
     - 44.3
     - 7.4
     - 0.481
     - 0.239
     - 944
     - 105.4
     - 85.3 / 20.1
     - 0.2801 / 0.5882
     - 9 / 6
     - 0.32
   * - ff_hot
     - 7.37
     - 110.6
     - 19.0
     - 0.475
     - 0.248
     - 300
     - 183.8
     - 151.9 / 31.9
     - 0.0001 or less / 0.0008
     - 0 / 0
     - 0.72
   * - ff_cold
     - 5.69
     - 85.4
     - 11.4
     - 0.472
     - 0.242
     - 330
     - 174.3
     - 142.3 / 31.9
     - 0.0001 or less / 0.0010
     - 0 / 0
     - 0.41
   * - sf_cold
     - 3.56
     - 53.4
     - 9.1
     - 0.479
     - 0.240
     - 675
     - 108.8
     - 88.1 / 20.7
     - 0.0006 / 0.0008
     - 0 / 0
     - 0.34
   * - fs_cold
     - 4.59
     - 68.7
     - 12.1
     - 0.475
     - 0.242
     - 634
     - 113.2
     - 91.9 / 21.3
     - 0.0003 / 0.0001 or less
     - 0 / 0
     - 0.39

.. list-table:: ``budget_tail6_latch12_buffer3``, run R3 (signoff sim benches/study/sizing.toml, 2026-12-21)
   :header-rows: 1

   * - Corner
     - Step (mV)
     - Range (mV)
     - Plate (mV)
     - TRIMH / step
     - TRIMQ / step
     - Decision time (ps)
     - Energy (fJ)
     - Supply / clock (fJ)
     - Resolution, Q high / Q low (mV)
     - Unfinished trials, trim / decision
     - Noise estimate (mV)
   * - tt
     - 5.12
     - 76.8
     - 11.8
     - 0.474
     - 0.238
     - 451
     - 138.0
     - 111.5 / 26.5
     - 0.0001 or less / 0.0004
     - 0 / 0
     - 0.47
   * - ss_hot
     - 4.72
     - 70.8
     - 13.2
     - 0.477
     - 0.232
     - 662
     - 109.2
     - 88.4 / 20.8
     - 0.0001 or less / 0.0001 or less
     - 0 / 0
     - 0.56
   * - ss_cold
     - 3.07
     - 46.0
     - 7.6
     - 0.474
     - 0.228
     - 952
     - 104.6
     - 84.1 / 20.5
     - 0.3099 / 0.6436
     - 10 / 6
     - 0.32
   * - ff_hot
     - 7.44
     - 111.7
     - 19.1
     - 0.483
     - 0.245
     - 300
     - 181.5
     - 148.9 / 32.6
     - 0.0001 or less / 0.0021
     - 0 / 0
     - 0.73
   * - ff_cold
     - 5.74
     - 86.2
     - 11.4
     - 0.475
     - 0.248
     - 330
     - 172.5
     - 139.9 / 32.6
     - 0.0001 or less / 0.0011
     - 0 / 0
     - 0.42
   * - sf_cold
     - 3.62
     - 54.3
     - 9.2
     - 0.474
     - 0.237
     - 682
     - 107.9
     - 86.8 / 21.1
     - 0.0013 / 0.0070
     - 0 / 0
     - 0.34
   * - fs_cold
     - 4.71
     - 70.7
     - 12.3
     - 0.478
     - 0.243
     - 639
     - 112.4
     - 90.6 / 21.8
     - 0.0008 / 0.0001 or less
     - 0 / 0
     - 0.39

.. list-table:: ``budget_tail6_latch12_nor9``, run R3 (signoff sim benches/study/sizing.toml, 2026-12-21)
   :header-rows: 1

   * - Corner
     - Step (mV)
     - Range (mV)
     - Plate (mV)
     - TRIMH / step
     - TRIMQ / step
     - Decision time (ps)
     - Energy (fJ)
     - Supply / clock (fJ)
     - Resolution, Q high / Q low (mV)
     - Unfinished trials, trim / decision
     - Noise estimate (mV)
   * - tt
     - 5.14
     - 77.2
     - 11.8
     - 0.472
     - 0.237
     - 505
     - 137.7
     - 111.1 / 26.5
     - 0.0001 or less / 0.0001 or less
     - 0 / 0
     - 0.47
   * - ss_hot
     - 4.74
     - 71.0
     - 13.2
     - 0.476
     - 0.232
     - 755
     - 108.9
     - 88.1 / 20.8
     - 0.0050 / 0.0001 or less
     - 1 / 0
     - 0.57
   * - ss_cold
     - 3.08
     - 46.2
     - 7.6
     - 0.472
     - 0.227
     - 1032
     - 104.4
     - 83.9 / 20.5
     - 0.5437 / 0.8335
     - 13 / 9
     - 0.32
   * - ff_hot
     - 7.47
     - 112.0
     - 19.1
     - 0.468
     - 0.238
     - 341
     - 180.2
     - 147.6 / 32.6
     - 0.0001 or less / 0.0005
     - 0 / 0
     - 0.74
   * - ff_cold
     - 5.75
     - 86.2
     - 11.4
     - 0.466
     - 0.247
     - 365
     - 171.9
     - 139.3 / 32.6
     - 0.0001 or less / 0.0002
     - 0 / 0
     - 0.42
   * - sf_cold
     - 3.63
     - 54.5
     - 9.2
     - 0.472
     - 0.236
     - 745
     - 107.7
     - 86.6 / 21.1
     - 0.0040 / 0.0110
     - 0 / 0
     - 0.34
   * - fs_cold
     - 4.72
     - 70.9
     - 12.3
     - 0.476
     - 0.242
     - 709
     - 112.1
     - 90.3 / 21.8
     - 0.0020 / 0.0001 or less
     - 0 / 0
     - 0.40

.. list-table:: ``budget_tail6_latch12_nor9_iso6``, run R3 (signoff sim benches/study/sizing.toml, 2026-12-21)
   :header-rows: 1

   * - Corner
     - Step (mV)
     - Range (mV)
     - Plate (mV)
     - TRIMH / step
     - TRIMQ / step
     - Decision time (ps)
     - Energy (fJ)
     - Supply / clock (fJ)
     - Resolution, Q high / Q low (mV)
     - Unfinished trials, trim / decision
     - Noise estimate (mV)
   * - tt
     - 5.12
     - 76.9
     - 11.8
     - 0.474
     - 0.238
     - 484
     - 139.1
     - 112.6 / 26.5
     - 0.0001 or less / 0.0001 or less
     - 0 / 0
     - 0.47
   * - ss_hot
     - 4.72
     - 70.8
     - 13.2
     - 0.477
     - 0.232
     - 723
     - 110.0
     - 89.3 / 20.8
     - 0.0019 / 0.0001 or less
     - 0 / 0
     - 0.56
   * - ss_cold
     - 3.07
     - 46.0
     - 7.6
     - 0.474
     - 0.228
     - 1007
     - 105.5
     - 85.0 / 20.5
     - 0.4698 / 0.7041
     - 13 / 9
     - 0.32
   * - ff_hot
     - 7.43
     - 111.7
     - 19.1
     - 0.483
     - 0.245
     - 326
     - 182.8
     - 150.2 / 32.6
     - 0.0001 or less / 0.0017
     - 0 / 0
     - 0.73
   * - ff_cold
     - 5.74
     - 86.2
     - 11.4
     - 0.475
     - 0.248
     - 352
     - 173.9
     - 141.2 / 32.6
     - 0.0001 or less / 0.0009
     - 0 / 0
     - 0.42
   * - sf_cold
     - 3.62
     - 54.3
     - 9.2
     - 0.474
     - 0.237
     - 724
     - 108.8
     - 87.6 / 21.1
     - 0.0032 / 0.0094
     - 0 / 0
     - 0.34
   * - fs_cold
     - 4.71
     - 70.7
     - 12.3
     - 0.478
     - 0.243
     - 683
     - 113.2
     - 91.4 / 21.8
     - 0.0017 / 0.0001 or less
     - 0 / 0
     - 0.39

.. list-table:: ``budget_tail6_latch15p_buffer3``, run R4 (signoff sim benches/study/sizing.toml, 2026-12-21)
   :header-rows: 1

   * - Corner
     - Step (mV)
     - Range (mV)
     - Plate (mV)
     - TRIMH / step
     - TRIMQ / step
     - Decision time (ps)
     - Energy (fJ)
     - Supply / clock (fJ)
     - Resolution, Q high / Q low (mV)
     - Unfinished trials, trim / decision
     - Noise estimate (mV)
   * - tt
     - 5.09
     - 76.4
     - 11.8
     - 0.468
     - 0.239
     - 455
     - 139.0
     - 112.5 / 26.5
     - 0.0001 or less / 0.0002
     - 0 / 0
     - 0.46
   * - ss_hot
     - 4.70
     - 70.4
     - 13.2
     - 0.480
     - 0.233
     - 671
     - 110.0
     - 89.2 / 20.8
     - 0.0004 / 0.0001 or less
     - 0 / 0
     - 0.56
   * - ss_cold
     - 3.05
     - 45.8
     - 7.6
     - 0.493
     - 0.244
     - 966
     - 105.3
     - 84.8 / 20.5
     - 0.3278 / 0.7121
     - 8 / 4
     - 0.32
   * - ff_hot
     - 7.41
     - 111.2
     - 19.1
     - 0.472
     - 0.240
     - 304
     - 183.0
     - 150.4 / 32.6
     - 0.0001 or less / 0.0020
     - 0 / 0
     - 0.73
   * - ff_cold
     - 5.71
     - 85.8
     - 11.4
     - 0.477
     - 0.249
     - 333
     - 173.8
     - 141.2 / 32.6
     - 0.0001 or less / 0.0009
     - 0 / 0
     - 0.42
   * - sf_cold
     - 3.60
     - 53.9
     - 9.2
     - 0.477
     - 0.225
     - 685
     - 108.6
     - 87.5 / 21.1
     - 0.0013 / 0.0069
     - 1 / 0
     - 0.34
   * - fs_cold
     - 4.68
     - 70.3
     - 12.3
     - 0.470
     - 0.244
     - 638
     - 113.1
     - 91.4 / 21.8
     - 0.0006 / 0.0001 or less
     - 0 / 0
     - 0.39

.. list-table:: ``budget_tail72_latch12_buffer3``, run R4 (signoff sim benches/study/sizing.toml, 2026-12-21)
   :header-rows: 1

   * - Corner
     - Step (mV)
     - Range (mV)
     - Plate (mV)
     - TRIMH / step
     - TRIMQ / step
     - Decision time (ps)
     - Energy (fJ)
     - Supply / clock (fJ)
     - Resolution, Q high / Q low (mV)
     - Unfinished trials, trim / decision
     - Noise estimate (mV)
   * - tt
     - 5.21
     - 78.3
     - 12.3
     - 0.474
     - 0.238
     - 446
     - 141.5
     - 112.4 / 29.1
     - 0.0001 or less / 0.0003
     - 0 / 0
     - 0.47
   * - ss_hot
     - 4.80
     - 71.9
     - 14.2
     - 0.480
     - 0.244
     - 660
     - 111.9
     - 89.1 / 22.7
     - 0.0001 or less / 0.0001 or less
     - 0 / 0
     - 0.57
   * - ss_cold
     - 3.11
     - 46.7
     - 8.1
     - 0.491
     - 0.244
     - 930
     - 107.2
     - 84.8 / 22.4
     - 0.2897 / 0.6016
     - 11 / 7
     - 0.32
   * - ff_hot
     - 7.60
     - 114.1
     - 20.2
     - 0.475
     - 0.245
     - 295
     - 186.1
     - 150.1 / 36.0
     - 0.0001 or less / 0.0023
     - 0 / 0
     - 0.75
   * - ff_cold
     - 5.83
     - 87.4
     - 12.0
     - 0.471
     - 0.245
     - 331
     - 177.0
     - 141.0 / 36.0
     - 0.0001 or less / 0.0012
     - 0 / 0
     - 0.43
   * - sf_cold
     - 3.67
     - 55.1
     - 9.8
     - 0.475
     - 0.225
     - 668
     - 110.6
     - 87.4 / 23.2
     - 0.0011 / 0.0059
     - 0 / 0
     - 0.35
   * - fs_cold
     - 4.79
     - 71.9
     - 12.9
     - 0.478
     - 0.243
     - 658
     - 115.2
     - 91.3 / 23.9
     - 0.0006 / 0.0001 or less
     - 1 / 0
     - 0.40

.. list-table:: ``budget_tail6_latch15_buffer3``, run R4 (signoff sim benches/study/sizing.toml, 2026-12-21)
   :header-rows: 1

   * - Corner
     - Step (mV)
     - Range (mV)
     - Plate (mV)
     - TRIMH / step
     - TRIMQ / step
     - Decision time (ps)
     - Energy (fJ)
     - Supply / clock (fJ)
     - Resolution, Q high / Q low (mV)
     - Unfinished trials, trim / decision
     - Noise estimate (mV)
   * - tt
     - 5.04
     - 75.6
     - 11.7
     - 0.468
     - 0.239
     - 451
     - 140.3
     - 113.8 / 26.5
     - 0.0001 or less / 0.0004
     - 0 / 0
     - 0.46
   * - ss_hot
     - 4.65
     - 69.6
     - 13.0
     - 0.479
     - 0.233
     - 660
     - 111.0
     - 90.2 / 20.8
     - 0.0001 or less / 0.0001 or less
     - 0 / 0
     - 0.55
   * - ss_cold
     - 3.01
     - 45.2
     - 7.5
     - 0.494
     - 0.245
     - 956
     - 106.3
     - 85.8 / 20.5
     - 0.2832 / 0.6582
     - 8 / 4
     - 0.31
   * - ff_hot
     - 7.33
     - 110.1
     - 18.9
     - 0.480
     - 0.253
     - 301
     - 184.9
     - 152.3 / 32.6
     - 0.0001 or less / 0.0021
     - 0 / 0
     - 0.72
   * - ff_cold
     - 5.66
     - 85.0
     - 11.3
     - 0.477
     - 0.249
     - 331
     - 175.4
     - 142.8 / 32.6
     - 0.0001 or less / 0.0011
     - 0 / 0
     - 0.41
   * - sf_cold
     - 3.55
     - 53.3
     - 9.1
     - 0.478
     - 0.226
     - 678
     - 109.6
     - 88.5 / 21.1
     - 0.0007 / 0.0046
     - 1 / 0
     - 0.34
   * - fs_cold
     - 4.63
     - 69.5
     - 12.2
     - 0.471
     - 0.235
     - 619
     - 114.1
     - 92.3 / 21.8
     - 0.0003 / 0.0001 or less
     - 0 / 0
     - 0.39

Resolution at ss_cold
---------------------

The sampler relies on the latch resolving small inputs before the flip-flop
samples it, and the plan aims for 0.05 mV at ss_cold, about 820 ps or less
at 1 mV with a regeneration time constant near 113 ps. At every other corner
every candidate brings Q to its rail from less than 0.05 mV, the worst being
0.024 mV for Q low at sf_cold on ``budget_tail6_pair45_unit42``. At ss_cold
none comes close. The table gives both directions and how many times the
worse of them is the aim.

.. list-table:: Resolution at ss_cold, runs P, R1 to R4 and D (signoff sim benches/study/sizing.toml resolution, 2026-12-21)
   :header-rows: 1

   * - Candidate
     - Q high (mV)
     - Q low (mV)
     - Worst over 0.05 mV
   * - ``budget_probe``
     - 0.163
     - 0.720
     - 14
   * - ``budget_pair45_unit40``
     - 0.239
     - 1.092
     - 22
   * - ``budget_pair45_unit40_logic``
     - 0.268
     - 0.872
     - 17
   * - ``budget_tail6_pair45_unit42``
     - 0.268
     - 1.249
     - 25
   * - ``budget_tail6_nor6_iso6``
     - 0.310
     - 0.762
     - 15
   * - ``budget_tail6_latch12_logic``
     - 0.277
     - 0.629
     - 13
   * - ``budget_tail6_latch15_logic``
     - 0.280
     - 0.588
     - 12
   * - ``budget_tail6_latch12_buffer3``
     - 0.310
     - 0.644
     - 13
   * - ``budget_tail6_latch12_nor9``
     - 0.544
     - 0.833
     - 17
   * - ``budget_tail6_latch12_nor9_iso6``
     - 0.470
     - 0.704
     - 14
   * - ``budget_tail6_latch15p_buffer3``
     - 0.328
     - 0.712
     - 14
   * - ``budget_tail72_latch12_buffer3``
     - 0.290
     - 0.602
     - 12
   * - ``budget_tail6_latch15_buffer3``
     - 0.283
     - 0.658
     - 13
   * - ``budget_probe_nor6``
     - 0.207
     - 0.508
     - 10
   * - ``budget_probe_nor6_iso6``
     - 0.191
     - 0.444
     - 9
   * - ``budget_probe_logic2``
     - 0.209
     - 0.538
     - 11
   * - ``budget_probe_latch15``
     - 0.113
     - 0.629
     - 13
   * - ``budget_tail6_pair45_unit42_nor6``
     - 0.343
     - 0.882
     - 18

The nearest full candidate is ``budget_tail6_latch15_logic`` at 0.59 mV, 12
times the aim, and it fails its trim range at ss_hot. Of the candidates that
hold every other condition the nearest is ``budget_tail72_latch12_buffer3``
at 0.60 mV, and the chosen ``budget_tail6_latch12_buffer3`` gives 0.64 mV,
13 times the aim. The probe variants of run D, which start from the probe's
197.5 fJ and add devices to it, reach 0.44 mV at best. With a time constant
of about 113 ps, a factor of 13 is about 290 ps that the decision would have
to gain at ss_cold. The chosen candidate's slowest decision there is 952 ps
to Q or QB rising, and Q falling comes later still. No full candidate
brought the worse direction at ss_cold below 0.59 mV, and the probe variants
that spend more energy than the budget allows came no lower than 0.44 mV, so
we do not expect the 0.05 mV aim at ss_cold from sizing alone. This agrees
with the slow-corner limit that the duclay architecture describes in section
The sense amplifier.

Choice
------

``budget_tail6_latch12_buffer3`` holds every condition. Its plates move by
at most 19.1 mV, at ff_hot.

.. list-table:: ``budget_tail6_latch12_buffer3`` against the conditions, runs R3, M and M2 (signoff sim benches/study/sizing.toml, 2026-12-21)
   :header-rows: 1

   * - Condition
     - Bound
     - Worst figure
   * - trim range
     - at least 44 mV
     - 46.0 mV at ss_cold
   * - energy at ff_hot
     - at most 188 fJ
     - 181.5 fJ
   * - offset sigma, 40 samples
     - at most 8.5 mV
     - 7.12 mV at tt, 7.56 mV at ff_hot
   * - TRIMH / step
     - 0.4 to 0.6
     - 0.474 (sf_cold) to 0.483 (ff_hot)
   * - TRIMQ / step
     - 0.2 to 0.3
     - 0.228 (ss_cold) to 0.248 (ff_cold)
   * - decision at 1 mV
     - within 1.25 ns
     - 952 ps at ss_cold
   * - Q at its rail at 1 mV
     - at most 1 mV for each direction
     - 0.31 mV for Q high and 0.64 mV for Q low, at ss_cold

Seven other candidates hold every condition that was measured on them
(``budget_pair45_unit40_logic``, ``budget_tail6_nor6_iso6``,
``budget_tail6_latch12_nor9``, ``budget_tail6_latch12_nor9_iso6``,
``budget_tail6_latch15p_buffer3``, ``budget_tail72_latch12_buffer3`` and
``budget_tail6_latch15_buffer3``), but their offset was not run. We chose
``budget_tail6_latch12_buffer3`` over them because it resolves Q low at
ss_cold almost as well as the best of them (0.64 mV against 0.60 mV for
``budget_tail72_latch12_buffer3``) with the most energy to spare among those
under 0.7 mV (6.5 fJ, against 1.9 fJ for ``budget_tail72_latch12_buffer3``
and 3.1 fJ for ``budget_tail6_latch15_buffer3``). The 12 fJ between the
budget's 188 fJ and the row's 200 fJ is for what extraction adds beyond the
wiring shares, so we did not want to spend the budget's own margin on a 7 %
better resolution. ``budget_tail6_pair45_unit42`` has the lowest energy of
the candidates with a measured offset, but its Q low at ss_cold needs 1.25
mV and so does not reach the rail at 1 mV within the half period.

Its sizing, as ``duclay.sizing.Target`` fields, is below. Every field not
listed kept the default of the time. The three wiring fields are the budget's;
in the study they also put capacitors into the study schematic.

.. list-table:: Target of ``budget_tail6_latch12_buffer3`` as run
   :header-rows: 1

   * - Field
     - Value
     - Default then
     - Gives
   * - ``offset_sigma_mv``
     - 8.6
     - 6.5
     - with the finger width below, an input pair of four 1.125 um fingers,
       4.5 um
   * - ``pair_finger_width``
     - 1.125
     - 1.0
     -
   * - ``tail_width``
     - 6.0
     - 8.0
     - two tail halves of 3 um in eight fingers
   * - ``unit_length``
     - 0.42
     - 0.4
     - units of 0.15 um by 0.42 um
   * - ``fine_length``
     - 0.25
     - 0.24
     - TRIMQ element of 0.15 um by 0.25 um
   * - ``latch_n_width``
     - 1.2
     - 1.5
     - M3, M4 in two fingers
   * - ``latch_p_width``
     - 1.2
     - 1.5
     - M5, M6 in two fingers
   * - ``precharge_out_width``
     - 0.4
     - 1.0
     - M7, M8
   * - ``precharge_int_width``
     - 0.5
     - 1.0
     - M9, M10
   * - ``isolate_n_width``
     - 0.15
     - 0.5
     -
   * - ``isolate_p_width``
     - 0.6
     - 1.0
     -
   * - ``nor_n_width``
     - 0.15
     - 1.0
     -
   * - ``nor_p_width``
     - 0.6
     - 2.0
     -
   * - ``buffer_n_width``
     - 0.3
     - 1.0
     - output inverters
   * - ``buffer_p_width``
     - 0.6
     - 2.0
     - output inverters
   * - ``wiring_node_ff``
     - 4.0 (study only)
     - 0.0
     -
   * - ``wiring_output_ff``
     - 2.5 (study only)
     - 0.0
     -
   * - ``wiring_clock_ff``
     - 5.0 (study only)
     - 0.0
     -

The unit width (0.15 um), the plate drivers (0.4 um a unit), the latch
factor (1.045) and the other targets keep their defaults. With these targets
the Pelgrom estimate is 7.63 mV, 7 % over the 7.12 mV of the Monte Carlo,
and the noise estimate is at most 0.73 mV, at ff_hot.

The residual budget of the chosen sizing (run B) puts the nearer level at
most 1.01 mV from the trip point, at ff_hot, inside the residual row's 1.5
mV. A wrong bracket choice there would leave 2.02 mV, so the calibration
must keep the nearer level at ff_hot and ff_cold, as for the present block
(Trim study, section Residual budget of the chosen sizing).

.. list-table:: Residual budget of ``budget_tail6_latch12_buffer3`` in mV, run B (duclay.trim_budget, 2026-12-21)
   :header-rows: 1

   * - Corner
     - Step
     - TRIMH
     - TRIMQ
     - Widest gap
     - Nearer level
     - Farther level
   * - tt
     - 5.12
     - 2.43
     - 1.22
     - 1.47
     - 0.74
     - 1.47
   * - ss_hot
     - 4.72
     - 2.25
     - 1.10
     - 1.37
     - 0.68
     - 1.37
   * - ss_cold
     - 3.07
     - 1.46
     - 0.70
     - 0.92
     - 0.46
     - 0.92
   * - ff_hot
     - 7.44
     - 3.59
     - 1.83
     - 2.02
     - 1.01
     - 2.02
   * - ff_cold
     - 5.74
     - 2.72
     - 1.42
     - 1.59
     - 0.80
     - 1.59
   * - sf_cold
     - 3.62
     - 1.71
     - 0.86
     - 1.05
     - 0.52
     - 1.05
   * - fs_cold
     - 4.71
     - 2.25
     - 1.14
     - 1.31
     - 0.66
     - 1.31

Offset
------

Run M ran the offset bench over 40 Monte Carlo samples at tt, with the
study's own row of at most 8.5 mV beside the specification's 10 mV.
``benches/study/closure.py`` takes the sample standard deviation of the 40
trip points, which agrees with signoff's own figure. Run M2 repeated the
chosen candidate's samples at ff_hot, the corner of the project's second
offset row, and gave 7.56 mV (signoff's figure).

.. list-table:: Offset over 40 samples, runs M and M2 (signoff sim benches/study/sizing.toml offset --samples 40, 2026-12-21)
   :header-rows: 1

   * - Candidate
     - Corner
     - Sigma (mV)
     - Pelgrom estimate at tt (mV)
   * - ``budget_tail6_pair45_unit42``
     - tt
     - 7.20
     - 7.63
   * - ``budget_tail6_latch12_buffer3``
     - tt
     - 7.12
     - 7.63
   * - ``budget_tail6_latch12_buffer3``
     - ff_hot
     - 7.56
     -

In the block
------------

The defaults of ``duclay.sizing.Target`` are now this sizing, so ``make``
draws the block, its schematic and its sizing report
(``build/reports/strongarm_sizing.md``) at it. Besides the precharge devices (below), two things differ from the run
above:

* The input pair is drawn from two-finger units in groups of 8 fingers a
  device (the row dummies' rule of the architecture, design review finding
  19). Four fingers of 1.125 um would be 8 fingers of 0.5625 um, off the 5 nm
  grid, so ``pair_finger_width`` is 0.56 um and the pair 4.48 um. Its Pelgrom
  estimate is 0.2 % above that of 4.5 um (7.65 mV). The study candidates in
  ``benches/study/candidates.py`` that use the 4.5 um pair now give 4.48 um;
  their runs above were made at 4.5 um and have not been repeated.
* The wiring targets stay at the budget's 4, 2.5 and 5 fF in the block's
  estimates. The layout must hold at least that much, and without it the noise
  estimate of this sizing asks for capacitance that the decision time at
  ss_cold has no room for, so ``duclay.sizing`` would refuse it.

The candidate ``budget_block`` in ``benches/study/candidates.py`` is the
block's own targets, so its study schematic is ``build/netlist/strongarm.spice``
with the budget's wiring capacitors added. The block's precharge devices are
wider than the study's: 0.6 um on the outputs and 0.75 um on INTP and INTQ,
where the study had 0.4 um and 0.5 um. With the narrower devices the extracted
compact block's trip point at ss_hot moved 0.42 mV with the last decision,
because its nodes carry about four times the budget's wiring (StrongARM block
document, Results). The block's targets with the narrower devices are
``budget_block_narrow_precharge``; on the schematic they gave 45.0 mV at
ss_cold, 180.7 fJ at ff_hot and 7.17 mV of offset sigma over 40 samples at tt
(``closure.py run`` of 2026-12-21, run under the name ``budget_block`` before
the precharge devices were widened). The block's own targets hold every
condition on the schematic:

.. list-table:: ``budget_block`` per corner (``benches/study/closure.py run budget_block`` with every bench and the offset, 2026-12-21; ``closure.py table budget_block --full``)
   :header-rows: 1

   * - Corner
     - Step (mV)
     - Range (mV)
     - TRIMH, TRIMQ (steps)
     - Decision time (ps)
     - Energy (fJ)
     - Q high, Q low at the read (mV)
   * - tt
     - 5.01
     - 75.1
     - 0.482, 0.241
     - 476
     - 141.2
     - 0.0001, 0.0010
   * - ss_hot
     - 4.64
     - 69.7
     - 0.476, 0.241
     - 686
     - 111.6
     - 0.0004, 0.0072
   * - ss_cold
     - 3.00
     - 45.1
     - 0.474, 0.234
     - 989
     - 107.0
     - 0.39, 0.84
   * - ff_hot
     - 7.29
     - 109.3
     - 0.479, 0.223
     - 310
     - 185.2
     - 0.0001, 0.0019
   * - ff_cold
     - 5.64
     - 84.7
     - 0.460, 0.244
     - 342
     - 176.6
     - 0.0001, 0.0010
   * - sf_cold
     - 3.54
     - 53.1
     - 0.472, 0.229
     - 706
     - 110.4
     - 0.0025, 0.0122
   * - fs_cold
     - 4.62
     - 69.4
     - 0.475, 0.241
     - 595
     - 115.0
     - 0.0009, 0.0037

The offset sigma over 40 samples at tt is 7.18 mV, against 7.12 mV with the
4.5 um pair and 0.4/0.5 um precharge devices. The range at ss_cold is 45.1 mV
against 46.0 mV, and the energy at ff_hot 185.2 fJ against 181.5 fJ, 2.8 fJ
under the budget's total. Q low at ss_cold needs 0.84 mV where the 4.5 um pair
needed 0.64 mV, so the 0.05 mV aim stays out of reach. The decision bench's
runs at 1 mV miss the 500 ps row at ss_hot, ss_cold, sf_cold and fs_cold, as
they did for every candidate, and signoff exits with 1 on that run.

The 0.15 um nmos of the isolating inverters and the NOR latch are narrower
than a contacted finger, so the gate strips draw them on dogbone diffusion
(primitives document, Gate strips). The block's sign-off on the layout the
generators draw at this sizing is in the StrongARM block document, section
Results; that layout carries about six times the budget's wiring on the
integrating and output nodes, so its figures do not test this study.

Not run
-------

No candidate was drawn or extracted, so every figure carries the budget's
wiring and not a layout's. The noise, kickback and calibration benches were
not run on any candidate, and the noise figures are estimates. The offset
was run on two candidates at tt, and on the chosen one at ff_hot as well.
The probe's offset was not rerun here. The decision time against overdrive
was not swept beyond the resolution bench's bisection, and the resolution
bench ran at TRIM = 0 only.
