SI_INV_X1 against the kit inverter
==================================

A cell named X1 is expected to drive at least as hard as the kit's _1 cell
of the same function, so that a netlist mapped onto this library is not
slower for it. The drive bench holds SI_INV_X1 to that against
sky130_fd_sc_hd__inv_1, on the netlists that ``signoff extract`` writes for
both cells.

Data X1 unit
------------

The nFET of SI_INV_X1 is the data cells' X1 unit, the rule
``data_nfet_width`` of the rule table, 0.70 um. Its pFET takes the data
ratio of the sizing study, 1.9, which gives 1.33 um as one finger inside the
1.58 um pFET band. SI_INV_X2 and SI_INV_X4 are to be drawn as two and four
fingers of the same pair. The unit is the narrowest nFET on a 0.05 um step
at which SI_INV_X1 is no slower than inv_1 on either output edge into 5 fF
and 20 fF at tt_025C_1v80, drawn in the same three sites as before.

The width was found with this bench on layouts drawn at nFET widths from
0.55 to 0.80 um. Those runs are not kept in the repository. At 0.65 um, the
kit's own nFET width, the falling output was still slower than inv_1's at
both loads. At 0.68 um it was faster by less than 0.1 ps into 5 fF, a
margin that any change of wiring could take away.

The pFET follows the data ratio, which the sizing study chose for the least
mean delay, rather than the kit's ratio of about 1.5. So SI_INV_X1's rising
output is well ahead of inv_1's, while the falling output only just keeps
level with it.

Bench
-----

Each cell drives a load capacitor of 5 fF and one of 20 fF from the output
Y. The input A is a straight ramp from 0 to VDD in 62.5 ps starting at
200 ps, and back to 0 in 62.5 ps starting at 1.2 ns. The delay of the
falling output runs from the rising input at 50 % of VDD to the output at
50 % of VDD, and the delay of the rising output from the falling input in
the same way.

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
       the rising input, divided by VDD

The input capacitance so read includes the charge that the rising input
couples through the gate to the falling output. It is a switching figure,
not the Liberty pin capacitance, which comes with the characterisation.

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
     - two ngspice sessions with one thread each, the comparison deck and
       the second simulation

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
     - both delays of SI_INV_X1 into 20 fF against a deck of that point
       alone, whose delays the bench takes from the written waveforms by
       linear interpolation at 50 % of VDD, each output edge after its own
       input edge
     - 1 %
   * - Hand calculation of the energy
     - the step in supply energy from 5 to 20 fF against 15 fF times
       VDD^2, for each cell
     - 3 %
   * - Input-charge reading
     - the input capacitance read on a plain 2 fF capacitor with its own
       source, in the comparison deck
     - 0.5 %

The falling and rising delays differ by more than half, so a swapped edge or
a factor of 2 fails the second simulation. Supply energy read over half a
cycle would miss the load's charge and fail the hand calculation. The
input-charge check tests the reading, not the cell.

A missing netlist, an ngspice that fails or prints nothing, a value that is
missing, printed twice or with fewer than 12 significant digits, an output
that never crosses 50 % of VDD, and a supply that takes charge back over the
cycle each stop the run with an error that names the cell, the load and,
for a delay, the output edge. ``tests/test_drive.tcl`` holds a case of each.

Running
-------

``make drive`` extracts both cells with ``signoff extract`` into
``build/drive/extracted`` and runs ``tclsh benches/drive.tcl
build/drive/extracted build/drive``. It takes about 2 s on two cores.
``make drive-check`` compares the table that the bench writes with
``doc/drive_table.rst``, and ``make test`` runs it, so that a change of the
inverter's layout or of the bench that changes a figure fails CI until the
table is made again.

.. list-table:: Outputs in build/drive
   :header-rows: 1

   * - File
     - Contents
   * - ``drive_table.rst``
     - the tables below, copied to ``doc/drive_table.rst``
   * - ``main/``
     - comparison deck, ``.spiceinit`` and ngspice log
   * - ``second/``
     - deck of the second simulation, its waveform and ngspice log

Results
-------

.. include:: drive_table.rst

SI_INV_X1 is no slower than inv_1 at all four points. It pays for that with
18 % more input capacitance, and with 1.2 fJ more supply energy per cycle
into 5 fF and 1.4 fJ more into 20 fF, 5.5 % and 1.9 % of inv_1's. Its area
is 1.5 times the kit's, since the row is 1.5 times as high.
