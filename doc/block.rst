Routed block
============

The block ``cdc_gray`` shows that the cells abut, route and pass the kit's
rule decks in a real layout. In its present form it holds the nine cells
drawn so far. The Gray-coded bits of a 32.768 kHz counter in the always-on
domain arrive on ports and cross into a 200 MHz core domain through one
SI_SYNC2R_X1 each, and a ready level of the always-on domain crosses
through an SI_SYNC2_X1. The counter itself, the other synchronisers and the
clock gate join the block once they are drawn
(``unbuilt:block:every_cell``).

Design
------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk_core``
     - input
     - core clock, 200 MHz
   * - ``rst_core_n``
     - input
     - active-low reset of the synchronisers, timed in the core domain
   * - ``gray_aon[3:0]``
     - input
     - Gray-coded count from the always-on domain, asynchronous to
       ``clk_core``
   * - ``ready_aon``
     - input
     - ready level from the always-on domain, asynchronous to ``clk_core``
   * - ``gray_core[3:0]``
     - output
     - the count after two core stages, each bit driven by an SI_BUF_X2
   * - ``gray_core_top_n``
     - output
     - the complement of the top synchronised bit, from an SI_INV_X1
   * - ``ready_core_n``
     - output
     - the complement of the synchronised ready level, from an SI_INV_X2
   * - ``ready_core``
     - output
     - the synchronised ready level, driven again by an SI_INV_X4 from
       ``ready_core_n``
   * - ``block_id[1:0]``
     - output
     - the constant 01, from the HI and LO outputs of one SI_TIEHL

The RTL in ``block/rtl/cdc_gray.v`` instantiates every cell it uses: the
synchronisers, the output buffers, the three inverters and the tie cell.
The ready level needs no reset, since every core edge samples it and it is
valid two edges after power-up, so it crosses through SI_SYNC2_X1. The
inverters drive outputs, the X1 and X2 a port each and the X4 the second
port of the ready pair, whose load the block's user sets. The flow keeps the
instantiated cells as written: ``block/config.mk`` turns off the splitting of tie cells,
the port buffers and the buffer removal of timing-driven placement. Clock
tree synthesis adds SI_BUF_X2 clock buffers, the tap step adds SI_TAP and
the last step fills the rows with SI_FILL1, so the block holds every row
cell of the library.

Platform
--------

The folder ``block/platform`` is an OpenROAD-flow-scripts platform written
for the ``unitsync`` row. It reads the committed LEF views, the committed tt
Liberty file and the GDS that ``make layout`` draws, and refers to the
kit's own files where they lie.

.. list-table::
   :header-rows: 1

   * - File
     - Content
   * - ``config.mk``
     - the kit's technology LEF (``sky130_fd_sc_hd__nom.tlef``) with the
       site LEF ``lef/unitsync.lef`` and the cell LEFs, the tie, buffer,
       tap and filler cells, the routing layers met1 to met5, and the kit
       platform's extraction rules and KLayout technology
   * - ``make_tracks.tcl``
     - li1 and met2 tracks on the site grid and met1 tracks on the row's
       0.34 um pitch, all read from ``tech/rules.tcl``, with met3 to met5 at
       multiples of those pitches
   * - ``tapcell.tcl``
     - SI_TAP placed by ``tapcell -distance 14``, which puts a tap every
       27.6 um along a row, with the taps of neighbouring rows half that
       distance aside, so that every cell lies within 15 um of a tap along
       its wells
   * - ``pdn.tcl``
     - met1 rails of the template's width along every row, met4 and met5
       straps, and block pins on met5
   * - ``setRC.tcl``
     - the kit platform's layer and via resistance and capacitance, sourced
       where they lie, since the row changes no wire

Constraints
-----------

``block/constraints.sdc`` defines ``clk_core`` at 5 ns on its port and
``clk_aon`` at 30517.578 ns as a virtual clock for the counter bits and
the ready level. Each path from ``gray_aon`` into a synchroniser's D pin is
bound by
``set_max_delay -ignore_clock_latency`` of one core period, so that the
bits of one count arrive within one core cycle of each other and the word
read in the core domain is off by at most one count. The path from
``ready_aon`` into SI_SYNC2_X1's D pin takes the same bound of its own. The
same paths carry
``set_false_path -hold``, since a synchroniser's first stage is built to
resolve any sampling, however close to the clock edge. OpenSTA does not
know ``-datapath_only`` (design review, finding 8), so ``-ignore_clock_latency``
stands in its place.

Checks
------

signoff's ``routed`` check reads the final database and GDS. It requires
every row cell with devices to be in the block with the layout just drawn,
runs Magic's and KLayout's rule decks over the flat GDS and compares Magic's
extraction with a netlist built from the database and the cells'
schematics. It judges neither timing nor antennas nor tap distances, so
``make block-check`` stands in for two of them.

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
     - Method
   * - Tap distance
     - 15 um
     - for every cell but taps and fillers, the farthest point of its lower
       and upper edge from the nearest tap on the same rail, since rows that
       meet at a rail share the well under it
   * - Setup and hold slack
     - at least 0
     - OpenSTA on the routed database with the flow's parasitics, with the
       tt and ss 125 C Liberty files as two corners and the clock tree
       propagated
   * - Crossings
     - one core period
     - each ``gray_aon`` bit and ``ready_aon`` reaches a synchroniser
       through a path that a max delay binds, no longer than one core
       period, with no hold check

Antennas, IR drop and the block's power are not judged. The flow's router
reports no antenna violation, and power comes with the full block
(``unbuilt:report:power``).

Results
-------

The figures below come from ``make block`` and ``make block-check`` run
on eight cores with the nine cells of this change.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Die
     - 49.40 by 49.40 um
   * - Core
     - 40.94 by 40.80 um, ten rows of 89 sites
   * - Instances
     - 4 SI_SYNC2R_X1, 1 SI_SYNC2_X1, 7 SI_BUF_X2 (3 in the clock tree),
       1 SI_INV_X1, 1 SI_INV_X2, 2 SI_INV_X4 (one a load that clock tree
       synthesis adds to balance the tree), 1 SI_TIEHL, 12 SI_TAP,
       581 SI_FILL1
   * - Cell area without fillers
     - 580 um2, 35 % of the core
   * - Routed wire
     - 364 um on met1 to met3, no antenna violation
   * - Farthest cell from a tap
     - 13.340 um
   * - Worst setup slack
     - 2.652 ns
   * - Worst hold slack
     - 0.528 ns
   * - Crossing slack
     - 4.747 ns at the least, against a required time of 4.779 ns
   * - Flow time
     - 104 s of wall time and 3.5 core-minutes
