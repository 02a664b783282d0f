Wp/Wn sizing study
==================

The ratio of pFET to nFET width, Wp/Wn, is set for SKY130 by a sweep before
any logic cell is sized. Data cells take the ratio with the least delay.
Clock cells take a ratio towards equal rising and falling delay, as the
clock inverter does in An Implementation Method for a Low-Power MCU Standby
Circuit, section 3.2, which sizes its cells from a three-stage inverter
chain with a fanout of four in the same way.

Bench
-----

The bench is a chain of inverters driven by a straight ramp. Stage 1 drives
four copies of stage 2, each copy of stage 2 drives four copies of stage 3,
and each copy of stage 3 drives four load inverters, where copies on one node
switch together and are written as one device pair with the kit's multiplier
m. The delays of stage 2 are measured from its input at 50 % of VDD to its
output at 50 % of VDD, tpHL for a falling output and tpLH for a rising one.

Every nFET is 0.42 um wide and every gate 0.15 um long. Wp/Wn runs from 1.0
to 12 in steps of 0.1, 111 ratios. Ratios are counted in tenths and divided
once, so Wp is 0.042 um times the count, an exact decimal.

The study describes pFETs as the layout draws them. The pFET band of the row
template (Row template, Devices) is ``pdiff_top_max`` less ``pdiff_bottom``
in the rule table, 1.58 um. A pFET of width Wp is drawn as n = ceil(Wp /
band) fingers of Wp / n each, rounded to the 5 nm manufacturing grid. The
deck writes one finger with the kit's multiplier m multiplied by n, for
example
``X1 y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.800 l=0.15 m=8`` for four
copies of two fingers. The nFET would be split in the same way past the nFET
band, ``ndiff_top_max`` less ``ndiff_bottom``, which 0.42 um does not reach.

.. list-table:: pFET fingers over the sweep at Wn = 0.42 um
   :header-rows: 1

   * - Wp/Wn
     - Fingers
     - Finger width (um)
   * - 1.0 to 3.7
     - 1
     - 0.420 to 1.555
   * - 3.8 to 7.5
     - 2
     - 0.800 to 1.575
   * - 7.6 to 11.2
     - 3
     - 1.065 to 1.570
   * - 11.3 to 12
     - 4
     - 1.185 to 1.260

.. list-table:: Device pairs
   :header-rows: 1

   * - Pair
     - pFET
     - nFET
     - Used in
   * - default
     - sky130_fd_pr__pfet_01v8_hvt
     - sky130_fd_pr__nfet_01v8
     - every device off the regeneration loop
   * - loop
     - sky130_fd_pr__pfet_01v8
     - sky130_fd_pr__nfet_01v8_lvt
     - the first-stage regeneration loop of the synchronisers

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Model section
     - VDD (V)
     - Temperature (C)
   * - tt_025C_1v80
     - tt
     - 1.80
     - 25
   * - ss_125C_1v60
     - ss
     - 1.60
     - 125
   * - ff_n40C_1v95
     - ff
     - 1.95
     - -40

The models are the kit's combined library,
``.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`` with the
section of the corner. At a length of 0.15 um every device of both pairs has
model bins from 0.42 um upwards, so every width of the sweep has a model.
nfet_01v8_lvt has none below 0.42 um. A pFET is split into fingers only
because the row's pFET band holds no wider device, not to keep it out of a
model bin. Each change of finger count narrows the fingers, and the delays
and the switching threshold step there.

For the switching threshold, a lone inverter of each ratio, drawn in the
same way, has its input swept from 0 to VDD. The threshold is the input
voltage at which the output equals the input, interpolated between sweep
points.

.. list-table:: Simulator settings
   :header-rows: 1

   * - Setting
     - Value
   * - Input ramps
     - 0 to VDD in 50 ps from 100 ps, back to 0 in 50 ps from 2.1 ns
   * - Transient
     - to 3 ns, maximum step 2 ps, reltol 1e-4, KLU
   * - DC sweep
     - 1 mV steps
   * - Printed digits
     - at least 15 significant digits, read back by the Tcl driver

