Design review
=============

This table keeps the eight findings of "Design review of the first plan".
Each was worked against the plan and the locked specification, and the
architecture was fixed for every one of them before design work began. No
limit was changed.

.. list-table::
   :header-rows: 1
   :widths: 7 30 7 32 17 7

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - The trim step follows I/gm of the input pair, which at VCM = 0.7 V is
       1.23 to 1.56 times larger at tt than at ss_cold. A fixed 0.2 fF on P
       moves the trip point 1.31 times more at tt than at ss_cold. The
       trim_range row forces a step of at least 2.67 mV at ss_cold, and so
       at least 3.3 mV at tt, where five bits leave up to half a step
       (1.64 mV or more). About one sample in ten misses the residual row,
       and all 40 samples pass in only about 3 % of draws.
     - high
     - A half-step element TRIMH (one unit on P, with its twin on Q held
       off) is searched as a sixth bit and kept in operation. The worst
       deterministic residual is then a quarter step, about 0.9 mV. The
       sizing study also tries a compensated off-plate level, and if five
       bits alone then meet the row, TRIMH is held at a fixed value. VCM
       is fixed by the specification and is not used as a lever. The fix
       is in the architecture, section Trim array and calibration.
     - Trim bench with the step at every corner, the sizing study report
       and the residual row. Not built yet.
     - open
   * - 2
     - Calibration noise from trnoise does not repeat, so the codes found
       change from one CI run to the next. A majority of five near a
       decision level errs often enough that, with 0.5 mV of noise, at
       least one of 40 samples ends above 1.5 mV in 70 to 90 % of trials
       of a behavioural model. A met residual row would then fail CI at
       random.
     - high
     - Device noise in the calibration runs is driven by trrandom from the
       sample's seed, so a sample always gives the same code. Each decision
       is a sequential majority vote that stops at a lead of three and
       takes the majority after 15 votes. Both half-step neighbours of the
       found code are then checked. The fix is in the architecture, section
       Trim array and calibration.
     - Unit tests of the calibration routine against a behavioural
       comparator, which report the chance that any of 40 samples exceeds
       1.5 mV, then the calibration bench and the residual row. Not built
       yet.
     - open
   * - 3
     - The CI budget does not close. The short forms add up to about 5,200
       clock periods. One period of the kit-model StrongARM with trim arrays
       and SR latch costs about 0.9 CPU seconds at schematic level, and
       every ngspice start about 0.8 CPU seconds. That is about 75 CPU
       minutes before extraction, against 60 minutes on 2 cores for the
       whole CI run.
     - high
     - The first bench work times one period of the extracted block at tt
       and ss_cold, single-threaded. Benches are budgeted in CPU seconds
       and cut in periods, by seeded bisection windows, sequential votes,
       S-curve levels placed from .noise and one size per primitive in CI.
       Rows and corners are never cut. The fix is in the architecture,
       section Run time.
     - Period timing run on the extracted block at tt and ss_cold, and the
       CI duration of each check from the sign-off report. Not built yet.
     - open
   * - 4
     - The NAND SR latch comes out of the operating point balanced (Q = QB
       at about 0.55 V) and resolves by itself near 1.6 ns, after the first
       400 MHz edge at 1.25 ns. The decision bench then sees a short delay
       for one polarity and no edge for the other, and bisection restarts
       and the first energy cycle begin from that same state.
     - medium
     - Every bench starts with a 10 mV conditioning decision of the
       opposite sign and measures only conditioned decisions. A delay is
       rejected unless the output starts at the opposite rail, and trip
       searches read the outputs a fixed time after the edge. The energy
       figure drops the first cycle, and the Verilog model powers up with Q
       unknown. The fix is in the architecture, section Benches.
     - Post scripts of the decision, energy and calibration benches, with
       their tests. Not built yet.
     - open
   * - 5
     - In the static noise case with the precharge devices held on, they
       carry the tail current and give 25 to 78 % of the output noise power
       for widths of 0.5 to 4 um, although they are off during integration.
       M3 to M6 carry no current there, so latch noise never reaches the
       S-curve. The ratio check compares the case with itself and cannot
       see either error.
     - medium
     - In the first static case P and Q are held at VDD by noiseless
       sources. A second static case sizes the sources of M3 to M6 at their
       bias at the start of regeneration. The reset kT/C of P and Q, with C
       from the extracted netlist, is added as its own source, and the
       ratio check runs on the corrected first case. The fix is in the
       architecture, section Benches.
     - Noise bench, with a hand calculation of kT/C in its tests. Not built
       yet.
     - open
   * - 6
     - A probit fit over 9 levels of 40 decisions has a standard error of
       about 9 %. A design at 0.9 mV then reads above 1.0 mV in about one
       run in ten, and a met noise row would flap.
     - medium
     - Sizing targets 0.8 mV at every corner with the latch devices
       included. The capacitance this needs is carried into the energy
       estimate at ff_cold and the decision-time estimate at ss_cold. The
       noise bench prints the fit's standard error, and the row keeps the
       specification's limit of 1.0 mV. The fix is in the architecture,
       section Sizing.
     - The noise, energy and decision_time rows. Not built yet.
     - open
   * - 7
     - A centroid tolerance of one grid step passes AAAA over BBBB
       (centroids one row apart) and ABBA over BABA (half a pitch apart).
       It also fails the correctly mirrored M3/M4, M5/M6, tail halves and
       trim arrays.
     - medium
     - The intent file gives each pair a kind. Common-centroid pairs are
       checked finger by finger against their pattern, and their centroids
       must coincide within the 5 nm layout grid. Mirrored pairs must be
       mirror images about the block axis within that grid. A fault with
       two input-pair fingers swapped is planted. The fix is in the
       architecture, section Own layout check.
     - Tests of the layout check and the swapped-finger fault entry. Not
       built yet.
     - open
   * - 8
     - The layout check reads twin-net capacitance from a sign-off
       extraction. That extraction does not exist when pytest runs and is
       not carried into the copy in which sign-off plants faults, so the
       dummy and ring fault entries would be refused.
     - medium
     - The verdict of the check comes from the GDS and the intent file
       alone, and twin wires are compared by length, layer and via count
       taken from the geometry. The extracted twin capacitance is reported
       by a separate make target after sign-off, which fails loudly if the
       extraction is missing. The fix is in the architecture, section Own
       layout check.
     - The ``dummy_deleted`` and ``ring_opened`` fault entries, run on a
       clean copy. Not built yet.
     - open

A row is closed when the test or run it names exists in the repository and
runs in CI. Until then its status stays open and the matching item stands on
``signoff/pending``. A later change to the architecture gets the same kind of
review, and its findings are added to this table.
