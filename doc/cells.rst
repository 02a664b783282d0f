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
   * - SI_INV_X2
     - Y = !A
     - 3
     - 5.630
     - sky130_fd_sc_hd__inv_2
     - 3.754
   * - SI_INV_X4
     - Y = !A
     - 5
     - 9.384
     - sky130_fd_sc_hd__inv_4
     - 6.256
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
   * - SI_SYNC2_X1
     - Q = D after two rising edges of CLK
     - 43
     - 80.702
     - two sky130_fd_sc_hd__dfxtp_1
     - 40.038
   * - SI_SYNC2R_X1
     - Q = D after two rising edges of CLK, cleared while RN is low
     - 48
     - 90.086
     - two sky130_fd_sc_hd__dfrtp_1
     - 50.048

The areas are the ``area_um2`` figures of signoff's lvs check in
``make test``, and the kit's areas come from the SIZE of its LEF views.
SI_SYNC2R_X1 takes 1.80 times the area of the two kit flops that a plain
two-flop synchroniser would use. A
sitesync cell is 1.5 times as high as a kit cell of the same number of
sites, since its row is 4.08 um high against the kit's 2.72 um. The three
inverters take as many sites as the kit's inverters of the same drive, and
the tie cell and the buffer one and two more sites than the kit's. The tie
cell holds two transistors whose gates cross over, where the kit's conb_1 uses
two poly resistors, and the buffer's output stage takes the clock ratio of
the sizing study.

SI_INV_X1's, SI_INV_X2's and SI_INV_X4's delay, input capacitance and
energy against inv_1, inv_2 and inv_4 are in Inverters against the kit's.
Every cell's delays, constraints, pin capacitances, energies and leakage at
both CI corners are in the Liberty files, described in Characterisation.
The constraints and the first master's tau and window are measured once
for each first-stage variant, SI_STAGE_R for the cells with reset and
SI_STAGE for those without (Characterisation, First-stage variants). Each
synchroniser's constraint tables are its variant's, shifted by the
difference between the cell's clock insertion delay, from CLK to clkp at
50 % on a rising edge, and the variant's.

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
     - SI_INV_X1, SI_INV_X2, SI_INV_X4, SI_BUF_X2
     - li1 pin on the site and track grid
   * - Y, X
     - output
     - SI_INV_X1, SI_INV_X2, SI_INV_X4 (Y), SI_BUF_X2 (X)
     - li1 pin on the site and track grid
   * - HI, LO
     - output
     - SI_TIEHL
     - li1 pin on the site and track grid
   * - CLK, D
     - input
     - SI_SYNC2_X1, SI_SYNC2R_X1
     - li1 pin on the site and track grid
   * - RN
     - input
     - SI_SYNC2R_X1
     - li1 pin on the site and track grid, joined to its met1 track
   * - Q
     - output
     - SI_SYNC2_X1, SI_SYNC2R_X1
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
5 nm grid. SI_INV_X1's nFET is the data cells' X1 unit, the rule
``data_nfet_width``, sized so that the cell is no slower than inv_1.
SI_INV_X2 and SI_INV_X4 are two and four fingers of that pair. The
clock and tie cells keep the minimum nFET width.

.. list-table::
   :header-rows: 1

   * - Cell
     - nFET
     - pFET (pfet_01v8_hvt)
   * - SI_INV_X1
     - 0.70
     - 1.33
   * - SI_INV_X2
     - 2 x 0.70
     - 2 x 1.33
   * - SI_INV_X4
     - 4 x 0.70
     - 4 x 1.33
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

SI_INV_X2 and SI_INV_X4 are drawn by the inverter procedure
``draw_inverter`` in ``layout/procs.tcl`` with a finger count, and their
schematics give the pair with m=2 and m=4. The fingers stand in one strip
whose columns alternate source and drain and end in a source at both
sides, so that each drain serves two fingers. The strip starts at the
diffusion's edge margin, which keeps the cells to the fewest sites and
puts the first drain on the site grid under Y. Each drain is strapped in
li1 from its nFET to its pFET contacts, and in SI_INV_X4 an li1 line at
y = 2.085 um joins the two drains. The gates meet in a poly bar on the
track at y = 1.53 um. Its pad sits one li1 pitch right of the first drain,
since a pad over the next source would bring its nitride cut within
0.27 um of a flipped neighbour's. A lies at (1.15, 1.53) and Y at
(0.69, 1.87), so the two pins change places against SI_INV_X1's.

