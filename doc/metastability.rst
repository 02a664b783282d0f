Metastability
=============

The metastability bench measures the time constant tau and the window Tw of
every latch of a synchroniser that the MTBF counts, on the netlist that
``signoff extract`` writes. ``make metastability`` runs it at both CI
corners for the Liberty files, ``signoff run`` runs its specification form
at each CI corner, and ``make corners`` runs it at the three other corners.
The kit flop sky130_fd_sc_hd__dfrtp_1 is measured the same way on its own
extracted netlist, and its first master's tau is the reference of the
specification's ratio.

Bench
-----

``char/meta.tcl`` holds the bench. Its jobs run in the characteriser's
workers (Characterisation, Driver), one ngspice session each, on a deck of
the cell with D and CLK as PWL sources that each run rewrites with
``alter``, RN held high and 2.5 fF on Q. D and CLK are ramps of 50 ps from
20 to 80 %.

A run gives one priming edge 0.1 ns after the start, lets CLK fall one
high phase later, and gives the measured edge one low phase after that, or
later where the offset needs it. Each sweep run checks that the output
starts at its primed rail. The offset is the time by which D's 50 %
point leads CLK's on the measured edge. Each side of a data edge is primed
to the opposite of the value it captures. On the early side D holds the
old level through the priming edge and moves to the new one at the
offset. On the late side D holds the new level through the priming edge,
returns to the old one as CLK falls, and moves to the new one at the
offset. A run fails where D's ramp would end after the run stops.

.. list-table:: Settings per corner
   :header-rows: 1

   * - Corner
     - High phase (ns)
     - Low phase (ns)
     - Maximum step (ps)
     - First window (ns)
   * - tt_025C_1v80
     - 0.6
     - 1.0
     - 1
     - 2
   * - ss_125C_1v60
     - 0.9
     - 1.5
     - 1
     - 3
   * - ss_n40C_1v60
     - 3.0
     - 5.0
     - 2
     - 20
   * - ff_n40C_1v95 and ff_125C_1v95
     - 0.5
     - 0.8
     - 1
     - 1.5

Runs use trapezoidal integration with reltol 1e-4 and the fixed maximum
step above, twice that for the held latches below, which start from a
clean operating point and resolve over tens of their tau. Every time in a PWL source is written by Tcl with 17
significant digits, since an ngspice variable keeps about seven.

Outcome
~~~~~~~

The outcome of a run is read from the master pair at the end of its
window: resolved to 1 where the pair's difference is at least VDD/2,
resolved to 0 where it is at most -VDD/2, and unresolved otherwise. The
pair is ``m1`` and ``m1b`` in a synchroniser and the nets ``a_761_289`` and
``a_543_47`` in the kit flop, whose first net follows D. An output is
never read for the outcome.

Balance
~~~~~~~

Each side has its own balance offset, because the priming sets the slave
that the master meets at the clock edge. The offset is bisected from a
bracket of 100 ps, centred at 150 ps for SI_SYNC2R_X1 and at 50 ps for the
kit flop, near where each balances at the CI corners. The bracket moves by
its width while both its ends resolve alike, and the bisection goes on
until the bracket is narrower than 1e-17 s. Below
1e-16 s the balance's error still bends the sweep's shortest offsets
enough to fail the residual limit below at ss 125 C. An unresolved run
ends the bisection at its own offset, which is then the balance, and is
never taken for a capture. Until some run shows a growth to read, an
unresolved run doubles the window instead, up to six times. ngspice's time
step can collapse at one exact offset and not at its neighbours, as it did
at ss -40 C for a D ramp starting 325 ps before the clock edge. A
bisection may take any point inside its bracket, so such a run is taken
once more a thousandth of the bracket further inside, and a second
collapse fails.

The window starts at the corner's first window and is widened from the
growth of each resolved run: to the run's resolution time plus the rough
tau times ln 2 for each step still to come and eight more. A growth is
rough when the pair rests on its plateau for at least one tau and its two
halves grow at rates within 50 %.

Sweep and fit
~~~~~~~~~~~~~

