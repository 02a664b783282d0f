Design review
=============

The plan of the library was reviewed before any cell was drawn. Each finding
of that review stands below with the test, run or check that covers it. Where
the part that covers a finding is not built yet, the row names that part and
the row of ``signoff/pending`` that keeps it open.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - On the late side a flop keeps its primed value, so ``q1`` or Q never
       crosses 50 % and Tw as a sum of two sides cannot be measured.
     - blocks Tw in Liberty
     - Each side is primed to the opposite of the value it captures, and the
       outcome is judged on the master pair.
     - ``make metastability`` in ``make test`` runs both sides of both data
       edges of SI_SYNC2R_X1 at both CI corners, and the fit gives a
       finite, positive window on each side (Metastability, Side by side).
       The bench reads every outcome from the master pair, and
       ``meta-delay-3`` and ``meta-delay-4`` in ``tests/test_meta.tcl``
       refuse an output that was not primed opposite or has not moved.
   * - 2
     - ``loop_min_width`` cannot fail the 0.80 times dfrtp_1 row, since a
       minimum loop raises tau only 1.3 to 1.7 times.
     - blocks a named proof
     - A stated maximum tau per corner, about 15 % above the nominal design,
       is a second row, and the fault targets it.
     - The rows ``tau_max_sync2r_tt`` and ``tau_max_sync2r_ss`` of the
       locked limits, and the fault entries ``loop_min_width``
       and ``loop_min_width_ss``, one for each row, both caught in
       ``make test`` (Metastability, Results). The rows of the cells not
       built yet stand in ``unbuilt:spec:tau_max``.
   * - 3
     - A 30 ns window at ss -40 C cannot hold the kit flop, and an output
       guard reads an unresolved run as a capture.
     - blocks the ss -40 C figures
     - Outcome read from the master pair, window from a first tau estimate,
       bisection to 1e-16 s.
     - The ``make corners`` run measures the kit flop at ss -40 C with the
       bench's window rule and bisection (Metastability, Other corners).
       ``meta-bisect-1`` in ``tests/test_meta.tcl`` ends a bisection at an
       unresolved run without taking it for a capture, and ``meta-bisect-2``
       doubles the window while no growth has been read.
   * - 4
     - The equal time-point rule fails healthy sweeps, because the D ramp's
       breakpoints move with the offset.
     - blocks every corner
     - A bound on the fit's worst residual, 3 % of tau.
     - ``tests/test_fit_tau.py`` fits a sweep whose worst residual is just
       past 3 % of tau, which fails, and one just under, which passes.
   * - 5
     - An MTBF report that credits every stage with the first stage's tau
       overstates SI_SYNC3R_X1 by more than 1e5 at ss -40 C.
     - wrong figure
     - Each stage's tau and Tw are measured and summed in the exponent.
     - Every latch's tau stands in the Liberty files, the second stage's as
       ``metastability_tau_stage2`` and ``metastability_tau_stage2_slave``
       (Metastability, Liberty). The MTBF test against a hand calculation
       for two stages of unequal tau, in both orders, comes with the report
       (``unbuilt:report:mtbf``).
   * - 6
     - The 0.80 times limit alone allows an MTBF of about one second for the
       block's crossing at ss -40 C.
     - robustness not shown
     - The datasheet states the stages needed per corner for 1e9 years, and
       the block's crossings get an MTBF row.
     - The ``make corners`` table gives SI_SYNC2R_X1's exponent at 200 MHz
       with no reserved slack at ss -40 C and both ff corners against the
       exponent that 1e9 years needs (Metastability, Other corners), and
       ``corners-needed-1`` and ``corners-earned-1`` in
       ``tests/test_corners.tcl`` check both against hand calculations. The
       MTBF report over five corners and the datasheet's stage counts are
       not built yet (``unbuilt:spec:mtbf``, ``unbuilt:view:datasheet``).
   * - 7
     - Synchroniser constraints cannot come from Q, and signoff does not
       simulate constraints of a cell described by ``vectors``.
     - wrong, unchecked figures
     - Constraints from the push-out of ``q1``, each kind checked at one point
       by a second simulation judged at Q.
     - ``make constraints-check`` in ``make test`` runs SI_SYNC2R_X1 at one
       point of each of the six constraint kinds at both CI corners, at the
       committed limit and 30 % short of it, with a second edge, and judges
       Q after it (Characterisation, Second simulation of the constraints).
       All twelve points capture at the limit and are disturbed short of it.
       signoff's ``arcs`` check notes that it does not simulate these
       constraints. ``second-captures-1`` to ``second-captures-4`` in
       ``tests/test_second.tcl`` test the judgement.
   * - 8
     - OpenSTA does not know ``set_max_delay -datapath_only``.
     - blocks the block
     - ``set_max_delay -ignore_clock_latency`` with ``set_false_path -hold``
       on the same paths.
     - The first routed block's run in ``make test``. ``make block`` reads
       ``block/constraints.sdc`` into every step of the flow, and
       ``make block-check`` finds each ``gray_aon`` bit's path into its
       synchroniser bound by the max delay and without a hold check, and
       fails otherwise (Routed block, Checks).
   * - 9
     - A sweep of Wp/Wn from 1 to 4 does not bracket the switching threshold
       or the equal-delay ratio with the hvt pFET.
     - wrong figure
     - Sweep to 12, report a figure not reached as such, and state the corner
       that sets each chosen ratio.
     - The sizing study's table in the sizing document, whose figures a
       ``make sizing-check`` run regenerates and compares, and the picker
       tests ``sizing-minimum-3``, ``sizing-crossing-3`` to
       ``sizing-crossing-5`` and ``sizing-clock-3`` in
       ``tests/test_sizing.tcl``, each with a figure just past an end of the
       sweep. CI runs the picker tests but not the sweep.
   * - 10
     - About 80 transients per metastability run put the bench at 150
       core-minutes, against 120 for everything.
     - blocks CI in 60 minutes
     - About 40 transients per edge, one side of one edge for the rows, and a
       budget of 80 core-minutes.
     - ``.ci/run`` prints every stage's wall, user and system time, the
       metastability stage's among them, and the stage prints its transient
       count (Metastability, Cost). The specification rows run one side of
       the rising edge per cell and corner.
   * - 11
     - A two-point check from the same runs as the fit moves with it, and
       10 % on Tw is too tight.
     - wrong figure or false failure
     - tau checked against the master pair's growth rate, Tw against a second
       deck within a factor of 1.5.
     - Every side's fitted tau is checked against the master pair's growth
       in a run near balance within 15 %, and the rising edge's window at
       tt against a second deck that moves the clock, with its own
       bisection, within a factor of 1.5 (Metastability, Cross-checks).
       ``meta-growth-1`` and ``meta-window-1`` to ``meta-window-3`` in
       ``tests/test_meta.tcl`` test both limits in both directions, and
       ``meta-sources-1`` runs two offsets 1e-16 s apart through ngspice and
       finds D's crossing moved by that time, earlier for the larger one.
   * - 12
     - Offsets passed through ngspice variables keep about 7 digits, and the
       sweep goes flat below 5e-15 s.
     - wrong figure
     - Offsets are written by Tcl with 17 digits.
     - The bench writes every PWL time with 17 digits. ``meta-seconds-1``
       reads an offset back from its text to the last bit, and
       ``meta-sources-1`` carries a difference of 1e-16 s through ngspice.
   * - 13
     - A glitch bench that moves EN within the hold window, and counts only
       pulses that start while EN moves, can miss a direct AND.
     - false failure or missed fault
     - EN moved from the hold time on, GCLK compared with its ideal.
     - Not built yet. The ``icg_direct_and`` fault and the glitch bench at both
       CI corners (``unbuilt:fault:icg_direct_and``).
   * - 14
     - Summing all off devices counts a stack twice, and a DC operating point
       leaves latch states arbitrary.
     - wrong figure
     - State set by a transient, only rail-connected devices summed and
       compared with the supply current.
     - ``make leakage-check`` in ``make test`` sets each of SI_SYNC2R_X1's
       20 states by a transient, sums only the rail devices' currents and
       compares the sum with each supply's current within 0.1 % (Leakage at
       ss 125 C). ``leakage-sum-2`` to ``leakage-sum-7`` in
       ``tests/test_leakage.tcl`` put the sum just past that limit both ways.
       The characteriser sets its leakage states the same way, and its
       ss 125 C figure for SI_SYNC2R_X1 agrees with the bench to 0.1 %.
   * - 15
     - An lvtn island kept from the side edges only can sit 0 to 0.38 um
       from its mirror across a shared rail.
     - DRC failure at abutment
     - Islands stay 0.19 um from the top and bottom edges too.
     - signoff's abutment check places SI_SYNC2R_X1, with its two lvtn
       islands and hvtp openings, beside every other cell and above itself in
       every flip, and passes in ``make test``. The rule table's margins are
       checked when each layout script loads it (``island-margins-table`` to
       ``hvtp-overhang-short`` in ``tests/test_layout.tcl``), and every island
       and opening against the cell edges when the cell is finished
       (``shape-side-short``, ``shape-right-short``, ``shape-top-short`` and
       ``hints-narrow-strip`` in ``tests/test_threshold.tcl``).
   * - 16
     - Inner nets not labelled in the top cell are renamed by a layout fault,
       and the bench loses its probe.
     - fault not caught
     - Labels ``m1``, ``m1b``, ``q1``, ``m2``, ``m2b`` in every synchroniser.
     - SI_SYNC2R_X1 labels them, with ``q1b``, ``q2``, ``q2b``, ``clkn`` and
       ``clkp``. ``labels-clean`` and ``labels-reset-cut`` in
       ``tests/test_sync_labels.tcl`` extract the clean layout and the one
       with the ``sync2r_reset_cut`` patch applied and find every probed net
       by name. Both ``sync2r_reset_cut`` fault entries are caught in
       ``make test``, and so are both ``loop_min_width`` entries, whose
       patch changes the layout and the bench still finds ``m1`` and ``q1``.
   * - 17
     - One priming edge leaves later stages at their DC state, and internal
       power written as charge needs multiplying by VDD.
     - wrong figure
     - Prime with as many edges as stages, or a reset pulse. Energy is charge
       times VDD.
     - Every synchroniser run of the characteriser starts with a reset
       pulse, and a delay run passes D through both stages with two edges
       before Q is measured. ``char-energy-1`` in ``tests/test_char.tcl``
       compares the inverter's internal energy at one point with a hand
       calculation from its supply charge, and ``char-energy-2`` checks that
       energy is charge times VDD.

