Design review
=============

This table keeps the findings of "Design review of the first plan": the
eight of the first reading, findings 9 and 10 of the second reading, which a
later review of the plan raised again as its two cases, findings 11 to 15
of the review of the trim closure, and findings 16 to 19 of the review of the
closure on the extracted block. Each was
worked against the plan and the locked specification, and the architecture
was fixed for every one of them before design work began. No limit was
changed. Findings that came out of our own simulations and layout work follow in a second
table.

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
     - The trim bench runs at all seven corners in CI and gives the step at
       each, with the trim_range row judged on the extracted block. The trim
       study (``doc/trim_study.rst``) gives the step at every corner, the
       residual with five bits and with TRIMH, and the off-plate attempt.
       TRIMH is in the schematic. The residual row is not built yet.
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
     - The trim study gives the CPU time of one period and of one ngspice
       start on the schematic at tt and ss_cold, single-threaded, and the
       CI cost of the offset and trim rows. The offset bench seeds its
       bisection window from a noiseless first estimate. The timing of the
       extracted block waits for the layout.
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
     - The offset, trim and decision benches condition every trial with a
       decision well outside the search window and read Q a fixed time
       after the edge (``benches/trip_search.inc``). The decision bench
       rejects a delay unless the output starts at the opposite rail, and
       the energy bench starts its window after the conditioning decision.
       The calibration bench and the Verilog model are not built yet.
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
     - ``duclay.sizing`` computes the integrating capacitance for 0.8 mV
       at every corner with the latch term, and carries it into the energy
       estimate at ff_cold and the decision-time estimate at ss_cold
       (``tests/test_sizing.py``). The node already carries more than the
       target needs, because of the trim arrays. The noise, energy and
       decision_time rows are not built yet.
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
     - ``duclay.check`` checks every finger against its pair's kind on the
       GDS, and ``tests/test_check.py`` moves fingers just past the grid and
       pulls the centroids 10 nm apart in both senses. The
       ``swapped_fingers`` fault entry of ``signoff/primitives.toml``
       exchanges two input-pair fingers of the core, and ``make check``
       must fail on it.
     - closed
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
     - ``duclay.check`` compares twin nets by wire length on each metal and
       via count on each via layer, from the GDS and the intent file alone,
       and ``make check`` runs it on every built cell in CI. The
       ``dummy_deleted`` and ``ring_opened`` fault entries damage a clean
       copy of the built core, and ``make check`` must fail on each.
       ``make twin-caps`` prints the extracted twin capacitance after
       sign-off and fails when the extraction is missing.
     - closed
   * - 9
     - With shorted inputs a vote gives only the sign of the offset, so the
       search ends on the level just below the trip point. A sample whose
       trip point is -1.6 mV at level k and +0.15 mV at level k+1 keeps k,
       because both neighbour checks agree, and ends 1.6 mV off. The
       deterministic residual is then a whole level, not the quarter step
       budgeted. The schematic makes this worse than the case assumed,
       because the step at tt is 5.05 mV, so with TRIMH the levels are
       2.5 mV apart.
     - high
     - After the search the routine votes at both levels that bracket the
       trip point and keeps the level whose count is nearer to half. Where
       both counts saturate on one side the bracket moves one level. The
       fix is in the architecture, section Trim array and calibration.
     - The case is written into the pending row of the calibration routine,
       which is not built yet. Its tests will place a behavioural
       comparator at -1.6 mV and +0.15 mV.
     - open
   * - 10
     - The Monte Carlo rows run at tt only, and the step was budgeted at tt
       and ss_cold only. The step follows I/gm, which at fixed VCM rises at
       the fast corners, so every row can pass at tt while calibrated parts
       miss at ff_hot.
     - high
     - The step is measured at all seven corners, and the offset is also
       held with 40 samples at the corner with the largest step. The
       residual row must hold there too once it is built.
     - The trim bench at all seven corners gives the largest step at ff_hot
       (7.42 mV) and the smallest at ss_cold (3.07 mV), a spread of 2.4. The
       own row offset_sigma_ff_hot holds the untrimmed offset at ff_hot in
       CI (5.90 mV against 5.59 mV at tt). The residual at ff_hot stands in
       the pending row of the residual row.
     - open
   * - 11
     - The unit was chosen from one unit on a bare node. With both full
       arrays in place the units the draft favoured gave a step that
       changed sign between ss_cold and ff_hot, and the plain 0.5 um by
       0.13 um nmos unit gave only 16.4 mV of range at ss_cold.
     - high
     - Every candidate is measured inside both full arrays, at untrimmed
       and both ends of TRIM, at all seven corners, with range, decision
       time and energy in one table. The block uses a narrow nmos unit
       longer than minimum (0.3 um by 0.3 um).
     - The trim closure table of ``doc/trim_study.rst``, and the trim bench
       at all seven corners in CI.
     - closed
   * - 12
     - Keeping the lower level when both bracket counts saturate fails,
       and with the step spread of 2.5, TRIMH alone leaves up to 1.7 mV at
       ff_hot even with the right choice. On the schematic the step spread
       is 2.4 and TRIMH alone leaves up to 1.85 mV at ff_hot.
     - high
     - A quarter-step element TRIMQ is added and kept in operation, so the
       levels are about a quarter step apart. When both counts saturate on
       one side the bracket moves one level.
     - TRIMQ is in the schematic at 0.23 to 0.25 of a step at every corner,
       and the residual budget of ``doc/trim_study.rst`` puts the nearer
       level within 1.03 mV at ff_hot. The calibration routine and its tests
       are not built yet.
     - open
   * - 13
     - The plate lines are not static. The channel charge of the on units
       flows through the plate driver every cycle, and a weak driver lets
       an nmos plate go below VSS, which forward-biases its diffusion.
     - medium
     - The plate drivers are scaled with the group they drive, 0.4 um of
       nmos and pmos per unit, and the trim bench prints the excursion of
       every plate line.
     - The own row trim_range_plate_excursion holds the largest excursion
       to 50 mV at every corner (39.9 mV at ff_hot, ``signoff sim
       signoff/strongarm.toml trim --schematic``, 2026-12-20).
     - closed on the schematic
   * - 14
     - One n-well per plate line for a pmos unit needs 1.8 um between wells
       on different nets, about 337 um2 for 20 wells and 64 units, over the
       250 um2 area row before any other device.
     - medium
     - The unit is an nmos MOS capacitor in the shared substrate, with no
       well of its own.
     - The schematic uses nmos units only. The area row waits for the
       layout.
     - open
   * - 15
     - The calibration in CI takes about 80 periods a sample, about 48 CPU
       minutes for 40 samples at 0.9 s a period, and twice that once a
       second corner is added.
     - medium
     - Bracket votes are sequential and stop once a level is clearly
       nearer. The bench is budgeted from the timing of one extracted
       period before the locked rows add a corner.
     - The trim study gives 0.36 CPU s a period on the schematic at tt. The
       calibration bench is not built yet.
     - open
   * - 16
     - The budget gave CLK 32 fJ. Driven at ff_hot by a 2/4 um inverter, the
       tail and precharge gates and 5 fF of wiring took 39.0 fJ and the
       unloaded inverter 9.2 fJ, and the probe sizing came to 205.6 fJ
       against 163.1 fJ with the ideal clock.
     - high
     - The energy bench drives CLK through that inverter from its own
       supply and charges the block with VDD's energy plus the driver's
       draw, less what an unloaded twin of the driver draws. CLK is priced
       at 39 fJ, and the rest of the 188 fJ is taken from the units, the
       latch path and the wiring.
     - ``benches/energy.sp`` and ``benches/energy.py`` with
       ``tests/test_energy.py``, whose run at tt puts the clock's share at
       29.1 fJ against 27.6 fJ of gate charge times VDD squared. The energy
       anatomy of the StrongARM block document (section Energy budget) puts
       the probe's clock at 39.0 fJ. The energy row on the extraction is on
       the pending list.
     - open
   * - 17
     - At ss_cold the lean sizing with the budget's wiring seemed to remember
       its last decision, its trip point 0.74 mV apart after Q low and after
       Q high. Trials near the trip point left Q short of a rail at the read.
     - high
     - Trip searches decide each trial by the sign of OUTP - OUTN at the
       read and print how many trials had Q short of the rail the outputs
       point to. The sizing study reports the smallest input that brings Q
       to a rail within the half period at every corner.
     - ``benches/trip_search.inc`` and ``benches/trip.py`` with
       ``tests/test_trip.py``, and the ss_cold search of
       ``tests/test_trim_search.py``, whose two trip points now agree within
       0.2 mV. Read on Q the same searches were 0.42 mV apart, because Q
       still showed the conditioning decision while the outputs had split.
     - closed
   * - 18
     - Two trnoise sources made a schematic period 6.6 times slower, so 40
       calibration samples with device noise would take about 146 CPU
       minutes against the 50 left for noise, calibration and kickback.
     - high
     - Device noise sources appear only in the noise bench. The calibration
       votes see one input-referred offset a period from a seeded trrandom
       source, all votes at one code run in one transient, and the
       residual bisection is noiseless.
     - The calibration bench, which is not built yet.
     - open
   * - 19
     - With single fingers in ABBA over BAAB, every row of the input pair
       ends on a drain, so its end dummies share INTP or INTQ. The dummies
       of the first block cost 32 fJ on P and Q.
     - medium
     - The pair is drawn from two-finger units with sources at both ends,
       ABBA over BAAB, so AABBBBAA over BBAAAABB in fingers, and every row
       ends on TAIL.
     - The intent file declares ``ddAABBBBAAdd`` over ``ddBBAAAABBdd`` and
       the own layout check holds the pair finger by finger, with the
       swapped_fingers case caught (``tests/test_check.py`` and the
       sign-off fault). ``tests/test_pair.py`` holds every row end on the
       source, and ``tests/test_core.py`` and ``tests/test_block_layout.py``
       hold no layout-schematic dummy on INTP, INTQ, OUTP or OUTN. The energy
       anatomy put the layout rows' dummies at 36.2 fJ at ff_hot before; on
       the redrawn rows at the chosen sizing they cost 3.9 fJ, all on TAIL
       (StrongARM block document, section Anatomy of the chosen sizing).
     - closed

