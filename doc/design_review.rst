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
     - Not built yet. The metastability bench brings a test that runs both
       sides on one cell and gets a finite window on each
       (``sitesync:spec:tau_ratio_sync2r``).
   * - 2
     - ``loop_min_width`` cannot fail the 0.80 times dfrtp_1 row, since a
       minimum loop raises tau only 1.3 to 1.7 times.
     - blocks a named proof
     - A stated maximum tau per corner, about 15 % above the nominal design,
       is a second row, and the fault targets it.
     - Not built yet. The ``loop_min_width`` fault entry comes with the
       metastability bench (``unbuilt:fault:loop_min_width``,
       ``unbuilt:spec:tau_max``).
   * - 3
     - A 30 ns window at ss -40 C cannot hold the kit flop, and an output
       guard reads an unresolved run as a capture.
     - blocks the ss -40 C figures
     - Outcome read from the master pair, window from a first tau estimate,
       bisection to 1e-16 s.
     - Not built yet. The ``make corners`` run of the kit flop at ss -40 C and
       a bench test with an unresolved run (``unbuilt:corner:ss_n40C_1v60``).
   * - 4
     - The equal time-point rule fails healthy sweeps, because the D ramp's
       breakpoints move with the offset.
     - blocks every corner
     - A bound on the fit's worst residual, 3 % of tau.
     - Not built yet. A fit test just past that bound comes with the
       metastability bench.
   * - 5
     - An MTBF report that credits every stage with the first stage's tau
       overstates SI_SYNC3R_X1 by more than 1e5 at ss -40 C.
     - wrong figure
     - Each stage's tau and Tw are measured and summed in the exponent.
     - Not built yet. An MTBF test against a hand calculation for two stages
       of unequal tau, in both orders (``unbuilt:report:mtbf``).
   * - 6
     - The 0.80 times limit alone allows an MTBF of about one second for the
       block's crossing at ss -40 C.
     - robustness not shown
     - The datasheet states the stages needed per corner for 1e9 years, and
       the block's crossings get an MTBF row.
     - Not built yet. The MTBF report over five corners
       (``unbuilt:spec:mtbf``, ``unbuilt:view:datasheet``).
   * - 7
     - Synchroniser constraints cannot come from Q, and signoff does not
       simulate constraints of a cell described by ``vectors``.
     - wrong, unchecked figures
     - Constraints from the push-out of ``q1``, each kind checked at one point
       by a second simulation judged at Q.
     - Not built yet. The second-simulation test comes with the
       characteriser (``unbuilt:bench:sync_constraints``).
   * - 8
     - OpenSTA does not know ``set_max_delay -datapath_only``.
     - blocks the block
     - ``set_max_delay -ignore_clock_latency`` with ``set_false_path -hold``
       on the same paths.
     - Not built yet. The first routed block's run
       (``unbuilt:block:first_cells``).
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
     - ``.ci/run`` prints every stage's wall, user and system time. The bench
       itself is not built yet.
   * - 11
     - A two-point check from the same runs as the fit moves with it, and
       10 % on Tw is too tight.
     - wrong figure or false failure
     - tau checked against the master pair's growth rate, Tw against a second
       deck within a factor of 1.5.
     - Not built yet. Those two tests and the offset round-trip test come with
       the metastability bench.
   * - 12
     - Offsets passed through ngspice variables keep about 7 digits, and the
       sweep goes flat below 5e-15 s.
     - wrong figure
     - Offsets are written by Tcl with 17 digits.
     - Not built yet. The offset round-trip test comes with the metastability
       bench.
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
     - Not built yet. A leakage test on one flop state against the supply
       current (``unbuilt:bench:leakage``).
   * - 15
     - An lvtn island kept from the side edges only can sit 0 to 0.38 um
       from its mirror across a shared rail.
     - DRC failure at abutment
     - Islands stay 0.19 um from the top and bottom edges too.
     - The rule table holds the island margins, and every layout script
       checks them when it loads the table. The tests ``island-margins-table``
       to ``hvtp-overhang-short`` in ``tests/test_layout.tcl`` take each
       margin 5 nm short. signoff's abutment check judges the island in every
       flip once SI_SYNC2R_X1 is drawn (``unbuilt:cell:SI_SYNC2R_X1``).
   * - 16
     - Inner nets not labelled in the top cell are renamed by a layout fault,
       and the bench loses its probe.
     - fault not caught
     - Labels ``m1``, ``m1b``, ``q1``, ``m2``, ``m2b`` in every synchroniser.
     - Not built yet. The ``loop_min_width`` and ``sync2r_reset_cut`` runs
       (``unbuilt:fault:sync2r_reset_cut``).
   * - 17
     - One priming edge leaves later stages at their DC state, and internal
       power written as charge needs multiplying by VDD.
     - wrong figure
     - Prime with as many edges as stages, or a reset pulse. Energy is charge
       times VDD.
     - Not built yet. The characterisation tests (``unbuilt:view:liberty``).

