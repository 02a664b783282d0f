Characterisation
================

The Liberty files of the library, ``lib/sitesync__tt_025C_1v80.lib`` and
``lib/sitesync__ss_125C_1v60.lib``, are made by the project's own
characteriser in ``char/`` from ngspice runs on the netlists that ``signoff
extract`` writes. signoff's ``arcs`` check simulates the same netlists
again at one point of each table, so the two can be compared directly.

Driver
------

``char/char.tcl`` plans the runs of both corners as jobs, hands the jobs
to eight workers, and writes one Liberty file per corner from what the
workers return. Each worker, ``char/worker.tcl``, is a Tcl process of its
own that drives one ngspice in pipe mode, in its own run folder with one
thread. A worker loads a cell's circuit once for each corner and runs
every transient of its jobs on it. Between runs it changes the input
sources with ``alter`` of their PWL points and the load capacitor with
``alter`` of its value. It ends each batch of commands with ``echo`` of a
marker and reads up to the line that is exactly the marker, since ngspice
repeats every command it reads.

Every figure comes back through a ``print`` command and is read strictly.
A value must appear once, after a ``print``, with at least 12 significant
digits in its printed form. A measurement that finds no crossing leaves no
value, and the error line that ngspice prints for it names it. A missing,
failed or unreadable value stops the run with an error that names the
cell, the corner, the arc and the point. A measurement made in a control
block keeps seven significant digits, which resolves 1 fs in a delay of
1 ns and 10 fs in a time of 100 ns, below every figure that Liberty
carries.

Edges and thresholds
--------------------

Every input edge is a straight ramp from rail to rail. Its 20 to 80 % time
is the slew of the table index, so the ramp lasts the slew divided by 0.6.
Delays run from the input at 50 % of VDD to the output at 50 %, and slews
from 20 to 80 % of the output's swing. The Liberty header states these
thresholds.

.. list-table:: Table indices
   :header-rows: 1

   * - Index
     - Values
   * - Input slew (ns), delay, slew and energy tables
     - 0.01, 0.04, 0.12, 0.35, 1.0
   * - Output load (pF)
     - 0.0005, 0.0025, 0.008, 0.025, 0.075
   * - Slews (ns), constraint and pulse-width tables
     - 0.01, 0.12, 1.0

Timing runs use trapezoidal integration with a maximum step of 5 ps and
reltol 1e-4. The searches for constraints and pulse widths use a maximum
step of 10 ps. Each run ends with the levels that it set checked: an
output must be within 2 % of VDD of its rail at the end of each window,
or the run stops with an error.

Tables
------

.. list-table::
   :header-rows: 1

   * - Item
     - Method
   * - Delay and slew, 5 x 5
     - One transient for each slew and load gives both output edges. Each
       window lasts the ramp and a settling time of 1.5 ns plus 20 ns per pF
       of load at tt, 2.5 ns plus 40 ns per pF at ss 125 C. Every window
       ends with its levels checked within 2 % of VDD, so a window too
       short for its load stops the run.
   * - Setup, hold, recovery and removal, 3 x 3
     - A search on the push-out of the first stage's output ``q1`` (below)
   * - Minimum pulse width
     - A search on a correct change of both stages (below)
   * - Pin capacitance
     - The charge that the input source gives over its rising edge, and
       takes back over its falling edge, divided by VDD, at a slew of
       0.12 ns and a load of 0.0005 pF. ``capacitance`` is the mean of the
       two.
   * - Internal energy, 5 x 5 for each output arc, 5 points for each input
       pin
     - The supply's charge over the edge's window, less the load's C VDD
       where the supply charges it and less the leakage over the window,
       times VDD
   * - Leakage
     - Every static state, set by a transient and held for 100 us, with a
       ``when`` for each state of the pins. ``cell_leakage_power`` is the
       mean over the pin states.

Internal energy is given in pJ, with Liberty's units of pF and V. The
supply is VPWR and VPB together. A window's energy can be negative where
the input couples charge back into the supply, as when the inverter's
input rises.

