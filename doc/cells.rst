Cells
=====

This page describes the cells that are drawn today. Each has a Magic Tcl
script in ``layout/``, a hand-written CDL schematic in ``cells/``, a Verilog
model in ``verilog/`` and a committed LEF view in ``lef/``. Widths are given
in sites of 0.46 um, and every cell is 4.08 um high.

Cell list
---------

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Sites
     - Area (um2)
     - Kit cell
     - Kit area (um2)
   * - SI_INV_X1
     - Y = !A
     - 3
     - 5.630
     - sky130_fd_sc_hd__inv_1
     - 3.754
   * - SI_BUF_X2
     - X = A, for data and clock trees
     - 6
     - 11.261
     - sky130_fd_sc_hd__clkbuf_2
     - 5.005
   * - SI_TIEHL
     - HI = 1, LO = 0
     - 4
     - 7.507
     - sky130_fd_sc_hd__conb_1
     - 3.754
   * - SI_TAP
     - ties the nwell to VPWR and the substrate to VGND
     - 1
     - 1.877
     - sky130_fd_sc_hd__tapvpwrvgnd_1
     - 1.251
   * - SI_FILL1
     - rails and wells only
     - 1
     - 1.877
     - sky130_fd_sc_hd__fill_1
     - 1.251

The areas are the ``area_um2`` figures of signoff's lvs check in
``make test``, and the kit's areas come from the SIZE of its LEF views. A
sitesync cell is 1.5 times as high as a kit cell of the same number of
sites, since its row is 4.08 um high against the kit's 2.72 um. The tie
cell and the buffer need one and two more sites than the kit's. The tie cell
holds two transistors whose gates cross over, where the kit's conb_1 uses
two poly resistors, and the buffer's output stage takes the clock ratio of
the sizing study.

Delay and energy against the kit's cells come with the Liberty files.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Cells
     - Layer
   * - A
     - input
     - SI_INV_X1, SI_BUF_X2
     - li1 pin on the site and track grid
   * - Y, X
     - output
     - SI_INV_X1 (Y), SI_BUF_X2 (X)
     - li1 pin on the site and track grid
   * - HI, LO
     - output
     - SI_TIEHL
     - li1 pin on the site and track grid
   * - VPWR, VGND
     - inout
     - every cell
     - met1 rail, with an abutment shape
   * - VPB, VNB
     - inout
     - every cell but SI_TAP
     - nwell and pwell labels

SI_TAP has no VPB or VNB ports, because it ties the wells to the rails
inside the cell, as the kit's tap does. The schematic port order is the
order of the LEF pins.

Devices
-------

Every device is 0.15 um long. The pFET widths follow the ratios of the
sizing study, a data ratio of 1.9 and a clock ratio of 3.7, rounded to the
5 nm grid.

.. list-table::
   :header-rows: 1

   * - Cell
     - nFET
     - pFET (pfet_01v8_hvt)
   * - SI_INV_X1
     - 0.42
     - 0.80
   * - SI_BUF_X2, input stage
     - 0.42
     - 1.555
   * - SI_BUF_X2, output stage
     - 2 x 0.42
     - 2 x 1.555
   * - SI_TIEHL
     - 0.42, gate on HI, drain on LO
     - 0.42, gate on LO, drain on HI

In SI_TIEHL the nFET pulls LO down while HI holds its gate high, and the
pFET pulls HI up while LO holds its gate low. The only DC solution of the
pair is HI at VPWR and LO at VGND, and no output is a gate or a diffusion
tied straight to a rail.

SI_BUF_X2 joins the gates of its output stage by a poly bar between the
nFET and pFET rows. The input stage's drains reach the bar through an li1
strap and one poly contact.