The review also noted three lesser doubts. The master-loop reset NAND adds a
parallel pFET to the storage node, which the first stage's tau estimate will
include. SI_DFFHR_X1's first-stage output is Q itself. signoff's ``rebuilt``
check allows 1 % on Liberty figures, and Tw amplifies drift in tau about
fourfold.

Second review of the plan
-------------------------

A second reading of the plan and the specification gave five more cases.
Nothing was simulated for them yet, because each concerns a part that is not
built. Each rule below is written into the part's row of ``signoff/pending``
so that it is taken up when the part is built.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - Case
     - Failing case
     - Rule for the part
     - Status
   * - 1
     - The MTBF formula credits a stage's whole period to the master's tau,
       but the master regenerates only while CLK is high. At ss -40 C and
       200 MHz the low phase earns about 2.5 nepers with default devices in
       the slave, not 20.8.
     - Each stage's high phase is divided by the master's tau and its low
       phase by the slave's. Each slave tau is measured by dropping CLK while
       the master is balanced.
     - Not built yet (``unbuilt:report:mtbf``).
   * - 2
     - With default devices in the slaves and later stages, the ss -40 C
       exponent of a two-stage synchroniser is about 28, and of a three-stage
       one about 33, against 36 needed for 1e9 years at 200 MHz.
     - The slave latches and later stages use the loop devices, and the
       exponent at ss -40 C is checked from schematic taus before
       SI_SYNC2R_X1 is drawn.
     - Not built yet (``unbuilt:cell:SI_SYNC2R_X1``,
       ``unbuilt:cell:SI_SYNC2_X1``, ``unbuilt:cell:SI_SYNC3R_X1``).
   * - 3
     - The last stage is credited with a full period of resolution, which
       logic after Q with zero setup slack consumes.
     - The last stage is credited only with the routed setup slack from Q.
       The datasheet credits it with none, or with a stated slack that the
       user must reserve.
     - Not built yet (``unbuilt:report:mtbf``, ``unbuilt:view:datasheet``).
   * - 4
     - EN falling at the clock gate's setup limit can leave a runt of nearly
       VDD/2 on GCLK that neither the push-out definition nor the glitch
       bench sees.
     - Setup of a falling EN and hold of a rising EN are defined by GCLK
       staying below 10 % of VDD. The glitch bench adds EN edges in both
       directions at the Liberty setup limit.
     - Not built yet (``unbuilt:cell:SI_ICG_X1``,
       ``sitesync:spec:icg_glitches``).
   * - 5
     - SI_SYNC2R_X1's constraint searches alone, at about 320 transients per
       corner, take about 29 core-minutes at the two CI corners, against 25
       for the whole library.
     - Synchroniser constraints are measured once on the shared first stage
       with later stages replaced by their input load, and the budget is
       recomputed from transient counts for the full cell list.
     - Not built yet (``sitesync:liberty``).