The leakage runs use gear integration, steps of up to 1 us, reltol 1e-3,
abstol 1e-15 A, vntol 1e-12 V and gmin 1e-15 S, the settings of the leakage
bench (Leakage at ss 125 C, Bench). A state is held for 100 us because the
node between two off devices of a reset NAND's stack settles over tens of
microseconds. A current within abstol of zero in either direction is read
as none, which is the tie cell's case.

Synchronisers
-------------

Liberty describes each synchroniser by one ``ff`` group per stage, IQ1 from
D and IQ2 from IQ1, and Q is IQ2. In SI_SYNC2R_X1 each group is cleared
while RN is low. The arcs are CLK to Q on the rising edge, setup and hold
of D, and the minimum pulse widths of CLK high and CLK low. SI_SYNC2R_X1
adds RN to Q as a clear, recovery and removal of RN, and the minimum pulse
width of RN low.

Each delay point is one transient. In SI_SYNC2R_X1 it has 25 slots. RN is
released, D = 1 reaches Q at the second rising edge, a third edge changes
nothing, D falls and reaches Q two edges later, D rises and reaches Q
again, RN clears Q with CLK low, and RN rises and falls once more with Q
low. RN is then released, two rising edges load Q again, and RN clears it
while CLK stays high. SI_SYNC2_X1 has no reset, so two rising edges with
D low clear it first, and the same sequence follows four slots later
without its last eight slots. All edges of the run take the slew of the
point. The delay tables, the output arcs' energy, the input pins' energy
and the pin capacitances come from the slots where the edge in question is
the only change.

The clear arc has no ``when``, so it stands for the slower of the two
states in which RN can fall. With CLK high the second stage's slave is
transparent and its clocked inverter keeps driving Q's stage from the
master until the master's own reset gate acts, so Q falls later and more
slowly than with CLK low, where the slave's loop helps the reset. Each
entry of the clear arc's delay, transition and energy tables is the larger
of the two states' figures at that point (Second simulation of the clear).

Q does not move at the edge that captures D, so the constraints are
defined by the first stage's output ``q1``. A run releases any RN, gives a
priming edge where the kind needs the first stage to hold a one, and then
the measured edge. The constrained edge has its 50 % point at Tc - tau for
setup and recovery and at Tc + tau for hold and removal, where Tc is the
measured clock edge's 50 % point, so that a larger tau always leaves more
margin. A run passes where ``q1`` makes its transition no more than 10 %
later than with the constrained edge half a slot away and ends within 10 %
of VDD of its rail. Removal passes where ``q1`` ends at 0. While the reset
holds the cell, ``q1`` still rises by about a quarter of VDD at a rising
clock edge as the master is overwritten, so a peak of ``q1`` would be no
measure of removal.

The search starts from the limit of the neighbouring point, steps away with
doubling steps until the outcome changes, and halves the bracket down to
0.25 ps, half the 0.5 ps that signoff's ``rebuilt`` check allows between
two runs. It returns the passing end. A search that finds no change within
ten steps, or passes or fails at the bounds of half a slot either way,
stops the run.

A clock pulse is judged on both stages. A first edge loads a one into the
first stage and D then falls, so that a correct pulse leaves ``q1`` at 0
and Q at 1. A high pulse must let both slaves pass on their masters'
values, and a low pulse both masters sample. A reset pulse must clear both
stages after two edges have loaded ones. A pulse cannot be narrower than
its own ramp, and where the cell passes at the ramp the ramp is the limit.

The leakage states are every combination of the pins that can be held,
12 in SI_SYNC2R_X1 and 8 in SI_SYNC2_X1. Each state in which Q is free is
run with ``q1`` at 0 and at 1, which the pins do not show, and the larger
current stands for the pin state. SI_SYNC2_X1 reaches each state by clock
edges alone.

First-stage variants
--------------------

Every synchroniser of the library shares one first stage, drawn by one
procedure, in two variants: with the reset gates (SI_STAGE_R) and without
(SI_STAGE). Each variant is characterised once, and each cell of the
variant takes its figures.

The constraints are measured on a netlist of the stage alone, which
``char/stage.tcl`` cuts from the extracted netlist of one cell of the
variant, SI_SYNC2R_X1 for SI_STAGE_R and SI_SYNC2_X1 for SI_STAGE. Every
device whose gate is a net of a later stage goes. A device of a later
stage whose gate is a first-stage net, a clock phase or RN stays as the
later stage's input load, its source and drain tied to its own rail. A
wiring capacitor to a later net goes to ground, and Q stays a port, tied
to VGND through 1 MOhm so that the operating point is defined. The cut
keeps the later stages' load on the clock buffer, so the stage sees the
internal clock edges of the cell it was cut from.

