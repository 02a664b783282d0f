Leakage at ss 125 C
===================

The leakage bench gives each cell's standby current at ss_125C_1v60 in
every static state, split by device type, and the off current per um of
each device type that the cells use. It answers finding 14 of Design
review of the plan: a sum over all off devices counts a
stack twice, and a DC operating point leaves a latch in whatever state the
solver finds. So every state here is set by a transient, and only the
devices that join a rail are counted, each once, against the current of
that rail's supply.

Bench
-----

States
~~~~~~

.. list-table::
   :header-rows: 1

   * - Cell
     - States
     - How the state is set
   * - SI_INV_X1, SI_INV_X2, SI_INV_X4, SI_BUF_X2
     - A = 0 and A = 1
     - A starts at the other level and steps to the held one at 5 ns
   * - SI_TIEHL
     - HI = 1, LO = 0
     - VPWR and VPB rise from 0 to VDD at 1 ns, and the cell comes up by
       itself
   * - SI_SYNC2_X1
     - 16, every combination of CLK, D, ``q1`` and Q
     - two rising edges of CLK, below
   * - SI_SYNC2R_X1
     - 20, every held combination of CLK, D, RN, ``q1`` and Q
     - a reset pulse and two rising edges of CLK, below

In either synchroniser, ``q1`` and Q can each hold either value on either
clock level whatever D is, which gives the 16 states of SI_SYNC2_X1. In
SI_SYNC2R_X1 these are the states with RN high. With RN low both of its
stages are cleared, so ``q1`` and Q are 0 and CLK and D give four more
states.

Both synchronisers see the same clock and data. CLK rises at 5 ns with D at
Q's value, falls at 10 ns, and rises again at 15 ns after D has taken
``q1``'s value at 12 ns. Where the state holds CLK low it falls at 20 ns,
and D steps to its held level at 25 ns. The two rising edges set both
stages whatever the operating point at time 0 left in them, mid-rail
latches included, so SI_SYNC2_X1 needs no reset. SI_SYNC2R_X1's RN is low
from 0 to 2 ns. In its four reset states both edges load ones, and RN falls
at 30 ns, so that the reset clears stages that hold ones. Every step is a
ramp of 100 ps.

Each state is then held to 100 us. The bench reads every current as its
mean over the last 20 us and compares it with the 20 us before. The hold is
long because, with RN low, the node between the two off nFETs of each of
the second stage's NAND stacks settles over about 40 us after the reset. In
trial runs, not kept, the synchroniser's supply current in reset moved by
0.02 % from the mean over 10 to 15 us to that over 15 to 20 us, and stayed
flat from 45 us on.

Readings
~~~~~~~~

VPWR and VPB are driven by one source each at VDD, VGND and VNB by one
source each at 0 V, and each input by a source of its own. The bench
writes a copy of the extracted netlist in which every drain or source on
VPWR or VGND goes through its own 0 V source. It sums the currents of those
sources by the device's model name, for each rail apart.

.. list-table:: Figures
   :header-rows: 1

   * - Figure
     - Definition
   * - Leakage
     - the current that the cell draws from VDD through VPWR and VPB
       together. Liberty's leakage power is this current times VDD.
   * - VPWR, VGND
     - the current of the rail's supply
   * - Device type on a rail
     - the sum of the currents of that rail's drains and sources whose
       device has that model
   * - VPB, VNB
     - the current of the well's supply, junction and gate-induced drain
       leakage of the drains that sit away from the well's level
   * - Inputs
     - the current that the input sources give into the cell, drawn from
       the driving cells' supplies
   * - Off current per um
     - one device of the type, 0.15 um long and as wide as a device of the
       cells, with gate and source at its own rail and drain at the other,
       read at the source and divided by the width

A device in a stack is not on a rail, so its current is counted once, by
the device of the stack that joins the rail. A rail's current is thereby
given to the device that joins the rail, whether that device is off and
leaks itself or is on and passes the leakage of an off device further in.
In the inverter with A = 0, VPWR's current is all in the on pFET, and
VGND's in the off nFET.

.. list-table:: Simulator settings
   :header-rows: 1

   * - Setting
     - Value
   * - Corner
     - ss_125C_1v60, models of section ss of the kit's combined library,
       125 C, VDD 1.60 V
   * - Options
     - abstol 1e-15 A, vntol 1e-12 V, gmin 1e-15 S, reltol 1e-3, gear
       integration, ngspice's default sparse solver
   * - Transient
     - to 100 us, maximum step 1 us
   * - Off currents
     - a DC operating point of the four single devices in one deck
   * - Sessions
     - 46, one per state and one for the off currents, each in its own
       folder with one thread, at most four at a time

ngspice puts gmin across every junction. At its default of 1e-12 S it adds
1.6 pA to each reverse-biased junction, as much as a device's channel
leakage at this corner. The default vntol leaves tens of fA of solver noise
in the current of an on device that holds a node with no other DC path,
such as the tie cell's outputs. Trapezoidal integration rings on the held
nodes once the steps reach a microsecond.

KLU stalls on the held low output of SI_INV_X2 and SI_INV_X4. It needs
about 50 iterations a time step and keeps the steps near 100 ps, so that
one state takes more than a quarter of an hour. The sparse solver settles
the same state in a few seconds. On the other cells it gives every leakage
figure within 0.6 pA of KLU's, and it closes the balance check to 0.1 fA
where KLU left up to 0.56 pA.

Checks
------