Against a run with a 1 ps step, a maximum step of 5 ps moved delays by up
to 0.04 ps and one of 2 ps by less than 0.01 ps. Near the least delay,
neighbouring ratios differ by as little as 0.015 ps, so the 2 ps step is
kept.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - Minimum-delay ratio
     - the sweep point with the least mean of tpHL and tpLH
   * - Equal-delay ratio
     - where tpHL equals tpLH, interpolated linearly between the two sweep
       points that bracket the crossing
   * - Symmetric-VTC ratio
     - where the lone inverter's switching threshold equals VDD/2,
       interpolated in the same way

A figure that the sweep does not bracket is never clamped to an end of the
sweep. A least delay on the first or last point is not a minimum either.
Such figures are reported in words.

.. list-table::
   :header-rows: 1

   * - Report
     - Meaning
   * - not reached up to 12
     - the curve still heads for the figure at the top of the sweep
   * - not reached down to 1.0
     - the curve heads for the figure below the bottom of the sweep
   * - not reached from 1.0 to 12
     - the curve turns away from the figure inside the sweep and heads away
       from it at both ends

The direction is judged over the last ten points at each end, so that one
bin edge near an end does not decide it. Two crossings in one sweep stop the
run with an error.

Chosen ratios
-------------

Data cells use the minimum-delay ratio of the default pair at tt_025C_1v80.

Clock cells, SI_BUF_X2 and the clock drivers inside the sequential cells,
use a ratio of the default pair at ss_125C_1v60. From the minimum-delay
ratio the pick moves towards the equal-delay ratio and stops where the mean
delay first reaches ``clock_delay_factor`` times its least value,
interpolated between sweep points, or at the equal-delay ratio if that comes
first. The chosen value is rounded to the sweep step. The factor of 1.10
trades a tenth of the delay for less skew between the rising and falling
edges, and keeps the clock cells' pFETs near one finger.

Where the sweep does not reach equal delay, the pick moves towards the top
of the sweep if tpLH exceeds tpHL at the minimum-delay ratio, since a wider
pFET speeds the rising output, and towards the bottom otherwise. If the mean
delay does not reach the limit before that end, the clock ratio is reported
as not reached and the run stops.

The equal-delay ratio moves from below 3 to beyond 12 over the pairs and
corners, so one corner has to set the clock ratio, and ss_125C_1v60 is
chosen for three reasons.

* It is the only corner at which the default pair reaches equal delay
  within the sweep.
* It is the slow CI corner. Its gate delays are the longest, so a difference
  between rising and falling edges takes the most picoseconds from each
  clock phase there, where the minimum pulse widths of the flops and the
  phases of SI_ICG_X1 leave the least margin.
* At the other two corners the rising edge of the default pair stays slower
  than the falling one at the clock ratio, but by less than at the data
  ratio, as the last table of the results shows.

The picking is in ``benches/sizing_pick.tcl``.

Checks
------

Two checks run after the sweep and stop the run with an error that names the
pair and the corner where they fail.

.. list-table::
   :header-rows: 1

   * - Check
     - Compares
     - Limit
   * - Hand calculation
     - In / (Ip / Wp) / Wn against the symmetric-VTC ratio, for each pair
       and corner where the ratio is reached
     - 10 %
   * - Second simulation
     - tpHL and tpLH of a separate deck against the sweep, at the data ratio
       with the default pair at tt_025C_1v80
     - 2 %

At the switching threshold, input and output both sit at VDD/2, so each
device of the lone inverter has VGS = VDS = VDD/2. For the hand calculation,
one DC operating point per pair and corner holds devices at that bias, with
gate and drain at VDD/2 and source and body on their rails. It gives In of
the 0.42 um nFET, Ip of a 0.42 um pFET, and Ip of a pFET drawn in fingers at
the symmetric-VTC ratio rounded to the sweep step, whose total width is Wp.
The textbook In/Ip at equal widths is reported beside it. It differs from
the symmetric-VTC ratio by as much as the pFET's current per um changes
between 0.42 um and the drawn finger. Where the symmetric-VTC ratio is not
reached, the hand calculation is not compared.