One buffer drives one, two or three stages, so each cell's clock reaches
its first stage with its own insertion delay. A separate run of each cell
and each variant at each clock slew of the constraint tables measures it,
from CLK at 50 % to ``clkp`` at 50 % on a rising edge that follows a whole
clock cycle. A cell whose clock reaches ``clkp`` later than the variant's
by delta lets D arrive later by as much, so its setup and recovery limits
are the variant's less delta and its hold and removal limits the
variant's plus delta, at each clock slew. ``make shift-check`` reads the
variant's limits and both insertion delays that the characteriser records
in ``build/lib/shared_constraints.tcl`` and holds every entry of each
cell's constraint tables to its shifted value within 0.1 ps.

Every shifted limit also grows by a margin of 3 ps. On the first run of
this method the cut stage's limits, once shifted, lay up to 1.2 ps on the
optimistic side of the whole cell's. The second simulation found
SI_SYNC2R_X1 pushed out by 10.3 to 11.9 % at eight of its twelve limits,
where at most 10 % is allowed, and Q not held low at the removal limit at
tt, and SI_SYNC2_X1 pushed out by 10.2 to 11.0 % at all eight of its
limits (Second simulation of the constraints). At a limit the push-out
moves by about 0.1 % for each 0.2 ps, so a limit a few tenths of a
picosecond optimistic already fails.
``tests/test_shift.tcl`` checks one shift by hand and fails a shift of the
wrong sign, one of twice the size, one left out and one without its
margin.

The first master's tau and window are measured once for each variant too,
on the whole cell that the variant is cut from (Metastability, Shared first
stage). Each cell's pulse widths, delay tables, energy and leakage are its
own.

Holding tests
-------------

Every latch of SI_SYNC2R_X1 that holds a rail must keep it within 10 % of
VDD through both clock edges, at both CI corners and at the fastest clock
slew of the tables. The masters ``m1`` and ``m2`` hold while CLK is high
and the slaves ``q1`` and ``q2`` while it is low. One transient per corner
releases RN, lets D = 1 walk through both stages and D = 0 follow it. Each
high phase of CLK is one slot and each low phase two, and D moves in the
second slot of a low phase.

A latch is judged from the slot after the one in which it takes a rail up
to the slot in which it leaves it, by its lowest value while it holds a one
and its highest while it holds a zero. Each such window spans a rising and
a falling clock edge, and its first edge finds the latch that it feeds,
where there is one, still at the other rail. ``tests/test_sync_holding.tcl``
runs the sixteen cases, a one and a zero of each latch at each corner, as
``holding-1`` to ``holding-16``, and a missing or unreadable value fails
its case.

Second simulation of the constraints
------------------------------------

signoff does not simulate the constraints of a cell with two ``ff``
groups, as its ``arcs`` check notes. ``char/second.tcl`` checks them
instead on every synchroniser, at one point of each of its constraint
kinds (six in SI_SYNC2R_X1, four in SI_SYNC2_X1) at both CI corners, the point
of each table with the largest magnitude, so that 30 % of it lies well
above the search's resolution. The run is the search's own with a second
rising edge added, and Q is read after that edge.

At the limit from the committed Liberty file the cell must capture: ``q1``
makes its transition within the 10 % push-out and Q shows the captured
value after the second edge. At 30 % short of the limit, tau less 30 % of
its magnitude, the cell must be disturbed: ``q1`` is pushed out by more
than 10 %, never makes its transition, or Q shows the wrong value. ``make
constraints`` runs the check and ``make constraints-check`` compares its
table with the one below. A missing netlist, Liberty file or table, a
garbled value, and a reference run that does not capture each stop it.

.. include:: constraint_table.rst

Second simulation of the clear
------------------------------

