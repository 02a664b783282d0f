Inverters against the kit's
===========================

A cell named X1, X2 or X4 is expected to drive at least as hard as the kit's
_1, _2 or _4 cell of the same function, so that a netlist mapped onto this
library is not slower for it. The drive bench holds each sitesync inverter to
that against the kit inverter of the same drive, on the netlists that
``signoff extract`` writes for both cells.

.. list-table:: Pairs
   :header-rows: 1

   * - sitesync cell
     - Kit cell
     - Loads (fF)
     - Second simulation at (fF)
   * - SI_INV_X1
     - sky130_fd_sc_hd__inv_1
     - 5, 20
     - 20
   * - SI_INV_X2
     - sky130_fd_sc_hd__inv_2
     - 5, 20, 50
     - 20
   * - SI_INV_X4
     - sky130_fd_sc_hd__inv_4
     - 10, 40, 100
     - 40

Data X1 unit
------------

The nFET of SI_INV_X1 is the data cells' X1 unit, the rule
``data_nfet_width`` of the rule table, 0.70 um. Its pFET takes the data
ratio of the sizing study, 1.9, which gives 1.33 um as one finger inside the
1.58 um pFET band. The unit is the narrowest nFET on a 0.05 um step at which
SI_INV_X1 is no slower than inv_1 on either output edge into 5 fF and 20 fF
at tt_025C_1v80, drawn in the same three sites as before.

The width was found with this bench on layouts drawn at nFET widths from
0.55 to 0.80 um. Those runs are not kept in the repository. At 0.65 um, the
kit's own nFET width, the falling output was still slower than inv_1's at
both loads. At 0.68 um it was faster by less than 0.1 ps into 5 fF, a
margin that any change of wiring could take away.

The pFET follows the data ratio, which the sizing study chose for the least
mean delay, rather than the kit's ratio of about 1.5. So each sitesync
inverter's rising output is well ahead of its kit cell's, while the falling
output only just keeps level with it.

Fingered inverters
------------------

SI_INV_X2 and SI_INV_X4 are two and four fingers of the X1 pair, drawn by
the same inverter procedure as SI_INV_X1. The fingers stand in one strip
that starts and ends with a source, so that every drain column serves two
fingers and the output has half as many drain columns as separate pairs
would give it. Each drain column is strapped in li1 from its nFET to its
pFET contacts, and in SI_INV_X4 an li1 line under the pFET contacts joins
the two. The gates meet in a poly bar on the input track.

.. list-table:: Cells
   :header-rows: 1

   * - Cell
     - Fingers
     - Sites
     - A at (x, y)
     - Y at (x, y)
   * - SI_INV_X1
     - 1
     - 3
     - 0.69, 1.53
     - 1.15, 1.87
   * - SI_INV_X2
     - 2
     - 3
     - 1.15, 1.53
     - 0.69, 1.87
   * - SI_INV_X4
     - 4
     - 5
     - 1.15, 1.53
     - 0.69, 1.87

The strip starts at the diffusion's edge margin, which gives each cell the
fewest whole sites and puts the first drain on the site grid, where Y
stands. The gate pad lies one li1 pitch right of that drain. A pad over the
next source would bring its nitride cut within 0.27 um of a flipped
neighbour's in SI_INV_X2.

Bench
-----

Each cell drives each load of its pair from the output Y, the kit cell the
same loads as its sitesync cell. The input A is a straight ramp from 0 to
VDD in 62.5 ps starting at 200 ps, and back to 0 in 62.5 ps starting at
1.2 ns. The delay of the falling output runs from the rising input at 50 %
of VDD to the output at 50 % of VDD, and the delay of the rising output
from the falling input in the same way.

Every cell and load has its own input source and its own supply, so each
point's figures are read apart in one transient. VPWR and VPB share the
supply, and VGND and VNB are ground.

.. list-table:: Figures
   :header-rows: 1

   * - Figure
     - Definition
   * - Delay
     - ``.meas tran`` with ``trig`` and ``targ`` at 50 % of VDD, printed
       again through a ``param`` card with 15 digits
   * - Supply energy per cycle
     - the charge that the supply gives from 100 ps to 2.2 ns, both edges
       and their settling, times VDD
   * - Beyond the load
     - the supply energy less C VDD^2 of the load capacitor, the part that
       charges the cell's own capacitance and flows through both devices
       at once
   * - Input capacitance
     - the charge that the input source gives from 100 ps to 1.2 ns, over
       the rising input, divided by VDD, at the least load of the pair
   * - Area
     - width times height from the SIZE of the cell's LEF macro, the
       sitesync cell's own view and the kit's library LEF