The review also noted three lesser doubts. The master-loop reset NAND adds a
parallel pFET to the storage node, which the first stage's tau estimate will
include. SI_DFFHR_X1's first-stage output is Q itself. signoff's ``rebuilt``
check allows 1 % on Liberty figures, and Tw amplifies drift in tau about
fourfold.

Second review of the plan
-------------------------

A second reading of the plan gave nine more cases, and the plan was changed
for them. Each stands below with the rule it set and the test or run that
covers it, or the row of ``signoff/pending`` that keeps it open.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - Case
     - Failing case
     - Rule for the part
     - Covered by
   * - S1
     - The MTBF formula credits a stage's whole period to the master's tau,
       but the master regenerates only while CLK is high.
     - Each stage's high phase is divided by its master's tau and its low
       phase by its slave's.
     - The exponent of the ``make corners`` table divides each phase by the
       tau of the latch that regenerates in it, and ``corners-earned-1`` and
       ``corners-earned-2`` in ``tests/test_corners.tcl`` check it against a
       hand calculation with unequal master and slave taus, in both orders.
       The MTBF report's own test comes with it (``unbuilt:report:mtbf``).
   * - S2
     - With default devices in the slaves and later stages, a two-stage
       crossing earns about 28 nepers at ss -40 C against about 41.5 needed.
     - The loop devices stand in both latches of the first stage and of every
       later stage but the last.
     - SI_SYNC2R_X1's and SI_SYNC2_X1's first stages hold both loops in the
       loop pair and their last stages in the default pair, which signoff's
       lvs check compares device by device with the schematics. From
       schematic taus the
       ``make tau-estimate`` run gives 35.2 nepers at ss -40 C against
       41.48, with 200 ps of each phase kept for setup, so the datasheet is
       to name SI_SYNC3R_X1 there. The ``make corners`` table gives every
       latch's tau of both drawn synchronisers at ss -40 C and the exponent
       each earns, 18.9 and 21.2 nepers (Metastability, Other corners).
   * - S3
     - The last stage was credited with a full period that logic after Q can
       consume.
     - The last stage is credited only with the routed setup slack at Q, and
       with none in the datasheet unless a slack is reserved.
     - The ``make corners`` table credits the last stage with nothing, as
       with no reserved slack. The MTBF test with zero slack and with a
       slack longer than half a period comes with the report
       (``unbuilt:report:mtbf``, ``unbuilt:view:datasheet``).
   * - S4
     - EN falling at the clock gate's setup limit can leave a runt near
       VDD/2 on GCLK that neither a push-out nor the glitch bench sees.
     - Setup of a falling EN and hold of a rising EN are defined by GCLK
       below 5 % of VDD, and the glitch bench moves EN both ways at that
       limit.
     - Not built yet (``unbuilt:cell:SI_ICG_X1``,
       ``sitesync:spec:icg_glitches``).
   * - S5
     - Characterising each synchroniser's constraints on its own costs about
       29 core-minutes for SI_SYNC2R_X1 alone.
     - Constraints are measured once for each first-stage variant.
     - The constraints are searched once for each first-stage variant,
       SI_STAGE_R and SI_STAGE, on the stage cut from one cell of the
       variant (Characterisation, First-stage variants). The driver writes
       each job's transients and time to ``build/lib/costs.tcl``, and
       ``char/budget.tcl`` projects them for all twelve cells
       (Characterisation, Cost).
   * - S6
     - A growth rate started symmetrically around equal voltages misses the
       balance point of a loop with a reset NAND.
     - The split of the ``.ic`` start is bisected until the two signs resolve
       oppositely, and one latch per cell is cross-checked by a clock-to-Q
       slope.
     - The bench bisects the split of every held latch until its two ends
       resolve oppositely, and checks the second stage's master by Q's
       delay (Metastability, Other latches). ``meta-latch-2`` in
       ``tests/test_meta.tcl`` measures a linear pair whose balance lies
       20 mV off equal voltages against C / (gm - g0), and ``meta-latch-3``
       refuses a start around equal voltages on it.
   * - S7
     - A high phase cut short to leave the master balanced does not reach the
       internal clock through the cell's buffer.
     - The slave, like every latch but the first master, is measured in its
       holding phase by the ``.ic`` growth rate.
     - ``make metastability`` measures the first stage's slave and both
       latches of the second stage in their holding phase, and
       ``meta-latch-4`` fails a linear pair held in the wrong clock phase.
   * - S8
     - Shared constraints ignore each cell's clock insertion delay.
     - Each cell's tables are shifted by its own measured insertion delay.
     - Each synchroniser's tables are its variant's shifted by its own
       CLK-to-clkp insertion delay less the variant's, at each clock slew.
       ``make shift-check`` holds every entry to that shift, and
       ``tests/test_shift.tcl`` checks one shift by hand and fails a shift
       of the wrong sign and one of twice the size. ``make
       constraints-check`` simulates one point of each kind on the whole of
       SI_SYNC2_X1 and SI_SYNC2R_X1 at the limit and 30 % short of it.
       The separate table of the first stage without reset is SI_STAGE's.
   * - S9
     - A slave bench and the constraint tables would take CI over its limit.
     - No slave bench; characterisation 30 and metastability 10 core-minutes
       of the 80.
     - ``.ci/run``'s stage times, with the metastability stage's own
       (Metastability, Cost).