signoff's ``arcs`` check re-simulates each table at one grid point. The
clear arc's transition differs most between its two states at the
largest slew and the smallest load, where the slave's pull lasts longest
against a slow RN and the load does least to hide it. The specification
bench ``clear_sync2r`` (``char/clear_bench.tcl``)
re-simulates the clear arc of SI_SYNC2R_X1 at that point, 1 ns and
0.5 fF, on the netlist that signoff extracted, at each CI corner. In one
transient two rising edges load a one into both stages and RN falls while
CLK stays high, then two more edges load the one again, CLK falls, and RN
falls with CLK low. Q must be at its rail before and after each clear.

For the delay and the transition the bench takes the slower of the two
states and prints its distance from the committed Liberty table as a
share of the tolerance, 5 % of the simulated figure or 2 ps, whichever is
larger. The rows ``clear_delay_sync2r`` and ``clear_transition_sync2r`` of
``signoff/sitesync.toml`` hold that share to at most 1. A missing or
garbled Liberty table, a point that is not in its index, a failed
measurement and a Q that has not reached its rail each stop the bench.

.. list-table:: The clear of SI_SYNC2R_X1 at 1 ns and 0.5 fF
   :header-rows: 1

   * - Corner
     - Delay, CLK high (ps)
     - Delay, CLK low (ps)
     - Transition, CLK high (ps)
     - Transition, CLK low (ps)
   * - tt_025C_1v80
     - 607.08
     - 604.09
     - 61.52
     - 57.93
   * - ss_125C_1v60
     - 795.81
     - 793.08
     - 74.99
     - 71.69

These figures are from ``signoff sim signoff/sitesync.toml clear_sync2r``
at each corner. ``tests/test_clear.tcl`` reads a Liberty table that
carries the CLK-low figures alone and finds its transition 1.17 times the
tolerance from the CLK-high one.

Verilog timing
--------------

``char/specify.tcl`` writes a ``specify`` block at the end of each Verilog
model from the committed tt Liberty file. A path delay is the middle entry
of its table, at a slew of 0.12 ns and a load of 0.008 pF. A setup, hold,
recovery, removal or pulse width is the largest entry of its tables, so
that a simulation checks no less than the tables allow. ``make verilog``
copies the models to ``verilog/``, and signoff's ``rebuilt`` check compares
them with the ones that ``make specify`` writes into ``build/verilog``.

Running
-------

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``make extract``
     - writes the netlists of every cell with devices with ``signoff
       extract`` into ``build/extracted``
   * - ``make metastability``
     - runs ``tclsh char/metastability.tcl build/extracted
       build/metastability``, the metastability bench of both CI corners
       (Metastability)
   * - ``make liberty``
     - runs ``tclsh char/char.tcl build/extracted build/lef
       build/metastability/metastability.tcl build/lib``, which takes the
       metastability figures into the synchronisers' cells
   * - ``make shift-check``
     - holds each synchroniser's constraint tables to its variant's shifted
       by the cell's clock insertion (First-stage variants)
   * - ``make lib``
     - copies the two Liberty files to ``lib/``
   * - ``make specify``, ``make verilog``
     - write the Verilog models into ``build/verilog``, and copy them to
       ``verilog/``
   * - ``make constraints``
     - runs the second simulation of the constraints into
       ``build/constraints``

``make test`` runs ``make liberty``, ``make shift-check``, ``make specify``
and ``make constraints-check``, and signoff's ``rebuilt`` check then compares the
Liberty files and the models just made with the committed ones. The first
cells' share of the characterisation is printed in the ``stage liberty``
line of ``.ci/run``.

Each worker writes its jobs, its results and a deck for each circuit into
``build/lib/runs/workerN``. The driver prints the number of transients and
the time each kind of job took, models loading included, and writes each
job's cell, kind, transients and time to ``build/lib/costs.tcl`` for the
budget projection (Cost).

Cost
----

The plan gives characterisation 30 and metastability 10 of CI's 80
core-minutes, for the whole library. Every worker records, for each job,
its cell, its kind, its transients and its time, which is core time since
a worker is one ngspice process of one thread. ``make liberty`` writes
these records to ``build/lib/costs.tcl`` and ``make metastability`` to
``build/metastability/costs.tcl``, with the first master's fit counted
under its variant. Each specification bench writes its cell's and the kit
flop's to ``build/bench_costs``. ``char/budget.tcl`` adds them up per cell
and projects them for the twelve cells of the library, each from a cell
measured in the same run.