SI_SYNC2R_X1
------------

SI_SYNC2R_X1 is a two-stage synchroniser with an active-low asynchronous
reset. Each stage is a master-slave flop clocked on the rising edge of CLK,
and Q follows the second stage, so a level on D reaches Q at the second
rising edge. While RN is low both stages hold 0 and Q is 0 at once,
whatever CLK does. One clock buffer inside the cell drives both stages, so
the stages see no skew from the routed clock.

The cell is drawn left to right as the clock buffer, the input inverter,
the first stage, the second stage and the output inverter. The schematic ``cells/SI_SYNC2R_X1.cdl``
uses the two stage subcircuits ``SI_LOOP_STAGE_R`` and ``SI_LAST_STAGE_R``,
which differ only in their device kinds, and the layout draws both with the
one procedure ``draw_sync_stage`` in ``layout/procs.tcl``. SI_SYNC3R_X1 and
SI_DFFHR_X1 are to reuse both.

.. list-table:: Nets
   :header-rows: 1

   * - Net
     - Meaning
   * - clkn, clkp
     - the inverted and the buffered clock
   * - clkq
     - the feed inverter's output, which drives the clkp driver
   * - db
     - the input inverter's output, which the first stage's writing gate reads
   * - m1, m1b
     - the first stage's master pair; m1 follows D while CLK is low
   * - q1, q1b
     - the first stage's slave pair; q1 follows m1 while CLK is high and is the
       stage's output
   * - m2, m2b, q2, q2b
     - the same pairs of the second stage
   * - x1_fm, x1_fs, x2_fm, x2_fs, x1_wp, x1_wn, x2_wp, x2_wn
     - each latch's inverter output, between the inverter and the gate that
       closes the loop, and the inner nodes of each writing gate, named after
       the stage instances of the schematic

All but db and the last row are labelled in the layout's top cell, so that they
keep their names in the extracted netlist, also under a layout fault.

Latches
~~~~~~~

Every latch of the cell holds the same loop. The storage node drives a
NAND2 with RN, whose output is the complementary node, and an inverter of
that node is switched back onto the storage node by a transmission gate
while the latch holds. A low RN forces the NAND output high, which clears
the storage node through the inverter. Every latch is written by a
clocked inverter, so that no storage node drives anything but gates. The
first stage's master takes D through an input inverter and its clocked
inverter, so that m1 follows D and D's driver never sits on a storage
node. The second stage's master is written from q1b, so that m2 follows
q1. Each slave is written on a high clock from its master's complementary
node. A transmission gate from one latch into the next would hang the
next latch's load on a balanced node, and the next master's loop would
pull the holding node while the two clock phases overlap.

.. list-table:: Devices of one stage (width in um, length 0.15 um)
   :header-rows: 1

   * - Device
     - Nets
     - SI_LOOP_STAGE_R
     - SI_LAST_STAGE_R
   * - writing gate
     - clocked inverter from the stage's input to m, series pFETs on the
       input and clkp, series nFETs on clkn and the input
     - nfet_01v8 0.64, pfet_01v8_hvt 1.00
     - nfet_01v8 0.42, pfet_01v8_hvt 0.42
   * - holding gates
     - inverter output to m or q
     - nfet_01v8_lvt 0.42, pfet_01v8 0.42
     - nfet_01v8 0.42, pfet_01v8_hvt 0.42
   * - inverters
     - mb to its output, qb to its output
     - nfet_01v8_lvt 0.84, pfet_01v8 1.00
     - nfet_01v8 0.84, pfet_01v8_hvt 1.00
   * - NAND2 storage inputs
     - m or q to mb or qb
     - nfet_01v8_lvt 0.84, pfet_01v8 1.00
     - nfet_01v8 0.84, pfet_01v8_hvt 1.00
   * - NAND2 reset inputs
     - RN, series nFET and parallel pFET
     - nfet_01v8_lvt 0.84, pfet_01v8_hvt 0.42
     - nfet_01v8 0.84, pfet_01v8_hvt 0.42
   * - slave's clocked inverter
     - mb to q, series pFETs on mb and clkn, series nFETs on clkp and mb
     - nfet_01v8 0.50, pfet_01v8_hvt 0.60
     - the same

