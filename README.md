# sitesync

sitesync is a standard-cell library for the SkyWater SKY130 process on its own
12-track row, 4.08 um high with a site of 0.46 um (`unitsync`). It serves the
crossings between slow always-on domains and fast core domains from -40 to
125 C. Its central cells are synchronisers whose metastability time constant
and window are published in Liberty, a hardened flip-flop and a glitch-free
latch-based clock gate. Around them stand the inverters, a clock buffer, a tie
cell, a tap and a filler.

Every cell is drawn by a Magic Tcl script from one rule table
(`tech/rules.tcl`), has a hand-written CDL schematic and a Verilog model, and
is characterised by the project's own ngspice runs on the extracted netlist.
The cells drawn so far are SI_INV_X1, SI_INV_X2, SI_INV_X4, SI_BUF_X2,
SI_TIEHL, SI_TAP, SI_FILL1, SI_SYNC2_X1 and SI_SYNC2R_X1. The reference
manual is in `doc/`.

## Commands

On a fresh machine `make` and `make test` do all the set-up themselves. Both
start with `make deps`, which installs the Debian packages that the project
uses where they are missing and checks everything else it needs (Tools). The
process kit, OpenROAD-flow-scripts and `signoff` belong to the machine, and
`make deps` only checks that they are there.

| Command | What it does |
|---|---|
| `make deps` | installs the missing Debian packages among tcl8.6, tcllib, make, patch, diffutils, rsync, git, time, python3-numpy and python3-pytest (as root, else it names them and stops), then checks the tools on `PATH`, the kit's files under `$PDK_ROOT`, the flow under `$FLOW_HOME` and that the interpreter imports numpy and pytest; it stops with a message that names the first thing missing, and once it passes it leaves `build/deps.stamp` and is not run again |
| `make` | draws every cell, writes its GDS and LEF into `build/`, characterises it, copies the LEF views, the Liberty files and the Verilog models to `lef/`, `lib/` and `verilog/`, and routes the block |
| `make test` | runs the project's own tests, `make metastability`, `make window-check`, `make clock-energy-check`, `make drive-check`, `make liberty`, `make shift-check`, `make specify`, `make constraints-check`, `make leakage-check`, `make clock-phases-check` and `make block-check`, then `signoff run signoff/sitesync.toml`, and prints `signoff/pending` |
| `make block` | places and routes the block `cdc_gray` with OpenROAD-flow-scripts on the project's platform in `block/platform`, into `build/block` |
| `make block-check` | checks that every cell of the routed block lies within 15 um of a tap along its wells, and that the block meets its constraints at tt_025C_1v80 and ss_125C_1v60 |
| `make extract` | writes the netlists of the cells with devices with `signoff extract` into `build/extracted` |
| `make metastability` | measures tau and the window of every latch of the synchronisers at tt_025C_1v80 and ss_125C_1v60 into `build/metastability`, for the Liberty files |
| `make liberty` | characterises the cells at tt_025C_1v80 and ss_125C_1v60 into `build/lib`; `make lib` copies the Liberty files to `lib/` |
| `make shift-check` | checks each synchroniser's constraint tables against its first-stage variant's, shifted by the cell's clock insertion delay; `make test` runs it after `make liberty` |
| `make corners` | measures the metastability of the synchronisers SI_SYNC2_X1 and SI_SYNC2R_X1 and the kit flop sky130_fd_sc_hd__dfrtp_1 at ss_n40C_1v60, ff_n40C_1v95 and ff_125C_1v95, and writes `doc/metastability_corners.rst` |
| `make kit-window` | measures tau, window, normal delay and balance lead of each side of the kit flop sky130_fd_sc_hd__dfrtp_1 at tt_025C_1v80 and ss_125C_1v60 into `build/kit_window`, and writes `doc/kit_window_table.rst` |
| `make window-table` | sets each synchroniser's windows beside the kit flop's at one time, from `make metastability` and `doc/kit_window_table.rst`, and writes `doc/window_table.rst` |
| `make window-check` | makes the same table again and fails on any difference from `doc/window_table.rst`, or where the committed Liberty's `metastability_window` or `metastability_window_delay` differs from the sides' |
| `make specify` | writes the Verilog models with the specify numbers of the committed tt Liberty into `build/verilog`; `make verilog` copies them to `verilog/` |
| `make constraints` | simulates every synchroniser at one point of each constraint table, at the limit and 30 % short of it, into `build/constraints`; `make constraints-check` compares its table with `doc/constraint_table.rst` |
| `make leakage` | gives each cell's leakage at ss_125C_1v60 in every static state, split by device type over the rail devices, and each device type's off current per um, into `build/leakage`; `make leakage-check` compares its table with `doc/leakage_table.rst` |
| `make clock-phases` | measures the 10-90 % times of SI_SYNC2R_X1's internal clocks clkn and clkp and the gap between their 50 % points, on both CLK edges at tt_025C_1v80 and ss_125C_1v60, into `build/clock_phases`; `make clock-phases-check` compares its table with `doc/clock_phase_table.rst` |
| `make sizing` | runs the Wp/Wn sizing study into `build/sizing` |
| `make clock-energy` | reads the clock pin's internal energy per cycle of SI_SYNC2R_X1 and of two kit flops sky130_fd_sc_hd__dfrtp_1 from the committed Liberty files and the kit's, and writes `doc/clock_energy_table.rst`; `make clock-energy-check`, part of `make test`, compares its table with that file |
| `make drive` | compares SI_INV_X1, SI_INV_X2 and SI_INV_X4 with the kit's inv_1, inv_2 and inv_4 on their extracted netlists into `build/drive`; `make drive-check`, part of `make test`, compares its table with `doc/drive_table.rst` |
| `make tau-estimate` | estimates the synchroniser's first-stage tau from its schematic, beside the kit flop's, into `build/tau_estimate`; `make tau-estimate-check` compares its table with `doc/tau_estimate_table.rst` |

`.ci/run` runs `make layout` and `make test`, and ends by
printing its own core-minutes beside the projection of `char/budget.tcl`
for all twelve cells of the library (Characterisation, Cost).

## Tools

The project needs the process kit under `$PDK_ROOT` (sky130A), Magic, Netgen,
ngspice, KLayout, OpenROAD-flow-scripts under `$FLOW_HOME` with its OpenROAD
and Yosys, Tcl 8.6 with tcllib, GNU Make, Python 3 with numpy for the
tau fit and pytest for its tests, and the sign-off command `signoff`.
The interpreter is `/usr/bin/python3`, which Debian's python3-numpy and
python3-pytest serve, unless `PYTHON` names another. `signoff` judges every
cell in DRC, abutment, LVS, extraction, LEF, originality and logic, and
compares the committed views with rebuilt ones.

The own tests keep their files in `build/tests` and remove them, and a test
file that leaves a path behind there or anywhere in the project outside
`build/` fails.

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed stands on a row of `signoff/pending`, which
lists every figure, cell, row and fault of the specification not met or not
built yet. No release is cut while that file holds a row.