.. list-table:: Projection of the cells not drawn yet
   :header-rows: 1

   * - Cell
     - Measured as
     - Transients
     - Cost per transient
     - Reason
   * - SI_SYNC3R_X1
     - SI_SYNC2R_X1
     - 1.67 times
     - 1.5 times
     - five latches measured by growth against three, and three stages in
       each transient against two
   * - SI_DFFHR_X1
     - SI_SYNC2R_X1
     - 0.67 times
     - 0.6 times
     - one stage, with one latch measured by growth
   * - SI_ICG_X1
     - SI_SYNC2_X1
     - 1 time
     - 0.5 times
     - one latch and a gate, with delay, pulse, leakage and glitch runs in
       place of the synchroniser's
   * - SI_TAP, SI_FILL1
     - none
     - 0
     - 0
     - no devices

The two first-stage variants and the kit flop are measured once for all
cells and stand as their own rows. ``tests/test_budget.tcl`` checks the
sums by hand and that one cell more or less in the list changes the
projection by exactly that cell's share. At its end ``.ci/run`` reads its
own core time from the shell's ``times`` and prints it beside the
projection, with the run's other stages taken as they were.

Results
-------

In the clean-clone ``.ci/run`` of the commit that drew SI_INV_X2,
SI_INV_X4 and SI_SYNC2_X1, whose Liberty files signoff's rebuilt check
found within its tolerance of the committed ones, the ``liberty`` stage
took 3028 transients, 985 s of wall time on eight cores and 116.7
core-minutes. Its constraint searches on the two variants took 3023 s of
worker time, the synchronisers' delay sequences 2306 s, the leakage states
647 s, the pulse widths 472 s, the combinational tables 421 s and the
insertion runs 150 s, each with the loading of its circuits. The
metastability stage that ``make lib`` runs first took 1052 transients and
54.3 core-minutes (Metastability, Cost).

.. list-table:: Budget of that run (core-minutes)
   :header-rows: 1

   * - Part
     - This run
     - Projected for the twelve cells
   * - Characterisation, metastability and specification benches
     - 182.1
     - 301.7
   * - The whole run
     - 209.1
     - 328.7
   * - The plan's budget
     - 80
     - 80

The projection misses the plan's 80 core-minutes by a factor of about
four. The first-stage variants took 93.1 core-minutes of it, SI_STAGE_R
53.2 and SI_STAGE 39.9, in constraint searches of 1384 and 936 transients
and first-master fits of 334 transients each. Each synchroniser's own
delay sequences take 50 transients of about 23 s, each a run of 20 slots
of up to 7.2 ns at a step of 5 ps. These three lines are where the counts show
the cost, and none of them is cut yet beyond the shorter settling time of
the delay tables.

The figures themselves are in the two Liberty files. SI_SYNC2R_X1's
``cell_leakage_power`` at ss_125C_1v60 agrees with the mean leakage of the
leakage bench (Leakage at ss 125 C, Results) to 0.1 %, and SI_SYNC2_X1's
to 0.02 %, which checks the
characteriser's leakage against a second bench. Two of SI_SYNC2R_X1's
figures stand out against the kit's sky130_fd_sc_hd__dfrtp_1, and
SI_SYNC2_X1 shares the first of them.

* CLK's pin capacitance at tt is 10.1 fF against the kit flop's 1.8 fF, as
  it drives both the clkn inverter and the feed of the clkp driver, each of
  0.84 or 0.64 um and 3.11 um (Cells, SI_SYNC2R_X1). D's is 2.1 fF against
  the kit flop's 2.0 fF, since D drives only the input inverter.
* RN reaches eight gates of the four reset NANDs along the reset track,
  and its pin capacitance is 10.3 fF at tt.

Every latch keeps its rail within 10 % of VDD as CLK switches, so the
sixteen holding tests pass at both CI corners.

In the second simulation, a limit 30 % short disturbs the cell in one of
three ways: ``q1`` is pushed out past 10 % while Q still ends right, as for
tt setup_rise, ``q1`` makes its transition only at the second edge, which
shows as a push-out of many times the delay, or Q ends wrong.
