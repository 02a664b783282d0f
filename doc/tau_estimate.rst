Schematic tau estimate
======================

The metastability time constant tau of SI_SYNC2R_X1's first stage is
estimated from its schematic at three corners, beside the same estimate for
the kit's sky130_fd_sc_hd__dfrtp_1 from its extracted netlist. From the master and slave taus at ss -40 C the estimate also gives
the exponent of a two-stage crossing, which the second review of the plan
(case 2) asks to be checked from schematic taus. The estimate is a design
aid. The Liberty figures come later from the full metastability bench on
the extracted cell.

Circuit
-------

Each stage of SI_SYNC2R_X1 is a master latch followed by a slave latch. In
the first stage, ``m1`` follows D while CLK is low and ``m1b`` is NAND(m1,
RN). While CLK is high, ``q1`` follows ``m1`` and ``q1b`` is NAND(q1, RN).
Each latch is a NAND2 and an inverter, closed into a loop by a transmission
gate, so a latch balances where the NAND2's transfer curve meets the
inverter's, at unequal voltages on its pair. The kit flop's master holds
``a_543_47``, which the input gate drives with the inverse of D, and
``a_761_289``, its inverse. Its slave holds ``a_1108_47`` and
``a_1283_21``.

.. list-table:: Pairs read
   :header-rows: 1

   * - Cell
     - Netlist
     - Master pair
     - Slave pair
   * - SI_SYNC2R_X1
     - schematic, ``cells/SI_SYNC2R_X1.cdl`` with the two stage
       subcircuits it includes
     - ``m1`` less ``m1b``
     - ``q1`` less ``q1b``
   * - sky130_fd_sc_hd__dfrtp_1
     - extracted by ``signoff extract``
     - ``a_761_289`` less ``a_543_47``
     - ``a_1108_47`` less ``a_1283_21``

The first net of each pair follows D, so a captured 1 gives a positive
difference. CDL writes the kit's devices as M instances, while ngspice
takes them as subcircuits. The bench therefore writes a copy of the
schematic into each run folder in which every M instance becomes an X
instance by an X put in front of its name, and leaves the cells untouched.

Method
------

Master
~~~~~~

The master's tau comes from one near-balance run. CLK and D are ramps of
50 ps from 0 to VDD. CLK rises at 1.5 ns, and D rises at 1.5 ns less the
offset, so a positive offset brings D before the clock. RN stays at VDD.
The slave latches hold 0 at the start, set by ``.ic``.

The offset is bisected from -500 ps, where the master resolves to 0, to
1000 ps, where it resolves to 1, in 40 steps, which leaves a bracket of
1.4e-21 s. The Tcl driver writes each ramp's times with 17 significant
digits into the deck, never through an ngspice variable. Each run's outcome
is read from the master pair at the end of its window. It is 1 or 0 where
the pair difference is at least VDD/2 in that direction, and unresolved
where the pair is less than VDD/2 apart. An output such as Q that has not
moved is never read as a capture.

Of the resolved runs, the one that reaches VDD/2 last is the near-balance
run, and tau is taken from its growth.

Slave and held master
~~~~~~~~~~~~~~~~~~~~~

The slave's tau comes from the slave loop held with CLK low and D low. The
pair starts from ``.ic`` at VDD/2 + s/2 on its first net and VDD/2 - s/2 on
the other, and the split s is bisected from -VDD to +VDD in 40 steps, until
splits a few picovolts apart resolve to opposite states. A start at equal
voltages would miss the balance of a loop with a reset NAND, so the split
itself is searched. The other latches that hold while CLK is low start at 0.
The slave's tau is then read in the same way as the master's.

The same held-loop method with CLK high, the other latches that hold while
CLK is high starting at 0, gives a second estimate of the master's tau at
tt_025C_1v80, which the bench compares with the near-balance figure.

Growth rate
~~~~~~~~~~~

The plateau is the pair difference at the last valley of its slope before
the pair departs. The search walks back in time from the last point at
which the pair is less than VDD/2 apart towards its outcome. The slope
between neighbouring time points falls as the departure shrinks, and the
walk stops where the slope has risen again to twice the least slope seen,
or where the pair is VDD/2 apart or more, still at its old state. The
plateau is the difference at the least slope. An earlier turn of the
settling after the CLK edge also has a slope near zero, and at
ss_125C_1v60 both cells drift slowly after that turn, so the flattest point
of the whole run would not be the plateau. The growth is read from the
plateau, not from zero. t1 and t2 are the times at which the departure from
the plateau reaches 10 mV and 100 mV, interpolated linearly between time
points, and

   tau = (t2 - t1) / ln(100 mV / 10 mV)

Three checks keep the two levels inside the exponential part.

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
   * - The pair departs from its plateau towards its outcome.
     - 10 mV the other way fails
   * - The pair stays within 10 mV of its plateau before it departs.
     - 3 tau from the plateau to t1
   * - tau over 10 to 31.6 mV and over 31.6 to 100 mV agree.
     - 15 % of tau

A run that an estimate is taken from and that fails a check stops the bench.
The plateau still holds the departure of its own moment, and three tau on
the plateau limit the error that this gives tau to about 2 %. At ss -40 C
the growth of SI_SYNC2R_X1's master slows from the lower half to the upper
half by about a tenth, as its loop leaves its small-signal region,
and the limit of 15 % allows for that. Both halves are in the results file.

Window
~~~~~~

