Clock energy against the kit flop
=================================

A two-stage crossing built from the kit takes two sky130_fd_sc_hd__dfrtp_1
flops, where this library takes one SI_SYNC2R_X1. The clock energy report
compares what the clock pin of each costs per cycle while D is held, from
the Liberty files alone. It runs no simulation.

Method
------

The energy of one clock cycle is the ``rise_power`` plus the
``fall_power`` of the internal_power group of the CLK pin, read at an input
slew of 40 ps. That is the second index point of the library's own tables.
The kit's index has no point at 40 ps, so its value is interpolated
linearly in the slew between the two index points on either side, as a
timing tool reads a table of one variable. A slew outside a table's index
stops the report.

.. list-table:: Sources per corner
   :header-rows: 1

   * - Corner of the library
     - SI_SYNC2R_X1
     - sky130_fd_sc_hd__dfrtp_1
   * - tt_025C_1v80
     - ``lib/sitesync__tt_025C_1v80.lib``
     - the kit's sky130_fd_sc_hd Liberty at tt_025C_1v80
   * - ss_125C_1v60
     - ``lib/sitesync__ss_125C_1v60.lib``
     - the kit's sky130_fd_sc_hd Liberty at ss_100C_1v60

The kit has no ss corner at 125 C, so its ss corner at 100 C and the same
1.60 V stands in for ss_125C_1v60.

Liberty gives internal energy in the capacitive load unit times the square
of the voltage unit, as OpenSTA reads it, and the index in the time unit.
The report takes all three units from each library's header and converts
every figure to joules and seconds before it adds or compares. Both
libraries are in pF, V and ns today, so their tables are in pJ.

The library's CLK energy comes from the slots of the sequence run in which
the clock edge is the only change (Characterisation, Synchroniser), so D
is held, and it is given in one group without a ``when``. The kit also
gives its CLK pin one group without a ``when``. Where a library gives the
CLK pin two groups instead, with ``when`` of D low and D high, the report
takes the mean of the two. Any other condition, a missing group or table,
a missing unit and a number that does not read stop the report with an
error that names the file, the cell and the table.

Running
-------

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``make clock-energy``
     - runs ``tclsh benches/clock_energy.tcl`` on the committed Liberty
       files and the kit's, prints the table and the ``when`` of the groups
       read, writes ``build/clock_energy/clock_energy_table.rst`` and copies
       it to ``doc/clock_energy_table.rst``
   * - ``make clock-energy-check``
     - writes the same table and compares it with
       ``doc/clock_energy_table.rst``

``make test`` runs ``make clock-energy-check``, so a new committed Liberty
file must come with its table. The report takes under a second.

Results
-------

.. include:: clock_energy_table.rst

SI_SYNC2R_X1's clock costs about twice what two kit flops cost. Each of
its two phases carries about 10 fF of wiring across the cell's 22 um
(Cells, SI_SYNC2R_X1), and the clock buffer drives both from CLK through
paths of their own. With the phases driven one from the other, as first
drawn, the cell took 169.7 fJ per cycle at tt from the same report.