Clock-to-output is measured at the balance plus the offset delta on the
early side and minus delta on the late side, for delta from 1e-15 to
1e-13 s at three points a decade, and once at delta = 1 ns for the normal
delay. It runs from CLK's 50 % point to the last 50 % crossing of ``q1``
(Q for the kit flop). Each sweep run must resolve to the side's value, and
its output must start within 10 % of VDD of the primed rail and end within
10 % of the captured one.

``char/fit_tau.py`` fits each side's seven points with numpy: the slope of
the delay against -ln(delta) is that side's tau, the fit's worst residual
must be below 3 % of it, and the two sides' slopes must lie within 10 % of
the smaller. The edge's tau is their mean. Each side's line gives
Tw_side = exp((a - tCQnormal) / tau_side), with a its intercept, which is
the offset at which that side's output crosses at its own normal delay
tCQnormal.

On each data edge ``q1`` rises on one side and falls on the other, so the
two sides' normal delays differ, by 44 ps in the kit flop at tt (Kit
flop's figures). A window means something only with the delay it is
referred to, so before the sides are summed every side is referred to one
delay d, the largest normal delay of the four sides:
Tw_side(d) = Tw_side exp(-(d - tCQnormal) / tau_side). The edge's Tw is
the sum of its two sides so referred. Liberty carries the larger tau and
the larger Tw of the two data edges, and d beside that Tw. A tie goes to
the rising edge.

Cross-checks
~~~~~~~~~~~~

Each side's tau is checked against the growth of the master pair's
difference in one run near balance, read from the pair's plateau at
departures of 10 and 100 mV. The run is the one nearest the balance, of
the last eight of the bisection and within 1e-13 s of the balance, whose
departure is exponential: it rests on its plateau for at least one tau and
its two halves grow within 15 % of each other. The run nearest the balance
lingers longest while the clock edge's disturbance settles, and may show
that instead. The growth must lie within 15 % of the fitted tau.

At tt_025C_1v80 the data edge that sets the Liberty window, the one whose
fitted Tw is the larger, is run a second time on a deck in which the clock
edge moves and D stays, with its own bisection. A tie goes to the rising
edge, as in the fit. On that deck D's ramp starts at the same time for
every offset, 1.5 ns after the earliest start of the measured clock edge,
and the clock edge stands the offset after it. The clock edge thus stays at
least one low phase after CLK falls for every offset above -1.5 ns, which
takes in the late side's normal offset, and a run at a lower offset fails.
Each side's window is taken from two offsets, 1e-14 and 1e-13 s: tau from
the two, and the window at the fit's delay d as delta exp((tCQ - d) /
tau). The fitted Tw of that edge must lie within a factor of 1.5 of their
sum, which catches a factor of 2 in either.

Only the fit can name that edge, so the second deck's two jobs run in the
same workers as a second round, once the first round's fits are done.
Waiting for the fit adds no transient and lengthens the stage's wall time
by about the run time of one of those jobs.

Other latches
~~~~~~~~~~~~~

Every other latch that the MTBF counts, the first stage's slave and both
latches of the second stage, is measured in its holding phase, since a
pulse of CLK short enough to leave the master balanced does not reach the
internal clock through the cell's buffer. A holding deck sets CLK to the
latch's holding level, starts its pair at VDD/2 plus and minus half a split
with ``.ic``, and starts every other latch that holds in that phase at a
rail. The split is bisected from -VDD/2 to 0.4 VDD, a bracket whose
midpoints stay clear of equal voltages, down to 1e-7 V. The bisection needs
the balance to that resolution, so an unresolved run doubles the window
and is run again, up to six times, where an edge's bisection would stop
there. A loop with a reset
NAND balances tens of millivolts from equal voltages, so a start around
equal voltages would resolve the same way from both signs.

The latch is then started 1e-5, 1e-4 and 1e-3 V from its balance on each
side. The delay of the pair to VDD/2, against -ln of the distance, gives
tau from the outer two starts, and the inner two must agree within 15 %.
Slow modes that a held latch still settles in shift each start alike and
drop out, where a reading at two levels of one run takes them in. The loop
pulls up and down unequally, so the two directions may differ. They must
agree within 25 %, and the latch is given the slower.