Findings from our own runs
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 7 30 7 32 17 7

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - A1
     - A NAND SR latch driven directly by OUTP and OUTN loads the two
       outputs by its state. The input transistor whose NAND output is low
       is on and shows its full gate capacitance, the other one does not.
       The trip point of the first schematic at tt was +5.37 mV after a
       decision for Q low and -0.55 mV after a decision for Q high, so the
       comparator had 5.9 mV of hysteresis. With the outputs on the bottom
       transistor of each NAND it was still 0.7 mV.
     - high
     - OUTP and OUTN each drive one inverter, and the inverters set and
       reset the latch. Both inverters are in the
       same state during evaluation, so the load no longer depends on the
       last decision. The trip point after either decision then agreed to
       within the 0.03 mV resolution of the search.
     - The trim bench searches the untrimmed trip point once more after a
       decision for Q high, and ``benches/trip.py`` refuses the trim
       figures when the two differ by more than 0.2 mV. The test
       ``tests/test_hysteresis.py`` runs the NAND latch, which must show
       more than 2 mV.
     - closed
   * - A2
     - The decision times of the architecture's probes (329 to 471 ps at
       ss_cold) fall 2 to 6 % below the time from CLK to the falling output
       at half the supply. OUTP and OUTN fall together through the
       common-mode phase, so that point comes before the outputs have split.
       To Q the same cores take 738 to 873 ps, and no sizing of the core
       and unit tried in the trim closure came under 669 ps at ss_cold,
       where VDD (1.08 V) is barely above Vtn plus |Vtp| (0.53 V each).
     - high
     - The decision bench measures from CLK to Q or QB, as the specification
       asks. The trim closure records ten candidates against the row. A
       faster regeneration at ss_cold needs a change of the core beyond its
       sizing, which is not made here.
     - The decision_time row, missed on the schematic and on the pending
       list with its figure, and the trim closure of ``doc/trim_study.rst``.
     - open
   * - A3
     - The plan asks for each cross-coupled gate wire to be the mirror image
       of its twin. Both wires cross the axis, so on the same layers a wire
       and its mirror image meet there and short.
     - low
     - The Metal3 columns and Via2s of the two wires are mirror images, and
       the two Metal4 crossings have the same span at two heights, one half
       a pitch above the drain track and one half a pitch below the gate
       track. Both wires then have the same length on every layer and the
       same via counts, which is what the twin rule of the own layout check
       holds.
     - ``tests/test_xcpair.py`` and ``make check`` on every built cell.
     - closed
   * - A4
     - The layout rows give the core dummy fingers on INTP, INTQ, OUTN and
       OUTP (the input pair's end dummies sit on its drains). LVS needs them
       in the schematic, and they load the integrating and output nodes,
       but the block schematic that the benches simulated did not list
       them.
     - medium
     - The core's schematic, and the block's LVS schematic
       (``strongarm_layout.spice``), list every dummy of the rows, generated
       from the same row patterns as the layout. ``signoff/strongarm.toml``
       now runs every bench on the extracted block, whose netlist holds the
       dummies, so every figure of the specification includes their load.
     - LVS of ``strongarm_core`` in ``signoff/primitives.toml`` and of
       ``strongarm`` in ``signoff/strongarm.toml``, and the benches of the
       latter.
     - closed
   * - A5
     - With one trim row per node, each row holds 37 units and their islands
       and is 41.3 um long. Flanking the core, the two rows make the block
       99.81 um wide and 4735 um2 in area, against the 250 um2 of the area
       stretch row.
     - medium
     - Each array is folded into five rows of about 8.4 um with every bit
       centred in both directions, and the two arrays sit against the core.
       The block is 42.01 um by 53.59 um, 2251 um2, with every plate line
       driven on its own side of the axis.
     - The area stretch row of ``signoff/strongarm.toml``, which still
       misses 250 um2; ``tests/test_folded.py`` for the folded pattern.
     - open
   * - A6
     - On the first extracted block the untrimmed trip point moved 3.0 mV
       with the last decision, and the benches took 130 CPU minutes,
       against a CI budget of 60 minutes on two cores.
     - high
     - The hysteresis was an incomplete reset: the 0.5 um precharge devices
       no longer brought the wired nodes back to VDD within half a period.
       They are 1 um now, and the trim bench finds at most 0.05 mV. Each
       finger of the extraction is its own device, so a time step costs
       3.5 times the schematic's. The trip searches now let ngspice take
       steps of up to 50 ps, which moved a trip point by 0.01 mV and halved
       the run time, and the whole block's sign-off takes 56 CPU minutes.
       ``.ci/run`` on a clean clone held to two cores took 32.6 minutes.
     - The trim bench's hysteresis figure in ``signoff/strongarm.toml``, and
       the CI run time.
     - closed
   * - A7
     - On the extracted block the decision is still under way when the
       clock falls at ss_hot, ss_cold, sf_cold and fs_cold. At ss_cold a
       1 mV input gives Q 1.17 ns after the clock edge, and smaller inputs
       give none within the 1.22 ns of evaluation, so the trim and
       decision benches give no figure at those corners. The wiring
       (24.8 fF on each integrating node, 14.4 fF on each output) doubles
       the node capacitance of the schematic and also dilutes the trim
       units, so the trim range at tt falls to 27.2 mV, and energy reaches
       385.1 fJ at ff_hot.
     - high
     - Cutting the trim rows' off track back to the dummy islands took
       7 fF off each integrating node. Probes with multiplied devices on
       the extraction rank a larger input pair, tail, cross-coupled pairs
       and latch logic (``doc/strongarm.rst``, Results). Drawn with a
       20 um pair and 3 um M3 to M6, the block decides within the window
       at ss_hot (911 ps) but still not at ss_cold, and its trim range
       shrinks, so drive alone does not close the row. The closure on the
       extracted block, with the node wiring, the units and the latch
       logic together, follows in the release plan.
     - The trim_range, decision_time and energy rows of
       ``signoff/strongarm.toml``, on the pending list with these figures.
     - open

   * - A8
     - At ss_cold the NOR latch lost 3 to 5 mV decisions that the core had
       made.
     - high
     - Direct pull-downs, second inverters, weak holding pair, skewed
       isolating inverters, dense strip.
     - Row lost_decisions.
     - closed

A row is closed when the test or run it names exists in the repository and
runs in CI. Until then its status stays open and the matching item stands on
``signoff/pending``. A later change to the architecture gets the same kind of
review, and its findings are added to this table.
