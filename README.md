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
The reference manual is in `doc/`.

## Commands

| Command | What it does |
|---|---|
| `make` | draws every cell, writes its GDS and LEF into `build/` and copies the LEF views to `lef/` |
| `make test` | runs the project's own tests and `make drive-check`, then `signoff run signoff/sitesync.toml`, and prints `signoff/pending` |
| `make sizing` | runs the Wp/Wn sizing study into `build/sizing` |
| `make drive` | compares SI_INV_X1 with the kit's inverter on their extracted netlists into `build/drive`; `make drive-check`, part of `make test`, compares its table with `doc/drive_table.rst` |
| `make tau-estimate` | estimates the synchroniser's first-stage tau from its schematic, beside the kit flop's, into `build/tau_estimate`; `make tau-estimate-check` compares its table with `doc/tau_estimate_table.rst` |

`.ci/run` installs what the project uses and runs `make test`.

## Tools

The project needs the process kit under `$PDK_ROOT` (sky130A), Magic, Netgen,
ngspice, KLayout, Tcl 8.6 with tcllib, GNU Make and the sign-off command
`signoff`. `signoff` judges every cell in DRC, abutment, LVS, extraction, LEF,
originality and logic, and compares the committed views with rebuilt ones.

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed stands on a row of `signoff/pending`, which
lists every figure, cell, row and fault of the specification not met or not
built yet. No release is cut while that file holds a row.