The second stage's master is also cross-checked by its output. Q rests on
one rail while that latch is balanced, so the starts on the side that
takes Q to the other rail give Q's delay to VDD/2, whose slope against -ln
of the distance must lie within 15 % of the pair's tau on the same side.
The plan sets the latch near balance before a normal clock edge, but a
master follows its input until that edge and would lose an ``.ic`` start,
so the check starts it with CLK already high, as just after the edge.

Shared first stage
~~~~~~~~~~~~~~~~~~

Every synchroniser's first master belongs to one of two first-stage
variants, SI_STAGE_R with the reset gates and SI_STAGE without
(Characterisation, First-stage variants). ``make metastability`` fits both
data edges of each variant once per corner, on the whole netlist of the
cell the variant is cut from, SI_SYNC2R_X1 and SI_SYNC2_X1, and runs the
window's second deck once per variant. Every cell of a variant carries that
fit's ``metastability_tau`` and ``metastability_window``. Each cell's other
latches are measured on the cell itself.

The fit was first run on the cut netlist of the stage alone, on which the
constraints are measured. At ss_125C_1v60 the rising edge's early side of
SI_STAGE_R bends there between offsets of 5e-16 and 2e-15 s. The local
slope of clock-to-q1 against -ln of the offset runs from 62 to 80 ps, where
it is 69 ps on either side, and the fit's worst residual came to 4.5 % of
tau against the limit of 3 %. The whole cell shows no such bend, with a
worst residual of 0.8 % at that corner, so the fit is made on it. The cut
would have saved about a fifth of each transient, and the fit runs once per
variant either way.

The specification bench's whole-cell run checks that the shared figure
holds for each cell. Its tau and window on the capturing side of the
rising data edge must lie within 5 % and a factor of 1.5 of the shared
figures of the same edge and side, which the rows ``shared_tau_*`` and
``shared_window_*`` of ``signoff/sitesync.toml`` hold.

Liberty
-------

Each synchroniser carries these attributes in ns, declared by ``define``
in the library header.

.. list-table::
   :header-rows: 1

   * - Attribute
     - Latch
   * - ``metastability_tau``
     - first stage, master, larger of the two data edges
   * - ``metastability_window``
     - first stage, master, larger of the two data edges, referred to
       ``metastability_window_delay``
   * - ``metastability_window_delay``
     - first stage, master, the largest normal delay of the four sides from
       CLK's 50 % point to ``q1``'s
   * - ``metastability_tau_slave``
     - first stage, slave
   * - ``metastability_tau_stage2``
     - second stage, master
   * - ``metastability_tau_stage2_slave``
     - second stage, slave

OpenSTA reads these attributes without a warning and does not use them.
A data edge at a random offset from a clock of frequency fc leaves ``q1``
uncrossed at d plus t with the probability fc Tw exp(-t / tau), while the
first master regenerates, so the window is of use only with its delay
(MTBF from the Liberty attributes). The delay is measured
on the cell whose first stage the variant is cut from, and a cell of the
same variant with another clock insertion stops the run until its delay
is moved by that insertion.

Specification bench
-------------------

``char/meta_bench.tcl`` is the bench ``meta_sync2r`` of
``signoff/sitesync.toml`` for SI_SYNC2R_X1 and ``meta_sync2`` for
SI_SYNC2_X1. signoff runs each once at each CI corner on the cell's
netlist and model header. The bench extracts the kit flop with ``signoff
extract`` in its own run folder, measures the early side of the rising
data edge of the cell and of the kit flop, and prints these figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``tau``
     - the cell's first-stage tau on that side (ps)
   * - ``tau_kit``
     - the same for sky130_fd_sc_hd__dfrtp_1 (ps)
   * - ``tau_ratio``
     - ``tau`` over ``tau_kit``
   * - ``tau_shared``
     - ``tau`` over the same side's tau of the cell's first-stage variant
       from ``make metastability``
   * - ``window``
     - the cell's window on that side (ps)
   * - ``window_kit``
     - the same for sky130_fd_sc_hd__dfrtp_1 (ps)
   * - ``window_shared``
     - ``window`` over the same side's window of the variant
   * - ``delay``
     - the cell's normal delay on that side, from CLK's 50 % point to
       ``q1``'s (ps), to which ``window`` is referred
   * - ``delay_kit``
     - the same for sky130_fd_sc_hd__dfrtp_1, to Q (ps)
   * - ``lead``
     - the time by which D's 50 % point leads CLK's at the cell's balance
       on that side (ps)
   * - ``lead_kit``
     - the same for sky130_fd_sc_hd__dfrtp_1 (ps)