The first stage keeps both of its storage loops in the loop pair, and the
second stage, the last, keeps both in the default pair, as the plan's device
rule asks. The widths of 0.84 and 1.00 um came from a short sweep of one
held master latch in its schematic, with 1 fF of wiring on each node, at tt and ss
-40 C. The sweep is not part of the project and its figures are not kept.
Wider loop nFETs lowered tau up to 0.84 um and pFETs up to about 1.00 um,
beyond which the gain was a few per cent, and the holding gate's width moved
tau by less than 3 %, so that gate stays at 0.42 um. The last stage takes
the same widths, and among the default-pair widths that the sweep ran, the
0.84 um nFET gave the lowest tau at ss -40 C.

In each NAND the reset nFET sits between the output and the
storage input's nFET, whose source is on VGND, and is as wide as it, so that
the reset device adds no source resistance under the gain of the loop. The
parallel reset pFET is a default device outside the hvtp opening, and its
drain adds to the complementary node.

The input inverter, of a 0.42 um nFET and a 0.64 um pFET, keeps D's pin
small. The first stage's writing gate is wider than the second's, since the
first master's window depends on how fast m1 is written, while the second
stage's window does not count towards the MTBF.

The clock buffer drives each phase from CLK through its own path, so that
clkn and clkp switch together at the rising edge where the master samples.
clkn comes from one inverter. clkp comes from a feed inverter, whose
output clkq drives only the clkp driver, and the driver. The two paths
are sized for their own loads, about 10 fF of wiring on each phase in the
extracted cell, so that clkp's extra inverter is matched by clkn's heavier
load. With clkp driven from clkn, as first drawn, clkp rose about 80 ps
after clkn fell at tt, and while only the pFETs of the writing and holding
gates conducted the master sampled D over a smeared aperture on the rising
data edge (Metastability, Results).

.. list-table:: Clock buffer (width in um, length 0.15 um)
   :header-rows: 1

   * - Inverter
     - Input, output
     - nfet_01v8
     - pfet_01v8_hvt
   * - clkn inverter
     - CLK, clkn
     - 0.64
     - 2 x 1.555
   * - feed
     - CLK, clkq
     - 0.84
     - 2 x 1.555
   * - driver
     - clkq, clkp
     - 0.84
     - 3 x 1.555

The clkn and clkp tracks above the devices are two tracks apart, so that
the two phases, which now switch in opposite directions at the same time,
do not couple along the whole cell. Below the devices they stay on
neighbouring tracks. The 10-90 % times and the gap between the phases'
50 % points at both CI corners are in the table below.

.. include:: clock_phase_table.rst

The output inverter of 0.65 and 1.235 um, at the data ratio, drives Q from q2b
and is drawn by the same procedure as SI_INV_X1.

The first stage's tau, estimated from the schematic beside the kit flop's,
is in the Schematic tau estimate, and every latch's tau and the window,
measured on the extracted cell, are in Metastability.

Layout
~~~~~~