The second simulation writes one fanout-of-4 chain out in full, with its own
input source and no multiplier anywhere. Each finger, each copy and each of
the four loads of every inverter is a separate instance, 85 inverters in
all. Its ``.meas tran`` cards take tpHL and tpLH of stage 2 with ``trig``
and ``targ`` at 50 % of VDD. A ``trig`` and ``targ`` result prints with
seven digits whatever the precision, so a ``param`` card prints each one
again with at least twelve. The two edges differ by about 20 ps, so a
swapped edge, a lost multiplier or a factor of 2 fails the check.

Running
-------

``make sizing`` runs ``tclsh benches/sizing.tcl build/sizing``. The script
writes one deck for each pair, corner and analysis of the sweep, twelve in
all, and runs each in one ngspice session in its own folder, with one thread
and at most six sessions at a time. The six hand-calculation decks and the
second simulation follow in the same way. The script prints the figures,
the chosen ratios and both checks, and exits with a non-zero status on any
failure. A run of ``make sizing-check`` took 25 s on eight cores and about
two core-minutes in all.

.. list-table:: Outputs in build/sizing
   :header-rows: 1

   * - File
     - Contents
   * - ``sizing.csv``
     - one row per point with pair, corner, ratio, Wp in um, pFET finger
       count and finger width in um, tpHL, tpLH and their mean in ps, and
       the switching threshold in V
   * - ``sizing_table.rst``
     - the tables below, copied to ``doc/sizing_table.rst``
   * - ``runs/PAIR_CORNER_chains/``
     - chain deck, ``.spiceinit`` and ngspice log
   * - ``runs/PAIR_CORNER_thresholds/``
     - threshold deck, ``.spiceinit`` and ngspice log
   * - ``runs/PAIR_CORNER_hand/``
     - operating-point deck of the hand calculation, ``.spiceinit`` and
       ngspice log
   * - ``runs/default_tt_025C_1v80_second/``
     - deck of the second simulation, ``.spiceinit`` and ngspice log

CI does not rerun the sweep, because that cost lies outside the CI budget of
the plan. CI runs the picker's tests in ``tests/test_sizing.tcl``, which
need no ngspice. ``make sizing-check`` reruns the sweep and compares the
table with ``doc/sizing_table.rst``. The output is fixed to the digits
shown, so a difference means that the models, the bench or the picking
changed.

Every value comes back as a printed line with at least twelve significant
digits. A missing, repeated or unreadable value, a width without a model
bin, and an ngspice that fails or prints nothing each stop the run with an
error that names the pair, the corner and the ratio.

Results
-------

.. include:: sizing_table.rst

The mean delay of the default pair at tt_025C_1v80 is flat near its least
value and stays within 1 % of it from ratio 1.6 to 2.4, so the data cells'
pFET may be rounded to the layout grid without a measurable cost in delay.

With the default pair, tpLH stays above tpHL up to 12 at tt_025C_1v80 and
ff_n40C_1v95. The hvt pFET conducts little until its input falls past
VDD/2, so a rising output waits for the slower falling input that a wide
pFET load makes, and the two delays approach each other only slowly.

The hand calculation agrees with the sweep to a fraction of a percent,
except for the default pair at ss_125C_1v60. There the switching threshold
passes VDD/2 at the step from one finger to two, so the symmetric-VTC ratio
is interpolated across that step, while the drawn pFET of the hand
calculation is the single finger below it. The textbook In/Ip lies above the
symmetric-VTC ratio wherever both are given, most of all at ss_125C_1v60,
where VDD/2 leaves the pFET closest to its threshold and the lower current
per um of a narrow pFET counts the most.

At Wn = 0.42 um the clock cells' pFET is the widest single finger of the
sweep. At every corner the clock cells pay less than a tenth of the data
cells' mean delay for the smaller skew between their edges.