The input capacitance so read includes the charge that the rising input
couples through the gate to the falling output. It is a switching figure,
not the Liberty pin capacitance, which comes with the characterisation.

Under each pair's delays the bench writes whether the sitesync cell is
slower than its kit cell at any point. If it is, the sentence gives the
number of such points and the worst of them, in percent and picoseconds.
If it is not, it gives the point where the cell comes closest. A slower
point does not stop the run. It stands in the table, which ``make
drive-check`` holds to the committed one.

.. list-table:: Simulator settings
   :header-rows: 1

   * - Setting
     - Value
   * - Corner
     - tt_025C_1v80, models of section tt of the kit's combined library,
       25 C, VDD 1.80 V
   * - Transient
     - to 2.2 ns, maximum step 1 ps, reltol 1e-4, KLU
   * - Sessions
     - four ngspice sessions at once with one thread each, the comparison
       deck and one second simulation for each sitesync cell

Checks
------

Three checks stop the run with an error that names the point where they
fail.

.. list-table::
   :header-rows: 1

   * - Check
     - Compares
     - Limit
   * - Second simulation
     - both delays of each sitesync cell at its second load against a deck
       of that point alone, whose delays the bench takes from the written
       waveforms by linear interpolation at 50 % of VDD, each output edge
       after its own input edge
     - 1 %
   * - Hand calculation of the energy
     - the step in supply energy from the least to the greatest load of the
       pair against the difference of the loads times VDD^2, for each cell
     - 3 %
   * - Input-charge reading
     - the input capacitance read on a plain 2 fF capacitor with its own
       source, in the comparison deck
     - 0.5 %

At every second point the falling and rising delays differ by more than
half, so a swapped edge or a factor of 2 fails the second simulation.
Supply energy read over half a cycle would miss the load's charge and fail
the hand calculation. The input-charge check tests the reading, not the
cell.

A missing netlist or LEF view, a kit library LEF without the kit cell's
size, an ngspice that fails or prints nothing, a value that is missing,
printed twice or with fewer than 12 significant digits, an output that
never crosses 50 % of VDD, and a supply that takes charge back over the
cycle each stop the run with an error that names the cell and, for a
figure, the load and the output edge. ``tests/test_drive.tcl`` holds a case
of each.

Running
-------

``make drive`` extracts the six cells with ``signoff extract`` into
``build/drive/extracted`` and runs ``tclsh benches/drive.tcl
build/drive/extracted build/lef build/drive``. ``make drive-check``
compares the table that the bench writes with ``doc/drive_table.rst``, and
``make test`` runs it, so that a change of an inverter's layout or of the
bench that changes a figure fails CI until the table is made again.

.. list-table:: Outputs in build/drive
   :header-rows: 1

   * - File
     - Contents
   * - ``drive_table.rst``
     - the tables below, copied to ``doc/drive_table.rst``
   * - ``main/``
     - comparison deck, ``.spiceinit`` and ngspice log
   * - ``second/CELL/``
     - deck of a sitesync cell's second simulation, its waveform and
       ngspice log

Results
-------

The tables below were made by one run of the bench on netlists that
``signoff extract`` wrote from the layouts of ``make layout``. That run took
8.5 s of wall time and 25 s of processor time. Extraction through
``signoff/sitesync.toml`` gives the same table.

.. include:: drive_table.rst

Each sitesync inverter is no slower than its kit cell at every point. Each
comes closest on the falling output into its least load, and SI_INV_X2's
margin there is the thinnest of the three. The cells pay with more input
capacitance, 18 % over inv_1's, 21 % over inv_2's and 17 % over inv_4's,
and with 1.2 to 3.6 fJ more supply energy per cycle. Each takes 1.5 times
its kit cell's area. SI_INV_X1 and SI_INV_X2 have as many sites as inv_1
and inv_2, and SI_INV_X4 as many as inv_4, but the row is 1.5 times as
high.