Each stage is drawn as one row of nFET strips and one of pFET strips. The
master latch is drawn mirrored, so that its holding gate ends at the m
contact. The slave's strip begins with the clocked inverter's rail
contact, its mb gate, the uncontacted node of the stack and its clocked
gate at the q contact, followed by the slave's holding gate. The master's
writing gate has the same form and stands left of the master on its own
diffusion. In the first stage the input inverter shares that gate's rail
column, and its output reaches the writing gate's input pad on li1 along
the upper pad track, where q1b also reaches the second stage's. mb reaches the
clocked inverter's gate on met1 from the master inverter's pad, since the
F and m straps block li1 there. Each latch's lvt gates lie in
one lvtn island and its plain pFETs in one opening of the hvtp band. m and
q reach the NAND gates that read them along the storage track. The reset
track joins every reset gate to RN, and the two clock phases run below and
above the devices (Row template, Tracks of sequential cells).

The clock buffer's three inverters stand in one pFET strip, the clkn
inverter, the feed and the driver from left to right, and share their rail
columns. CLK reaches one poly bar, over the gates of the clkn inverter and
the feed, at a pad on the leftmost rail column, which keeps the nitride
cut of a flipped neighbour's pad at its spacing. clkq reaches the driver's
bar at its outer gate, a pFET finger with no nFET below it, on a short
met1 just above the bar. Every pFET finger of the buffer has one width,
since a narrower gate beside a shared contact would come within the
poly-to-diffusion spacing of the wider diffusion.

.. list-table:: Wiring capacitance of the storage nodes (fF)
   :header-rows: 1

   * - m1
     - m1b
     - q1
     - q1b
     - m2
     - m2b
   * - 2.14
     - 1.88
     - 1.41
     - 1.60
     - 2.13
     - 1.88

These are the sums of the wiring capacitors on each net in the netlist that
``signoff extract signoff/sitesync.toml SI_SYNC2R_X1`` writes, whose total
of 44.52 fF is signoff's ``SI_SYNC2R_X1.wiring_fF``. The met1 route that
takes mb to the slave's clocked inverter adds about 0.7 fF to m1b and
m2b, and the li1 wire that takes q1b to the second stage's writing gate
adds to q1b.

Checks
~~~~~~

signoff's drc, abutment, lvs, pex, lef, original and logic checks pass for
the cell in ``make test``. The logic check drives the cell through the
sequences it takes from the Verilog model, so the cell needs no vectors. The fault ``sync2r_reset_cut`` cuts the reset track
between the two stages. signoff's lvs check and its logic check, which
sees Q stay high while RN is low, both catch it.

SI_SYNC2_X1
-----------

SI_SYNC2_X1 is the two-stage synchroniser without reset, with the pins CLK,
D and Q. It has the clock buffer, the input inverter, the output inverter,
the nets and the labels m1, m1b, q1, q1b, m2, m2b, q2 and q2b of
SI_SYNC2R_X1, and this section gives only what differs. The schematic
``cells/SI_SYNC2_X1.cdl`` uses the stage subcircuits ``SI_LOOP_STAGE`` and
``SI_LAST_STAGE``, and the layout draws both with ``draw_sync_stage`` with
its reset off.

Each latch's NAND2 becomes an inverter from the storage node to the
complementary node, so that the loop is two inverters closed by the
transmission gate. The reset series nFET, the parallel reset pFET and
their contacts to the reset track go. The inverter in the NAND's place
keeps the widths and device kinds of the NAND2 storage inputs in the table
of SI_SYNC2R_X1, and its devices keep the names MNMNAND, MPMNAND, MNSNAND
and MPSNAND, so that the fault ``loop_min_width`` patches the same names in
the stages with and without reset. The loop stage keeps pfet_01v8 and
nfet_01v8_lvt in the storage loops of both its master and slave latches,
and the last stage keeps the default pair, as the plan's device rule
asks.

Layout
~~~~~~

Each latch is 0.51 um narrower than in SI_SYNC2R_X1. The output contact
of the inverter in the NAND's place stands 0.34 um from its gate, in one
column for both rows, which is the least that keeps its li1 at spacing from
that gate's pad on the storage track. With no reset gates, the cell draws
no met1 on the reset track. The first stage follows the clock
buffer at the diffusion spacing, since no RN pin stands between them. D's
pin sits on the site grid at the end of a short li1 line to the right of
the input gate's pad. A pin on the pad itself would push both stages onto
the site grid and cost a 44th site.