The kit flop is measured once per corner for both benches. The first bench
to reach a corner takes a lock in ``build/meta_kit``, measures the kit flop
and stores its figures there with what they depend on, the corner's model
header, the kit flop's netlist and the text of the bench's code. The other
bench waits for the lock, polling once a second up to 900 times, and takes
the stored figures only while all of these are unchanged. A bench that fails
frees the lock and stores nothing.

The locked rows ``tau_ratio_sync2r`` and ``tau_ratio_sync2`` hold
``tau_ratio`` to at most 0.80. The locked rows ``tau_max_sync2r_tt`` and
``tau_max_sync2r_ss``, and the project's ``tau_max_sync2_tt`` and
``tau_max_sync2_ss``, hold ``tau`` to the stated maximum of each corner,
about 15 % above the nominal design. ``delay``, ``lead``, ``delay_kit``
and ``lead_kit`` are reported and not judged. No row judges a window
against the kit flop's. Each side's window is referred to that side's own
normal delay, so two cells' windows compare only at one time after one
instant, and the verdict turns on the instant chosen. The rows
``window_ratio_sync2r`` and ``window_ratio_sync2``, which held the ratio of
the two windows, were therefore retired from the locked limits, and the
bench no longer prints that ratio. MTBF is to be judged in the MTBF report,
where each window enters with its delay, and the windows stand beside the
kit flop's at one time in Windows beside the kit flop's.

The fault ``loop_min_width`` (``tests/faults/loop_min_width.patch``)
draws every device of the first stage's storage loops at the minimum
width of 0.42 um, in the shared stage procedure and in both loop-stage
subcircuits, so that both synchronisers stay clean in DRC and LVS. One
fault entry for each of the four tau_max rows must be caught.

A signoff run of this change printed these figures in its spec check and
its fault runs. ``tau_shared`` and ``window_shared`` are 1 in the plain
runs, since the shared fit of each variant is made on the same whole cell.
The fault runs read the kit flop's figures that the plain runs stored, so
theirs are the same.

.. list-table:: Specification bench (ps, ratio)
   :header-rows: 1

   * - Run
     - ``tau``
     - ``tau_kit``
     - ``tau_ratio``
     - ``window``
     - ``window_kit``
     - ``delay``
     - ``delay_kit``
     - ``lead``
     - ``lead_kit``
     - Limit of ``tau``
   * - SI_SYNC2R_X1, tt_025C_1v80
     - 33.11
     - 75.68
     - 0.437
     - 32.32
     - 6.31
     - 268.9
     - 335.6
     - 149.2
     - 48.4
     - 40
   * - SI_SYNC2R_X1, ss_125C_1v60
     - 69.82
     - 149.24
     - 0.468
     - 41.65
     - 12.61
     - 395.4
     - 565.8
     - 230.4
     - 101.1
     - 82
   * - SI_SYNC2_X1, tt_025C_1v80
     - 29.80
     - 75.68
     - 0.394
     - 31.72
     - 6.31
     - 255.0
     - 335.6
     - 138.3
     - 48.4
     - 34
   * - SI_SYNC2_X1, ss_125C_1v60
     - 64.19
     - 149.24
     - 0.430
     - 36.58
     - 12.61
     - 379.9
     - 565.8
     - 213.2
     - 101.1
     - 74
   * - ``loop_min_width``, SI_SYNC2R_X1, tt_025C_1v80
     - 48.81
     - 75.68
     - 0.645
     - 29.51
     - 6.31
     - 238.2
     - 335.6
     - 139.4
     - 48.4
     - 40
   * - ``loop_min_width_ss``, SI_SYNC2R_X1, ss_125C_1v60
     - 113.92
     - 149.24
     - 0.763
     - 37.87
     - 12.61
     - 359.2
     - 565.8
     - 220.0
     - 101.1
     - 82
   * - ``loop_min_width_sync2``, SI_SYNC2_X1, tt_025C_1v80
     - 44.96
     - 75.68
     - 0.594
     - 27.43
     - 6.31
     - 224.4
     - 335.6
     - 128.0
     - 48.4
     - 34
   * - ``loop_min_width_sync2_ss``, SI_SYNC2_X1, ss_125C_1v60
     - 105.92
     - 149.24
     - 0.710
     - 33.02
     - 12.61
     - 338.3
     - 565.8
     - 199.0
     - 101.1
     - 74

