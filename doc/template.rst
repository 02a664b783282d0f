Row template
============

Every sitesync cell sits on the ``unitsync`` site, 0.46 um wide and 4.08 um
high, which gives twelve met1 tracks of 0.34 um per row. Cell widths are whole
numbers of sites. All geometry below is held once in ``tech/rules.tcl``, which
the cell scripts, the site writer ``tech/site.tcl`` and the block flow read.
Lengths are in um.

Rows and rails
--------------

.. list-table::
   :header-rows: 1

   * - Feature
     - Geometry
   * - Ground rail VGND
     - met1, 0.48 wide, centred on y = 0, over the full cell width
   * - Power rail VPWR
     - met1, 0.48 wide, centred on y = 4.08
   * - Rail straps
     - li1, 0.17 wide, under each rail, with an mcon at every site centre
   * - Signal pins
     - li1, 0.17 by 0.17, centred on x = 0.23 + 0.46 k and y = 0.17 + 0.34 j
   * - Pin tracks
     - j = 1 to 10, from y = 0.51 to 3.57. The tracks under the rails are
       refused.

The pin procedure ``pin`` in ``layout/procs.tcl`` stops the cell script with
an error that names the cell, the pin and the coordinate when a pin is off
the site grid, off the track grid, under a rail or outside the cell. signoff
does not judge the pin grid, so this procedure is its only guard.

Wells and implants
------------------

.. list-table::
   :header-rows: 1

   * - Layer
     - Extent in every logic cell
     - Extent in SI_TAP
   * - nwell
     - from y = 1.90 to 0.19 past the top, and 0.19 past both sides
     - the same
   * - nsdm
     - full width, y = 0.19 to 1.90
     - full width, y = 1.52 to 3.89
   * - psdm
     - full width, y = 1.90 to 3.89
     - full width, y = 0.19 to 1.52
   * - hvtp
     - full width, from y = 1.90 to 0.19 past the top
     - the same
   * - areaid.standardc (81/4)
     - exactly the cell outline
     - the same

The select implants stop 0.19 short of each rail, so implants of rows that
share a rail stay 0.38 apart. The tap's implant edge lies 0.38 below the
logic cells' edge, so that no two implants of neighbouring cells meet corner
to corner in any pair or flip. The hvtp band reaches past the top edge like
the nwell, so that an hvtp opening 0.19 from the top still leaves 0.38 of
hvtp above it in a lone cell.

The storage loops of a synchroniser use other threshold layers, an lvtn
island over the loop nFETs and an opening in the hvtp band over the loop
pFETs. These stay at least 0.38 from the left and right edges and 0.19 from
the top and bottom edges. Each cell script checks these margins against the
lvtn spacing and the hvtp width when it loads the rule table, and checks
every island and opening against the cell's edges when it finishes the cell.

The rule table holds the kit's threshold distances as Magic's rule deck
states them, between gates: 0.36 from an lvt gate to any other gate
(lvtn.3a), 0.415 along a shared diffusion (lvtn.3b), 0.74 from an lvt gate
to an hvt gate (lvtn.9) and 0.36 from a plain pFET gate to an hvt one
(hvtp.4). The stage procedure checks every pair of its gates against them.
The island is drawn 0.18 around its lvt gates (lvtn.4b) and the opening 0.18
around its plain pFET gates, so that the layers themselves keep the kit's
layer distances of 0.18, 0.235, 0.38 and 0.18. The opening cuts the hvtp band
from its lower edge up to 0.19 below the top edge, which leaves 0.38 of hvtp
above it in a lone cell.

Devices
-------

nFETs stand with their diffusion from y = 0.40 upwards, and pFETs with their
diffusion ending at y = 3.68. A pFET wider than the band from y = 2.10 to
3.68 is split into fingers. Gates are 0.15 long. Contacted gates stand on a
pitch of 0.43.

.. list-table::
   :header-rows: 1

   * - Device
     - Use
   * - sky130_fd_pr__nfet_01v8
     - every nFET off a regeneration loop, 0.42 and up
   * - sky130_fd_pr__pfet_01v8_hvt
     - every pFET off a regeneration loop, 0.42 and up
   * - sky130_fd_pr__special_nfet_01v8
     - nFETs from 0.36 to 0.42 inside areaid.standardc
   * - sky130_fd_pr__pfet_01v8, sky130_fd_pr__nfet_01v8_lvt
     - the storage loops of every synchroniser stage but the last, 0.42 and up

Tracks of sequential cells
--------------------------

The synchronisers share one plan of met1 tracks and pad heights, held in the
rule table. Transmission gates and clocked inverters have split clock
gates, with the nFET's pad at y = 1.53 and the pFET's at 2.21, and an li1
line over each device reaches a clock track. Both clock phases therefore
run below and above the devices. Above the devices one free track stands
between them, since they switch in opposite directions at the same time.

.. list-table::
   :header-rows: 1

   * - y
     - Layer
     - Use
   * - 0.51 and 2.89
     - met1
     - clkn, the inverted clock
   * - 0.85 and 3.57
     - met1
     - clkp, the buffered clock
   * - 1.19
     - met1
     - RN along the cell, and the RN pin
   * - 1.53
     - met1 and poly pads
     - storage nodes from their contacts to the NAND gates that read them,
       nFET gate pads, the clock buffer's gate pads and the CLK and D pins
   * - 1.87
     - li1
     - the Q pin
   * - 2.21
     - li1 and poly pads
     - each latch's NAND output to its inverter's gate, each stage's input
       to its writing gate, pFET gate pads

Taps
----

No cell but SI_TAP ties a well. SI_TAP ties the nwell to VPWR and the
substrate to VGND, and a tap must stand within 15 um of every cell of a row.
The rule ``tap_distance_max`` holds that distance, and ``make block-check``
measures it in the routed block along the wells under each cell's rails
(Routed block, Checks).

Building the views
------------------

``make`` runs each cell script ``layout/CELL.tcl`` in Magic, in its own folder
under ``build/layout``. The script draws the cell, checks it with Magic's DRC,
and writes ``build/gds/CELL.gds`` and ``build/lef/CELL.lef``. signoff judges
that GDS, because the implant mask hints of the drawing session are not kept
in a saved ``.mag``. The LEF views and the site LEF ``lef/unitsync.lef`` are
committed, and signoff's ``rebuilt`` check compares them with the ones just
built.