SI_SYNC3R_X1 will depart from the specification's device rule, which keeps
the loop devices in the first stage's regeneration loop. Its second stage is
a loop stage too, because default devices there resolve about 6.6 times more
slowly at ss -40 C and leave its crossing short of the exponent that 1e9
years needs, as case S2 found. SI_SYNC2_X1, SI_SYNC2R_X1 and SI_DFFHR_X1
follow the rule exactly, since only their first stage counts towards the
MTBF.

Third review of the plan
------------------------

A held-out bench on the first drawing of SI_SYNC2R_X1 found a rising-edge
window about ten times the kit flop's, a D pin of 7.8 fF and a dip in q1
while it held, and placed the window's cause in the cell's clock phases.
The plan gained phases that switch together, an input inverter and
clocked inverters for every write, and a window check. A reading of the
changed plan gave four more cases and two lesser ones.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Fix in the plan
     - Covered by
   * - T1
     - A tau bar taken from one side of one edge would be judged on the
       Liberty figure, which carries the larger edge.
     - The bar is the first drawing's Liberty figure plus about 3 %, 36.5 ps
       at tt and 73.5 ps at ss 125 C.
     - The ``make lib`` run of the repaired stage, whose
       ``metastability_tau`` is 34.87 ps at tt and 71.01 ps at ss 125 C
       (Metastability, Results).
   * - T2
     - The specification bench compares one side of one edge, while Tw sums
       both sides of the larger edge, so a repair can move the window where
       the row does not look.
     - The row names its side, and a check compares the Liberty windows of
       the cell and the kit flop.
     - The comparison with the kit flop's window is retired with U1 of the
       fourth review. ``make window-check`` in ``make test`` now sets every
       side of both edges beside the kit flop's at one time (Metastability,
       Windows beside the kit flop's), and ``tests/test_window.tcl`` and
       ``tests/test_fit_tau.py`` pick Liberty's edge with unequal windows
       and unequal side delays in both orders.
   * - T3
     - A shared first-stage measurement checked by a whole-cell bisection
       per cell saves almost nothing.
     - The check reuses the whole-cell run that each specification bench
       makes, and the kit flop is measured once per corner.
     - The specification benches ``meta_sync2r`` and ``meta_sync2`` print
       each cell's whole-cell tau and window over its variant's, held by the
       rows ``shared_tau_*`` and ``shared_window_*``, and share one
       measurement of the kit flop per corner (Metastability,
       Specification bench). ``.ci/run`` prints its own core-minutes beside
       the projection for all twelve cells of ``char/budget.tcl``, whose
       ``tests/test_budget.tcl`` checks that one cell more or less changes
       the sum by that cell's count (Characterisation, Cost).
   * - T4
     - The window's two-point check ran only on the rising edge.
     - The second deck runs on the edge that sets the Liberty window.
     - ``make metastability``, whose second round runs on the larger edge
       (Metastability, Cross-checks), ``meta-edge-1`` to ``meta-edge-7`` in
       ``tests/test_meta.tcl``, and ``make kit-window``, whose second deck
       runs on the kit flop's falling edge.