.. list-table::
   :header-rows: 1

   * - Check
     - Compares
     - Limit
   * - State reached
     - the lowest and highest level over the last window of ``q1`` and Q,
       Y, X, or HI and LO, against the rail of the state's value
     - 10 % of VDD
   * - Sum over device types
     - for VPWR and for VGND, the sum over the rail's device types against
       the rail's supply current
     - 0.1 % or 10 fA, whichever is larger
   * - Settling
     - each rail's supply current over the last window against the window
       before
     - 0.1 % or 10 fA
   * - Balance
     - Leakage plus Inputs against the currents of VGND and VNB
     - 0.1 % or 10 fA
   * - Direction
     - the VPWR and VGND supply currents against zero
     - no lower than -10 fA
   * - Hand calculation
     - for SI_INV_X1, SI_INV_X2 and SI_INV_X4, the VGND current at A = 0
       against the nfet_01v8 off current per um times the inverter's
       total nFET width, and the VPWR current at A = 1 against the
       pfet_01v8_hvt off current per um times its total pFET width
     - 1 %

A rail's only DC paths are the drains and sources on it, so its supply
current equals the sum of the device currents, but for the charge still
moving in the cell's wiring capacitance and the solver's tolerance. The
limit of 0.1 % holds the split to the supply current within that share. A
device left out of the copy, or a stack counted twice, moves the sum by a
whole device current and fails. The floor of 10 fA is ten times abstol, the
current below which ngspice does not converge a branch. The tie cell's
rails carry less than the floor.

Each off finger of an inverter sees the same bias as the single device of
the off-current deck, so the two agree far closer than 1 %. The total
widths are 0.70, 1.40 and 2.80 um of nFET and 1.33, 2.66 and 5.32 um of
pFET for the three inverters. Twice the current is 100 % apart, and the
pFET's off current per um in place of the nFET's is about 400 % apart.

A missing netlist, a netlist line the bench cannot read, an ngspice that
fails or prints nothing, a value that is missing, printed twice or with
fewer than 12 significant digits, a state not reached and any check past
its limit each stop the run with an error that names the cell, the state
and, for a device current, the device type. ``tests/test_leakage.tcl``
holds a case of each, on logs of this bench's decks run on small netlists
written for the tests.

Running
-------

``make leakage`` runs ``tclsh benches/leakage.tcl build/extracted
build/leakage`` on the netlists that ``make extract`` writes with
``signoff extract signoff/sitesync.toml`` into ``build/extracted``. The
bench needs one for each of its seven cells, SI_INV_X1, SI_INV_X2,
SI_INV_X4, SI_BUF_X2, SI_TIEHL, SI_SYNC2_X1 and SI_SYNC2R_X1, and stops at
the first that is missing. ``make leakage-check`` compares the table that
the bench writes with ``doc/leakage_table.rst``, and ``make test`` runs it.

The table below was made by the same extraction and bench command. The
bench took 102 s of wall time on eight cores shared with other jobs and
387 s of user and system time, about six and a half core-minutes. Loading
the kit's models takes about 5 s of each session.

.. list-table:: Outputs in build/leakage
   :header-rows: 1

   * - File
     - Contents
   * - ``leakage_table.rst``
     - the tables below, copied to ``doc/leakage_table.rst``
   * - ``netlists/``
     - the copies of the extracted netlists with a 0 V source on each rail
       terminal
   * - ``runs/``
     - one folder per state and one, ``off``, for the off currents, each
       with its deck, ``.spiceinit`` and ngspice log

Results
-------

.. include:: leakage_table.rst

Both synchronisers leak about 600 times as much as SI_INV_X1, and nearly
all of it enters through the four pfet_01v8 devices of the first stage on
VPWR, the pull-ups of ``m1b`` and ``q1b`` and the pFETs of the two feedback
inverters. In every held state two of them are off with the full supply
across them, and per um a pfet_01v8 leaks about 2000 times as much as a
pfet_01v8_hvt. The current leaves through the first stage's nfet_01v8_lvt
devices on VGND, which are on and pass it. Their own off current is small
beside it. SI_SYNC2R_X1's leakage changes by about 1 % from state to state.
SI_SYNC2_X1 leaks within 0.2 % of SI_SYNC2R_X1 in the same state with RN
high, and its leakage changes by 0.4 % over its 16 states.

In SI_INV_X1 and the buffer, the current from the off devices' drains into
the wells, junction and gate-induced drain leakage, is half or more of the
leakage. A count of channel currents alone would miss it.

SI_INV_X2 and SI_INV_X4 draw two and four times SI_INV_X1's current on the
rail of their off devices, as the hand calculation expects, but their well
currents do not scale so. Their fingers share the output diffusion, which
has little edge other than the gates, while SI_INV_X1's output diffusion
has its whole outline. The well current is thus 28 % of their leakage at
A = 0 and 44 % at A = 1, and SI_INV_X2 at A = 1 leaks less than SI_INV_X1.

The tie cell's two devices are both on and no DC path joins VPWR to VGND,
so its leakage is below the floor of the checks.

With CLK low, D high and RN low, the writing gate holds m1 high while the
reset holds the master's inverter output low, and about 0.49 nA more flows
from m1 through the pfet_01v8 of the master's holding transmission gate,
which is off with the supply across it. The current enters through the
writing gate's pfet_01v8_hvt devices and is in the Leakage column. D's pin
drives only the input inverter's gates, so no input current is left.

The off current per um holds at the width given, and a narrower or wider
device of the same type can differ. ss 125 C is the corner that the leakage
issue asks for, not the corner of largest leakage. The ff figures at 125 C
come with the corners run (``unbuilt:corner:ff_125C_1v95``).