All four fault entries are caught by their tau_max row. With the loop at
its minimum width the ratio at ss 125 C is 0.763 and 0.710, still within
the 0.80 of ``tau_ratio_sync2r`` and ``tau_ratio_sync2``, which is why the
stated maximum is the row that the fault must break. In the fault runs the
whole cell's tau is 1.47 to 1.65 times the shared figure, so the rows
``shared_tau_*`` fail there too. The first bench at each corner took 68
or 72 transients and the second 34 or 36, since it read the kit flop's
figures. ``delay`` and ``delay_kit`` are the normal delays of the
capturing side of the rising edge, to which ``window`` and ``window_kit``
refer, so the two windows are not compared here (Windows beside the kit
flop's).

Windows beside the kit flop's
-----------------------------

No row judges a window against the kit flop's, but a designer choosing
between a sitesync synchroniser and a chain of kit flops needs the two side
by side. Each window refers to its own delay, so the two are set beside
each other at one common time, the kit flop's normal delay on the same data
edge and side, and from there the resolution time runs on for both.

Kit flop's figures
~~~~~~~~~~~~~~~~~~

``make kit-window`` extracts the kit flop with ``signoff extract`` into
``build/kit_window/extracted`` and runs ``char/kit_window.tcl`` on that
netlist. Its jobs are the bench's jobs for both sides of both data edges at
each CI corner, in four workers, and their sweeps are fitted as for Liberty
(Sweep and fit), with the growth check of every side. At tt_025C_1v80 the
second deck then runs on the edge whose window is the larger (Cross-checks).
The table gives each side's tau, its window referred to its own normal
delay, that delay from CLK's 50 % point to Q's, and the balance lead of D.

Every fit or growth limit that a side misses is listed below the table,
since the side-by-side table reads all four sides. A sweep that lacks a
point, a line that cannot be read, a miss that names no corner and edge, or
a second deck beyond its factor stops the run, and no table is written. The
table is copied to ``doc/kit_window_table.rst`` and committed, since the
kit does not change, and ``make test`` does not run the target.

The run that wrote the table took 336 transients, 12.1 core-minutes of
worker time and 224 s of wall time on four cores, of which the second deck
took 58 transients. It shared the host with a ``make lib`` run, which
stretched both times.

.. include:: kit_window_table.rst

The miss at tt_025C_1v80 is a real bend of the kit flop's curve: the slope
of the rising edge's late side against -ln delta falls from 74.7 ps between
the two shortest offsets to 69.0 ps between the two longest. Referred to
its largest normal delay, the kit flop's falling edge sets its window, at
24.20 ps and 379.5 ps at tt and 60.75 ps and 635.8 ps at ss 125 C. The
second deck gives 25.37 ps for the falling edge at tt, and the fitted
window is 0.954 times that.

Side by side
~~~~~~~~~~~~

Each side of the cell, with tau_c, Tw_c, normal delay d_c and lead l_c, is
set beside the same side of the kit flop, with tau_k, Tw_k, d_k and l_k, in
two counts.

.. list-table::
   :header-rows: 1

   * - Count
     - Common time
     - Cell's window there
   * - from the CLK pin
     - d_k after CLK's 50 % point
     - Tw_c exp(-(d_k - d_c) / tau_c)
   * - from each balance instant
     - d_k + l_k after the instant at which D balances each flop
     - Tw_c exp(-(d_k + l_k - d_c - l_c) / tau_c)

The kit flop's window at the common time is its own Tw_k in both counts.
A resolution time r past the common time shrinks the cell's window by
exp(-r / tau_c) and the kit flop's by exp(-r / tau_k), so the two fail
equally often at r = ln(W_c / Tw_k) / (1 / tau_c - 1 / tau_k), where W_c
is the cell's window at the common time. Where the cell's tau is the
shorter, the cell fails less often from that r on, which the table writes
as "from r". Where it is the longer, the cell fails less often only until
r ("until r"), and equal taus give "always" or "never". A negative r means
that the lines cross before the common time, which lies outside the range
where the lines hold, and that the cell's window is the smaller at every
time from the common time on.

The count from the balance instant matters in a chain, where the first
stage's resolution time ends where the next stage balances, its lead
before the next clock edge. A cell whose D path is longer must see D
earlier to balance, and that count adds its lead to its delay.

``make window-table`` writes the table below with ``char/window_check.tcl``
from the first-stage figures of ``make metastability`` and the committed
kit table, and copies it to ``doc/window_table.rst``. The first table gives
each side's figures as the fit gives them, each cell with those of its
first-stage variant. ``make window-check``, part of ``make test``, makes
the table again from the same run's ``make metastability`` figures and
fails on any difference from the committed one. It also reads
``metastability_window`` and ``metastability_window_delay`` of each
synchroniser from the committed Liberty file of each CI corner, refers the
four sides again in Tcl, and fails where either attribute differs from
that by more than 1e-5 of its value, the rounding of Liberty's six digits.

The check fails too where the figures file, a variant, a corner or one of
a side's four figures is missing or not a number, where tau, a window or a
delay is not positive, where the kit table is missing, lacks a side of a
corner, repeats one, holds a line that is not part of it, or neither lists
the limits missed nor says that none was, and where a Liberty file, its
cell or an attribute is missing, garbled or in a time unit other than
1 ns. ``tests/test_window.tcl`` holds cases of each, a crossing checked
against a hand calculation within 1 ps, the same crossing with the two
flops swapped, and sides 40 ps apart at a tau of 36.5 ps in both orders.

.. include:: window_table.rst

These tables come from the ``make lib`` run that wrote the committed
Liberty files, and every CI run regenerates them. Counted from the CLK pin,
each synchroniser's window at the kit flop's delay is the smaller on every
side at both corners. Counted from each balance instant, the larger
window at the common time is found only on the rising edge's early side,
at tt in both cells and at ss 125 C in SI_SYNC2R_X1. There SI_SYNC2R_X1
fails less often from 156.6 ps of resolution time on at tt and from
79.6 ps at ss 125 C, and SI_SYNC2_X1 from 94.7 ps at tt. At
200 MHz SI_SYNC2R_X1's first stage has about 4.6 ns to resolve at tt
before the next stage balances, far past these crossings, and its tau,
under half the kit flop's, decides.

MTBF from the Liberty attributes
--------------------------------

The MTBF of a crossing is exp(S) / (Tw fc fd), with fc the capturing clock,
fd the toggle rate of the crossing bit and S the sum, over the latches that
regenerate, of each latch's time divided by its own tau. Tw enters with its
delay. The first master regenerates from ``metastability_window_delay``
after the clock edge until CLK falls, and the first slave from CLK's fall
until the next stage balances, at that stage's lead before the next clock
edge. The last stage drives user logic through its open slave and is
credited only with the setup slack that the user reserves at Q.

As an example, take SI_SYNC2R_X1 at ss_125C_1v60 with a 200 MHz clock of
equal phases and a bit that toggles at 16.384 kHz, the busiest bit of a
32.768 kHz Gray counter, with no slack reserved. The second stage's own
lead is not measured yet, so the example takes the first stage's largest
lead at that corner from the side-by-side figures, 230.4 ps on the rising
edge's early side.

.. list-table::
   :header-rows: 1

   * - Step
     - Source
     - Value
   * - ``metastability_tau``
     - Liberty, ss_125C_1v60
     - 71.01 ps
   * - ``metastability_tau_slave``
     - Liberty, ss_125C_1v60
     - 63.29 ps
   * - ``metastability_window``
     - Liberty, ss_125C_1v60
     - 44.02 ps
   * - ``metastability_window_delay``
     - Liberty, ss_125C_1v60
     - 395.4 ps
   * - master's time
     - 2500 - 395.4 ps
     - 2104.6 ps, 29.64 tau
   * - slave's time
     - 2500 - 230.4 ps
     - 2269.6 ps, 35.86 tau
   * - S
     - sum
     - 65.50
   * - Tw fc fd
     - 44.02 ps x 200 MHz x 16.384 kHz
     - 144.2 per s
   * - MTBF
     - exp(65.50) / 144.2 per s
     - 1.9e26 s, 6.1e18 years

1e9 years needs an S of 42.96 here, so the first stage alone clears it at
this corner with 22.5 nepers to spare.

Results
-------

These are the figures of the ``make lib`` run that wrote the committed
Liberty files, whose sides are in Side by side. The run fitted every side
with a worst residual below 0.9 % of its tau, and the two sides of each
edge lie 0.1 to 9.3 % apart.

.. list-table:: Liberty attributes (ps)
   :header-rows: 1

   * - Attribute
     - SI_SYNC2_X1, tt_025C_1v80
     - SI_SYNC2_X1, ss_125C_1v60
     - SI_SYNC2R_X1, tt_025C_1v80
     - SI_SYNC2R_X1, ss_125C_1v60
   * - ``metastability_tau``
     - 31.28
     - 65.04
     - 34.87
     - 71.01
   * - ``metastability_window``
     - 32.73
     - 38.81
     - 33.36
     - 44.02
   * - ``metastability_window_delay``
     - 255.1
     - 379.9
     - 268.9
     - 395.4
   * - ``metastability_tau_slave``
     - 28.51
     - 57.66
     - 32.05
     - 63.29
   * - ``metastability_tau_stage2``
     - 67.12
     - 153.4
     - 74.64
     - 166.9
   * - ``metastability_tau_stage2_slave``
     - 65.36
     - 149.5
     - 72.29
     - 162.3

In both synchronisers the rising edge sets the window at both corners. For
SI_SYNC2R_X1 it is 33.36 ps against the falling edge's 14.92 ps at tt and
44.02 against 24.46 ps at ss 125 C, each referred to the delay in the
table, and the second deck gave 34.20 ps for the rising edge at tt. For
SI_SYNC2_X1 it is 32.73 against 11.63 ps at tt and 38.81 against 17.79 ps
at ss 125 C, with 33.27 ps from the second deck. Without the reset gates
each storage node loses the parallel reset pFET and the drain of the
series reset nFET, and SI_STAGE's first master resolves 10 % faster than
SI_STAGE_R's at tt and 8 % faster at ss 125 C.

``q1`` falls about 114 ps sooner than it rises at tt, so the sides on which
it falls count little once referred to the later delay. Before the sides
were referred to one delay, the Liberty window of SI_SYNC2R_X1 was their
plain sum, 56.28 ps at tt. The rising edge's late side then counted
23.95 ps at its own delay of 155.4 ps, and it counts 1.04 ps at 268.9 ps.

The ``make lib`` run of the first drawing gave the rising edge's early
side a window of 87.44 ps at tt, against 8.11 to 14.88 ps on the other
three sides, and a Liberty window of 102.3 ps. The cause lay in the clock phases. clkp was
driven from clkn and rose about 80 ps after clkn fell. Between the two
edges only the pFETs of the writing and holding gates conducted, so the
master went on taking a rising D while its loop was already closing, and
only on that edge. With each phase driven from CLK on its own path, clkp
now crosses 16.6 ps after clkn at tt (Cells, SI_SYNC2R_X1), the early
side's window is 32.32 ps and the two edges' windows lie within 12 % of
each other. The falling edge's windows grew from 8.11 and 12.85 ps. In the
first drawing clkn cut that edge's writing nFET sharply, and the late clkp
held back the normal falling output, which now comes 54 ps sooner on the
early side.

The kit flop's windows are lopsided the other way: its written node falls
on a rising D, and referred to its largest normal delay its rising edge's
windows sum to 6.13 ps against 24.20 ps for its falling edge at tt.

The second stage resolves about 2.1 times more slowly than the first at tt
and 2.35 times at ss 125 C, as its loops use the default pair.

Other corners
-------------

``make corners`` runs the bench on each synchroniser and the kit flop at
ss_n40C_1v60, ff_n40C_1v95 and ff_125C_1v95, with the fit, the growth
checks and the held latches as at the CI corners, and writes the table
below. The ratio of each latch is its tau over the kit flop's first master
at the same corner. The MTBF exponent follows the plan's formula with no
reserved slack: each phase of a 200 MHz clock, less an allowance, is
divided by the tau of the first-stage latch that regenerates in it, and
the last stage earns nothing. The allowance stands in for the setup of the
latch that takes the resolved value and is the longest normal delay of the
cell's first stage at that corner. The exponent needed is
ln(1e9 years x Tw x 200 MHz x 16.384 kHz), the toggle rate of the busiest
bit of a 32.768 kHz Gray counter, with the cell's own Tw at that corner.

The committed table was made before the sides were referred to one delay.
Its Tw is the plain sum of each edge's sides at their own normal delays,
which is larger than the referred sum, so its exponent needed is higher by
the logarithm of the ratio, under one neper at the CI corners' figures. The
table stays as that run made it until ``make corners`` runs again. At both
ff corners the synchronisers' first-master taus in it read low, and an
MTBF there takes the growth near balance listed below it.

.. include:: metastability_corners.rst

At ss -40 C SI_SYNC2R_X1's first-stage taus of 231 and 202 ps give 18.9
nepers at 200 MHz against the 43.4 that 1e9 years needs, and
SI_SYNC2_X1's of 210 and 181 ps give 21.2 against 43.5, so a two-stage
crossing falls short there by far. The second stage's default pair
resolves about nine times more slowly than the loop pair at that corner
and adds nothing worth counting, which is the case for SI_SYNC3R_X1's
second loop stage. The kit flop's taus of 3.3 and 4.5 ns give under one
neper.

At both ff corners the fit's two sides of either synchroniser lie 15 to
25 % apart, and the fitted taus read low. The growth near balance listed
below the table is up to a third higher than the side it checks, 25.8 ps
against 19.4 ps on SI_SYNC2_X1's rising edge at ff_125C_1v95, so an MTBF
at these corners is to take the growth figures. The kit flop's fits miss
the 3 % residual limit at ff and at ss -40 C, as does the late side of
SI_SYNC2_X1's rising edge at ss -40 C with 4.4 %, and every limit missed
is listed below the table. The cause has not been separated, and no
Liberty file is made at these corners yet.

Cost
----

In the clean-clone ``.ci/run`` of the commit that drew SI_SYNC2_X1 the
metastability stage took 1052 transients in 32 jobs, 571 s of wall time on
eight cores and 54.3 core-minutes, against the 10 that the plan sets for
it. The fits of the two first-stage variants took 334 transients each,
1176 s of worker time for SI_STAGE and 1308 s for SI_STAGE_R, the second
deck's runs among them, and the held latches of each cell 192 transients
and about 390 s, models loading included. Each side needs its own
bisection of about 26 runs, since the two sides balance at different
offsets, where the plan counted about 40 transients for a whole edge. The
specification benches took 34 to 36 transients a cell and corner, and the
kit flop was measured once at each corner for both benches. The whole run took 209.1
core-minutes against the plan's 80 (Characterisation, Cost, and Results).