Each run's window starts at the CLK edge (at t = 0 in a held run) and is
2 ns long at first. While no run of the bisection has shown a growth that
passes the checks, a run that ends unresolved is run again with its window
doubled, at most six times. Each run that passes the checks sets the window
of later runs to at least its resolution time plus tau times (n ln 2 + 8),
where n is the number of steps left. Each step halves the bracket and
delays the resolution by about tau ln 2, and the 8 tau are a margin for a
first tau that is low. The window is never shortened. Once a run has shown
its growth, an unresolved run stops the bench with an error.

.. list-table:: Simulator settings
   :header-rows: 1

   * - Setting
     - Value
   * - Transient
     - maximum step 1 ps, 2 ps at ss_n40C_1v60, reltol 1e-4, KLU
   * - Pair difference
     - written by ``wrdata`` with 16 significant digits and read back
       with at least 12
   * - Sessions
     - one ngspice session per run, one thread each, four at a time

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Model section
     - VDD (V)
     - Temperature (C)
   * - tt_025C_1v80
     - tt
     - 1.80
     - 25
   * - ss_125C_1v60
     - ss
     - 1.60
     - 125
   * - ss_n40C_1v60
     - ss
     - 1.60
     - -40

The models are the kit's combined library,
``.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`` with the
section of the corner.

Exponent
--------

The exponent of a two-stage crossing follows the plan's definition of MTBF,

   MTBF = exp(S) / (Tw f_clk f_data),   S = t_high / tau_master + t_low / tau_slave

where t_high is the high phase less the slave's setup and t_low the low
phase less the next master's setup. The last stage is credited nothing. At
200 MHz each phase is 2.5 ns. The bench takes a setup allowance of 200 ps
from each phase, about two fanout-of-4 delays of the default pair at
ss_125C_1v60 in the sizing study, so t_high and t_low are 2.3 ns each. The
table also gives the exponent without any allowance, as an upper bound. The
same sum over two kit flops in series is given for comparison.

For 1e9 years at 200 MHz, with a toggle rate of 16.4 kHz and Tw = 10 ps,

   S = ln(MTBF Tw f_clk f_data)
     = ln(3.156e16 s x 10e-12 s x 200e6 /s x 16.4e3 /s)
     = ln(1.035e18) = 41.48

with 1e9 years taken as 1e9 x 365.25 x 86400 s = 3.156e16 s.

Running
-------

``tclsh benches/tau_estimate.tcl build/tau_estimate`` runs the estimate. It
first runs ``signoff extract signoff/sitesync.toml
sky130_fd_sc_hd__dfrtp_1`` into the output folder, then runs one chain of
runs for each cell, corner and kind of run, 14 chains of 42 runs each and a
repeat for each doubled window. Each chain works in its own folder, one run
at a time, and four chains run at once, the ss -40 C chains first. The
script prints the figures and the check, writes the table into the output
folder, and exits with a non-zero status on any failure. ``make
tau-estimate-check`` runs it and compares that table with the committed
``doc/tau_estimate_table.rst``, as ``make sizing-check`` does for the sizing
study. The run that made the table below, after SI_SYNC2R_X1's writing gates
became clocked inverters and its clock buffer came to drive each phase from
CLK, took 2129 s of wall time and 6344 s of user and system time, about
106 core-minutes, on a host shared with other runs.

.. list-table:: Outputs in build/tau_estimate
   :header-rows: 1

   * - File
     - Contents
   * - ``tau_estimate.csv``
     - one row per estimate with tau, both halves, the plateau, the
       balance offset or split, the resolution time, the window and the
       run it comes from
   * - ``runs.csv``
     - one row per run with its offset or split, outcome, resolution time
       and window
   * - ``tau_estimate_table.rst``
     - the tables below, committed as ``doc/tau_estimate_table.rst``
   * - ``extracted/``
     - the kit flop's netlist written by ``signoff extract``
   * - ``runs/CELL_CORNER_KIND/``
     - the netlist copy, ``.spiceinit``, and each run's deck and ngspice
       log, named ``low``, ``high`` and ``01`` to ``40``, with the pair
       waveform of the run that gives the estimate

A missing or unreadable value, a time out of order, a waveform that stops
before the end of its window, a bracket whose ends resolve alike, a run that
stays unresolved, an estimate's run that fails a check of its growth and an
ngspice that fails or prints nothing each stop the bench with an error that
names the cell, the corner and the run. The tests in
``tests/test_tau_estimate.tcl`` need no ngspice.

The last line of the table gives the first 12 hexadecimal digits of the
SHA-256 of each netlist copy in the run folders, so that a figure can be
traced to the schematic or extraction it came from while the cells change.

Results
-------

.. include:: tau_estimate_table.rst

The master of SI_SYNC2R_X1 balances with D rising 94 to 183 ps before CLK,
since D passes an input inverter and the writing gate while each clock
phase passes one or two inverters, and the kit flop needs D about 50 to
100 ps before CLK.

At tt_025C_1v80 the held master loop of each cell agrees with its
near-balance run within the 10 % limit, which a factor of 2 or a growth
read with the wrong sign would fail.

At ss_n40C_1v60 the two-stage exponent of SI_SYNC2R_X1 falls short of 1e9
years even with schematic taus, and even with no setup allowance at all.
The taus of the drawn cell are higher (Metastability, Other corners), so a
two-stage synchroniser does not meet 1e9 years at 200 MHz at ss -40 C, and
the datasheet is to name SI_SYNC3R_X1 there. A chain of two
kit flops is short by far at both slow corners.

What the schematic leaves out
-----------------------------

The schematic has no wiring and no source or drain areas, so its nodes
carry only the gate and intrinsic capacitance of the models. The taus of the
drawn and extracted SI_SYNC2R_X1 will be higher than these. The kit flop's
figures come from its extracted netlist, with its wiring capacitance and
junction areas, so the two rows of a corner do not compare like with like.