Of the lesser cases, the ``loop_min_width`` patch now shrinks the loop in
the shared stage procedure and in both loop-stage subcircuits, with and
without reset, so that both synchronisers stay clean in LVS under it, and
the fault entries ``loop_min_width_sync2`` and ``loop_min_width_sync2_ss``
must break SI_SYNC2_X1's tau rows as the first two break SI_SYNC2R_X1's.
The other, a budget bar in the work order for the next cells, is the
projection of T3.

Fourth review of the plan
-------------------------

A clean-clone CI run and a held-out bench on the repaired SI_SYNC2R_X1 and
on SI_SYNC2_X1 found two faults in the plan, U1 and U2. A reading of the
changed plan found five more, V1 to V5. The plan now retires the window
rows, carries each window with its delay, and keeps CI regenerating both CI
corners with a cheaper characteriser. The fixes of U2, V2 and V3 are not
built yet. The locked pending list has a row for the CI cost only, and the
project may add no row of its own, so the rows below name the part that
will cover each open finding.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - #
     - Failing case
     - Fix in the plan
     - Covered by
   * - U1
     - The window rows compared each cell's Tw, which refers to the cell's
       own normal delay, so they would fail a stage that resolves sooner
       and pass one slowed down.
     - No row judges a window against the kit flop's. Liberty carries each
       window with its delay, and MTBF is judged by the MTBF report's row.
     - The rows ``window_ratio_sync2r`` and ``window_ratio_sync2`` are gone
       from ``signoff/sitesync.toml`` and ``signoff/pending``, as the locked
       list retires them, and ``signoff lock`` in every signoff run compares
       the pending list with the locked one. ``make window-check`` in
       ``make test`` regenerates the side-by-side table of each side's
       windows at one time, with the resolution time from which the cell
       fails less often (Metastability, Windows beside the kit flop's).
       ``window-compare-1`` to ``window-compare-3`` in
       ``tests/test_window.tcl`` check that crossing against a hand
       calculation within 1 ps, and with the two flops swapped. The MTBF
       report's tests are not built yet, and the report stands in
       ``unbuilt:report:mtbf``.
   * - U2
     - Regenerating every characterised figure in CI projects to 216
       core-minutes for the twelve cells, about 110 minutes on two cores.
     - The characteriser is made cheaper, with every figure within 1 % of
       the one it replaces.
     - Not met. ``.ci/run`` prints its core-minutes beside the projection for
       the twelve cells (Characterisation, Cost), and the gap stands in
       ``unbuilt:budget:ci``.
   * - V1
     - A delay counted from the CLK pin or from an internal clock node moves
       a window ratio against the kit flop by up to e^3.
     - No cross-cell ratio is judged. The MTBF report counts each stage's
       time from its window's delay to where the next stage balances.
     - The retired rows as for U1. The MTBF report's tests stand in
       ``unbuilt:report:mtbf``.
   * - V2
     - Stamps checked at the CI corners only let a change that raises tau at
       ss -40 C leave the committed ss -40 C figures in force.
     - The files of the three other corners carry stamps over their inputs,
       which CI checks on every run.
     - Not built yet. The stamps and their tests (a stale, a missing and a
       garbled stamp, each failing) come with the cheaper characteriser
       that ``unbuilt:budget:ci`` holds open.
   * - V3
     - A sample compared equal as printed fails on another host, and a
       search started from its neighbour depends on the worker partition.
     - Every figure stays within 1 % of the one it replaces, and every
       search starts from a fixed bracket.
     - signoff's ``rebuilt`` check compares the Liberty that each run builds
       with the committed one. The fixed brackets and the run with two
       workers against eight come with the cheaper characteriser
       (``unbuilt:budget:ci``).
   * - V4
     - The two sides of an edge refer to different delays, so Liberty could
       keep the wrong edge, optimistically.
     - Every side is referred to the largest of the four sides' normal
       delays before summing, and Liberty carries that delay as
       ``metastability_window_delay``.
     - ``make lib`` writes ``metastability_window_delay`` for both
       synchronisers at both CI corners (Metastability, Liberty), and
       signoff's ``rebuilt`` check compares it on every run.
       ``test_sides_referred_to_one_delay`` and
       ``test_delay_is_the_largest_of_four`` in ``tests/test_fit_tau.py``
       give sides 40 ps apart at a tau of 36.5 ps in both orders the same
       window, delay and edge, and ``make window-check`` refers the sides
       again in Tcl and fails where Liberty's window or delay differs.
   * - V5
     - A CI that stopped building ``build/lib`` would break signoff's
       ``rebuilt`` check and drop the specification's CI characterisation.
     - CI keeps regenerating both CI corners.
     - ``make test`` runs ``make liberty`` at both CI corners before
       signoff, whose ``rebuilt`` check compares ``build/lib`` with ``lib``
       on every run.

Findings on the built library
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 36 30 30

   * - Failing case
     - Fix
     - Covered by
   * - The clear arc was measured with CLK low only. With CLK high its tt
       transition at 1 ns and 0.5 fF was 5.8 % slower than the table.
     - Each clear figure is the slower CLK state's.
     - Rows ``clear_delay_sync2r`` and ``clear_transition_sync2r``.
   * - The corner table's fitted first-master taus at both ff corners read
       low against the growth near balance, which is up to a third higher,
       making an MTBF optimistic.
     - An MTBF there takes the growth figures.
     - The growth lines of ``make corners`` (Metastability, Other corners).
