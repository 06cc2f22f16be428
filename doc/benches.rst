Benches of bitcell_tile
=======================

Each bench is an xschem testbench under xschem/bench/, exported by ``make benches`` to a plain ngspice deck under bench/. ``signoff run signoff/sram16x16.toml`` runs each deck on the extracted tile at every corner and temperature of the rows that use its figures, and a Tcl script under bench/ then reads the curves that the deck wrote and prints the figures. The decks instantiate bitcell_tile through its pins and probe no inner net of the extracted netlist except to set the starting state of the other cells. Two benches are Tcl commands instead of decks. The retention bench drives ngspice itself, and the geometry bench reads the tile's layout and simulates nothing.

.. list-table:: Benches
   :header-rows: 1
   :widths: 18 22 22 38

   * - Bench
     - Figures
     - Rows
     - Conditions
   * - read_snm
     - snm_mv, snm_rotated_mv, vddc_read_mv
     - read_snm_tt, read_snm_corners, read_snm_mc
     - WL0 at VDD, BODY0 at VBB, BL0 and BLB0 at ground, WA0 low
   * - write_margin
     - margin_mv, margin_one_mv, margin_zero_mv, trip_one_v, trip_zero_v, vddc_one_v, vddc_zero_v
     - write_margin
     - BODY0 at VBB, WA0 asserted, one bitline at VDD and the other at ground, WL0 swept
   * - write_margin_ramp
     - trip_one_v, trip_zero_v
     - none
     - as write_margin, with VDDC0 left to the write assist and WL0 ramped
   * - assist_hold
     - hold_mv, hold_bl_mv, hold_blb_mv, vddc_bl_mv, vddc_blb_mv
     - assist_hold, assist_hold_mc
     - WL1 at VDD and BODY1 at VBB with WA0 asserted, WL0 and BODY0 at ground
   * - read_current
     - gain_pct, current_0_ua, current_vbb_ua, q_0_v, q_vbb_v, vddc_vbb_v
     - read_current_gain
     - WL0 at VDD, BL0 and BLB0 at ground, WA0 low, Q holding a one, BODY0 at VBB and then at ground
   * - geometry
     - bitcell_um2, bitcell_width_um, bitcell_height_um, bitcells
     - bitcell_area
     - the layout build/mag/bitcell_tile.mag and the extracted netlist, which no corner changes
   * - retention
     - drv_v, snm_mv, lobe_below_mv
     - retention_mc
     - standby, with every wordline, body and bitline at ground, WA0 and WA1 low, VDDC0 and VDDC1 tied to VDD, VDD lowered
   * - retention_sweep
     - none
     - none
     - as retention, at fixed levels from 0.12 to 0.20 V

The rows read_snm_tt, read_snm_corners, read_snm_mc, write_margin and retention_mc are those of the specification. The row assist_hold is the project's own, at least 50 mV at every corner and at -40, 27 and 100 C, and it guards the unselected cells of a written column. The project's row assist_hold_mc holds the same limit over 20 mismatch samples at sf -40 C, the point of least hold. The rows read_current_gain and bitcell_area are stretch rows of the specification, which are printed and gate nothing.

.. list-table:: Runs
   :header-rows: 1
   :widths: 10 64 26

   * - Run
     - Command
     - Started
   * - C3
     - ``bash .ci/run`` on a clean clone, whose ``signoff run signoff/sram16x16.toml`` runs every bench of a row at each point and sample of the row
     - Fri Dec 25 06:37:12 UTC 2026
   * - D1
     - ``ngspice -b tests/cases/read_current_device.spice`` in $PDK_ROOT/sky130A/libs.tech/combined
     - Fri Dec 25 04:56:31 UTC 2026
   * - R1
     - ``signoff sim signoff/sram16x16.toml retention --corner tt --samples 0 -j 2``, and the same at sf and fs
     - Fri Dec 25 05:32:06, 05:32:14 and 05:32:21 UTC 2026
   * - R2
     - ``signoff sim signoff/sram16x16.toml retention_sweep --corner tt --samples 0 -j 2``, and the same at sf
     - Fri Dec 25 05:31:33 and 05:31:45 UTC 2026
   * - F1
     - write_margin and write_margin_ramp at tt 27 C and sf -40 C on the schematic tile of an earlier sizing table, whose tt outputs tests/fixtures keeps
     - Fri Dec 25 01:12:36 UTC 2026
   * - P1
     - ngspice alone on decks of the kind that bench/retention.tcl writes, at sf -40 C and fs 100 C, not kept
     - Fri Dec 25 2026, from 04:58 to 05:45 UTC

Runs C3, R1 and R2 took the tile of the current sizing table, with pull-up 2.4/0.15, header 18/0.15 and VBB 0.50 V, and run D1 its access device. Every figure of the extracted tile comes from run C3 unless a caption names another run.

Read SNM
--------

The read butterfly of cell 00 is taken through the tile's pins Q and QB. Each pin is forced from a sweep source through a resistor that the control script switches between 1 mOhm and 1 TOhm. Two operating points, with Q and then QB forced to ground, give the level of VDDC0 while the cell drives its read current through the header. VDDC0 is then held at the lower of the two levels, which is that of a cell holding either state with its read current flowing, the condition of a real read. The first sweep forces Q from ground to VDD in 5 mV steps and records QB, and the second forces QB and records Q. Both curves come from the same tile, so a mismatch sample gives both halves of the same cell.

The read SNM is the side of the largest square that fits inside the smaller lobe of the butterfly, found by bench/snm.tcl. The same script also measures the smaller lobe by the rotated-axis construction, which turns the plane by 45 degrees so that the diagonal of a square becomes a vertical span between the curves, and takes the largest span of each lobe divided by the square root of two. read_snm prints both figures. A lobe that no pair of crossings closes counts as zero.

Write margin
------------

The write margin is VDD minus the lowest wordline voltage that flips cell 00, taken in both directions on two tiles and reported as the worse. One tile writes a one into Q with BL0 at VDD and BLB0 at ground, and the other writes a zero. A 6 us transient first raises BODY0 to VBB and then asserts WA0 with the wordline at ground, so that the tile's own write assist lowers VDDC0. The post script fails if any cell of column 0 leaves its state during this transient or if VDDC0 has not settled within 1 mV. VDDC0 is then held at the settled level while the wordline of each tile is swept, first in 64 steps and then in 1 mV steps around the trip. The trip is the crossing of Q and QB in the fine sweep.

The wordline sweep holds VDDC0 because with VDDC0 left to the write assist, ngspice fails to converge at points of a DC sweep and solves them again from an operating point on which every cell sits at its metastable point. The write_margin_ramp deck checks the held level against a transient in which the write assist drives VDDC0 and the wordline ramps to VDD over 200 us, as the section Checks of the measurements sets out.

A cell that flips before the wordline rises, from the body bias and the write assist alone, has no trip point, and the post script then fails with a message rather than print a margin.

Assist hold
-----------

A write lowers VDDC0 for the whole column, so the unselected cells of a written column hold their data at the assist level, with the n-well at VDD and one bitline at VDD. The assist_hold bench writes row 1 of the tile, with WL1 at VDD, BODY1 at VBB and WA0 asserted, and takes the hold butterfly of cell 00, whose wordline and body stay at ground. For each order of the bitlines, two operating points find the level of VDDC0 in either state of cell 00, VDDC0 is held at the lower one, and Q and QB are forced in turn as in the read bench. The figure is the smaller of the two orders. The row assist_hold_mc repeats the bench over 20 mismatch samples at sf -40 C.

Read current
------------

The read current is the current that cell 00 drives into BL0 while it holds a one on Q. The wordline WL0 is at VDD, BL0 and BLB0 are held at ground by 0 V sources, and WA0 is low, so VDDC0 comes from the header as in a read. The other three cells hold a zero on their BL side, so that no other cell drives BL0. Two operating points are taken, the first with BODY0 at VBB, 0.50 V from the sizing table, and the second with BODY0 at ground. Each writes the body level, the current through the 0 V source of BL0, Q, QB, VDDC0 and VDD to read_current.dat.

bench/read_current_post.tcl takes the point whose body lies within 1 mV of ground as the grounded one and the other, which must lie above it, as the biased one. It fails unless Q stands at least half of VDD above QB at both points and the current flows into BL0. It prints the two currents, the gain 100 (I_vbb / I_0 - 1), Q at both points and VDDC0 at VBB.

Geometry
--------

The bitcell_area row takes the pitch area of one bitcell, without the strap column's share. The geometry bench reads build/mag/bitcell_tile.mag, where the tile generator places each bitcell as a use named cell_ROW_COLUMN with a transform in Magic's internal units. At magscale 1 2 one unit of sky130A is 5 nm. Every cell of a column must share its x origin and orientation, every cell of a row its y origin and orientation, and the cells must fill the grid of rows and columns.

An upright cell spans its pitch from its origin upwards, or rightwards for a column, and a mirrored cell spans it downwards. Two neighbours therefore abut when their origins lie one pitch apart for two upright cells, two pitches apart for an upright cell followed by a mirrored one, and on the same line for a mirrored cell followed by an upright one. The bench takes the pitch from every pair of neighbouring rows and of neighbouring columns and fails when two pairs disagree. It also fails on a rotated, scaled or arrayed bitcell, on a missing magscale and on a technology other than sky130A. In the tile the columns stand at x = 41 and 489 units, 448 units or 2.240 um apart. Row 0 stands upright at y = 3819 and row 1 mirrored at 5933, 2114 units or twice 5.285 um apart.

The bench also reads the extracted netlist that signoff names in SIGNOFF_NETLIST. It finds the subcircuit named after the layout's file and fails unless its nfet_01v8 devices with a gate on a wordline number twice the bitcells of the layout. It prints the pitch, its width and height and the number of bitcells. No corner changes a drawn layout, but signoff runs the command once at each of the five corners and gets the same figures.

bitcell_plan in layout/common.tcl sets the pitch from the sizes and the rule entries of the same file. Across the cell, the pull-up row holds VDDC, a gate, Q, a gate, VDDC, a gate, QB, a gate and VDDC. Up the cell it stacks the pull-down, the pull-up finger and the access device between the pull-down centre line and the middle of the n-well separator. The width holds while the pull-down fits under the outer pull-up finger, up to a length of 0.58 um at pull-up length 0.15 um, and while the wordline contact beside the BLB access device, which needs 1.83 um, fits in the cell.

Retention
---------

The retention bench finds the data retention voltage of cell 00, the lowest VDD on a 10 mV grid at which its standby hold SNM is positive. The row retention_mc takes the worst of 50 mismatch samples at each of tt, sf and fs, at the corner's temperature, and allows at most 0.9 V.

The tile is held in standby. WL0, WL1, BODY0, BODY1 and the four bitlines are at ground, and WA0 and WA1 are low, so both headers are on. The testbench also ties VDDC0 and VDDC1 to VDD. Left to the header, VDDC0 also feeds cell 10, which near its own retention voltage moves between states from one sweep point to the next and puts steps into the curves of cell 00. The droop of a header in standby depends on the leakage of its whole column, so the array's standby bench is the place for it.

bench/retention.tcl is a signoff command and runs once for each corner and sample. It writes a deck from the models of the run, the extracted tile and the circuit lines of bench/retention.spice, and keeps one ngspice loaded on a pipe for the whole search. At each level it sets VDD and takes the hold butterfly as the read bench does. Q is forced from ground to the level through a 1 mOhm resistor while QB is recorded, and then QB is forced while Q is recorded. bench/snm.tcl finds the two lobes, and the level holds when the smaller one is positive.

The search starts at the corner's VDD, where the cell must hold, and then tries 0.40 and 0.30 V. Near the retention voltage the hold SNM falls almost linearly with VDD, so a straight line through the SNM of the two lowest holding levels predicts the first level that holds. The search tries that level and then the one below it. The SNM falls a little faster close to the retention voltage, so a prediction from far above tends to land low, and the search then walks up one level at a time. After three wrong predictions in a row it bisects. It ends when a holding level lies one step above a failing one, and it fails when the cell holds no state at the top, when it still holds at 10 mV, or after 20 levels below the top. In run C3 a search evaluates 4 to 10 levels with the top, 5 or 6 in 106 of the 150 samples.

The script prints three figures, and one line for each level that it evaluated. It exits non-zero on any ngspice error line, on a curve file that is missing, garbled or does not span the level, and on an undecided search.

=============  =================================================================
Figure         Meaning
=============  =================================================================
drv_v          lowest holding level, in V
snm_mv         hold SNM at drv_v
lobe_below_mv  larger lobe one level below drv_v, where the smaller lobe is zero
=============  =================================================================

The currents that hold the cell near its retention voltage are of the order of 1e-14 A, which sets several of the bench's values.

Settings of the retention bench, with figures from run P1 unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Setting
     - Reason
   * - gmin 1e-15 S
     - ngspice adds gmin, 1e-12 S by default, across every junction. At sf -40 C the default raised the nominal retention voltage from 0.14 to 0.28 V. At 1e-15 and at 1e-16 S it is 0.14 V.
   * - Open forcing resistor 1e18 ohm
     - The resistor of the recorded node opens to 1e18 ohm. At the 1e12 ohm of the read bench it would draw more current than the cell. At sf -40 C with the default gmin, it removed a lobe of 7.9 mV at 0.29 V.
   * - 50 steps for each half, 200 where the lobe is small
     - A lobe smaller than one step of 50 is taken again in 200 steps, and the finer figure stands. At fs 100 C the 50-step sweep closed a lobe of 0.54 mV at 0.42 V that sweeps of 100, 200 and 420 steps did not show. The lobe of sample 37 at sf in run C3, 0.01 mV at 0.16 V, stands in 200 steps.
   * - KLU solver
     - At sf -40 C four levels took 5.6 s with KLU and 11.5 s without it.
   * - Shared diagonal under two steps
     - Well below the retention voltage both halves can stay near VDD and meet only in the corner of the box. Such a butterfly counts as holding nothing.

In some mismatch samples ngspice steps gmin at most points of the sweeps near the retention voltage, which makes those runs the slowest of the row. At sf -40 C two settings of the solver gave curves that differed by up to 7 mV just past the trip point in run P1, so the solution there is not unique to the last millivolt.

Checks of the measurements
--------------------------

The SNM extraction, the write trip and the post scripts are the project's own measurements and have unit tests in tests/test_snm.tcl and tests/test_bench_post.tcl, run by ``make test``. They cover a square just past a limit, unequal lobes in both orders, the worse of two write directions in both orders, a cell that never flips, one that flips twice, one that flips with the wordline at ground, and missing, short, garbled and unordered curve files, which must fail. The largest-square and rotated-axis constructions are compared on butterflies that ngspice wrote at tt 27 C, and the write trip of the bench is compared with ngspice's own reading of the crossing.

The write_margin_ramp deck is the second method of the write margin. In run F1 at tt 27 C, VDDC0 sagged by about 14 mV before the trip, so the ramp tripped at a lower wordline and gave 1063.1 and 1063.0 mV in the two directions against the bench's 1043.4 mV. The test holds the ramp at or above the bench and within 40 mV of it. The ramp is too fast for the cold corners, where it lagged the DC trip by 52 mV at sf -40 C in run F1, so it serves as a check at tt and not as the bench.

The read current post script has its tests in tests/test_read_current.tcl. They cover a cell state just inside and just past its limit, a body just inside and just past the ground level, the two points in both orders, a current of the wrong sign, two supplies, and missing, short, garbled and extra rows. Body bias gives 111.9 uA with a grounded body and 126.4 uA at 0.50 V at tt 27 C, a gain of 13.0%, for the access device alone, 0.42/0.4 with the diffusions of the kit symbol, its gate and drain at VDD and its source at ground. In the bench the drain is Q, which sags while the pull-up supplies the read current, and sags further with the body biased because the current is larger. The extracted tile also puts 247 Ohm of contact and wiring between the device's drain and the Q pin, and 242 Ohm between its source and the BL0 pin. Run D1 takes the access device alone once more at the bench's levels of Q, with and without those resistances.

Access device of cell 00 at tt 27 C, from run D1 and, for the bench, run C3.

=========================================================  ===================  ===================  ======
Circuit                                                    Body at ground (uA)  Body at 0.50 V (uA)  Gain
=========================================================  ===================  ===================  ======
Device alone, drain at VDD, as in sizing/body_bias.tcl     111.875              126.446              13.02%
Device alone, drain at the bench's Q, 1.5505 and 1.5142 V  110.115              124.211              12.80%
The same with the extracted resistances                    105.627              119.097              12.75%
read_current bench, run C3                                 105.627              119.095              12.75%
=========================================================  ===================  ===================  ======

The device is in saturation, so the sag of Q by 0.25 V costs only 1.6% of the current. It costs 0.22 points of gain, because Q sags 36 mV further with the body biased. The resistances take a further 4.1% of the current, mostly by raising the source about 25 mV above BL0, and 0.05 points of gain. With both, the device alone carries the bench's current within 0.01%. The diffusions of the extracted tile, 0.285 um beside the gate against the kit symbol's 0.29 um, leave the current unchanged to the 1 nA that the output resolves. tests/test_read_current.tcl holds each step of this comparison against the committed output of run D1 and a committed record of the bench at tt 27 C.

The geometry bench has its tests in tests/test_geometry.tcl. They cover unequal column gaps and row pitches in both orders, cells out of line, a missing or doubled cell, a single row, mirrored columns, a pitch of 10.01 um2 just past the row's limit at magscale 1 2 and the same tile at magscale 1 1, and missing and garbled layouts and netlists. They also check the hand calculation below against bitcell_plan and against the bench on a copy of the tile's layout.

Width of the bitcell at pull-up 2.4/0.15, um.

==================================================================================================  =====
Part                                                                                                Width
==================================================================================================  =====
Half the diffusion spacing at each edge, 0.135                                                      0.27
Two end contact rows, each of 0.055 to the gate, a contact of 0.17 and 0.04 of diffusion beyond it  0.53
Three inner contact rows, each a contact of 0.17 with 0.055 to the gate on either side              0.84
Four pull-up gates of 0.15                                                                          0.60
Bitcell width                                                                                       2.240
==================================================================================================  =====

Height of the bitcell at pull-up 2.4/0.15, pull-down 0.42/0.45 and access 0.42/0.4, um.

=====================================================================================================  ======
Part, from the pull-down centre line                                                                   Height
=====================================================================================================  ======
Gate overhang of 0.13 and half the poly spacing of 0.21                                                0.235
Pull-down width                                                                                        0.42
Clearance of gate overhang and poly spacing, 0.34, below and above the lower gate pad                  0.68
Two gate pads, each a contact of 0.17 with 0.05 of poly on either side                                 0.54
One pull-up finger, half of 2.4                                                                        1.20
Clearance above the pull-up finger                                                                     0.34
Access diffusion 0.19 from the upper pad's contact, which lies 0.05 inside the pad                     0.14
Two access contact rows, each of 0.055 to the gate, a contact of 0.17 and 0.06 of diffusion beyond it  0.57
Access gate length                                                                                     0.40
n-diffusion to n-well spacing                                                                          0.34
Half the n-well separator of 0.84                                                                      0.42
Bitcell height                                                                                         5.285
=====================================================================================================  ======

The hand calculation gives 2.240 x 5.285 um, 11.8384 um2, as the bench does in run C3.

tests/test_retention.tcl checks the retention search on model cells, with the SNM crossing zero just above and just below a grid level, with five shapes of the SNM against VDD and the retention voltage at every grid level below tops of 1.62 and 1.80 V, with a cell that never loses its state, one that holds nothing at the top, an undecided search and garbled lobes. It checks the smaller and the larger lobe in both orders, the butterfly reader against the closed form of a piecewise-linear butterfly, and missing, garbled, short and one-vector curve files. A stand-in for ngspice in tests/cases answers on the pipe as ngspice does and runs the whole script, with a cell whose retention voltage lies just past a grid level, a coarse lobe that the fine sweep removes, and an error at start-up, an aborted sweep, a crash, a non-zero exit and a garbled curve, each of which must fail. The error lines of the script are checked against what ngspice-45 printed for real faults and against two real logs of the bench, in which no line may count as an error.

The second method of the retention search is the batch deck bench/retention_sweep.spice, which takes the butterfly at every level from 0.12 to 0.20 V in 1 mV steps. Its butterflies from run R2 are kept in tests/fixtures, and a test finds the lowest level above which every level holds and compares it and its SNM with the output of run R1. The test allows one grid step and 5% plus 0.1 mV of SNM. Both corners agree exactly in level.

Second method of the retention search, nominal, from runs R1 and R2.

========  ==================  =================  ====================  ===================
Corner    drv_v, search (R1)  drv_v, sweep (R2)  SNM at drv_v, search  SNM at drv_v, sweep
========  ==================  =================  ====================  ===================
tt 27 C   0.17 V              0.17 V             2.53 mV               2.53 mV
sf -40 C  0.14 V              0.14 V             4.05 mV               4.01 mV
========  ==================  =================  ====================  ===================

Figures of the extracted tile
-----------------------------

The table gives each bench's figure at every point of its rows. Run C3 ended SIGNOFF OPEN, with drc, lvs and pex passing and every row of this page met except the two stretch rows. The read SNM has no limit at tt -40 C and tt 100 C, and the read bench does not run there.

Figures in mV, with VDDC0 during the read, from run C3.

======  =====  ========  =============  ============  ===========
Corner  T (C)  Read SNM  VDDC0 in read  Write margin  Assist hold
======  =====  ========  =============  ============  ===========
tt      -40                             1278.4        386.3
tt      27     334.4     1766.6         1018.3        472.4
tt      100                             702.9         509.9
ss      -40    189.8     1587.5         1294.1        278.5
ss      27     293.4     1593.2         1072.3        374.5
ss      100    356.3     1597.6         787.9         436.1
ff      -40    174.0     1583.0         1160.2        350.7
ff      27     248.8     1588.6         906.1         422.0
ff      100    283.8     1592.8         602.5         439.5
sf      -40    96.8      1577.9         1433.7        212.6
sf      27     202.9     1585.3         1219.2        317.0
sf      100    284.6     1591.1         932.5         420.5
fs      -40    276.2     1590.9         1024.7        359.8
fs      27     331.4     1595.2         778.6         403.0
fs      100    344.7     1598.6         484.2         422.4
======  =====  ========  =============  ============  ===========

Rows of the tile, from run C3.

=================  ========================  ===========  =================================================================================
Row                Limit                     Figure       Where
=================  ========================  ===========  =================================================================================
read_snm_tt        at least 150 mV           334.4 mV     tt 27 C
read_snm_corners   at least 80 mV            96.8 mV      sf -40 C, the least of 12 points
write_margin       at least 300 mV           484.2 mV     fs 100 C, the least of 15 points
read_snm_mc        sigma/mean at most 0.25   0.028        ss 100 C at 1.4 V, 50 samples with mean 281.5 mV, sigma 7.8 mV and least 257.6 mV
retention_mc       at most 0.9 V             0.48 V       fs 100 C, samples 11 and 27 of 50
assist_hold        at least 50 mV            212.6 mV     sf -40 C, the least of 15 points
assist_hold_mc     at least 50 mV            185.4 mV     sf -40 C, sample 12 of 20, against the nominal 212.6 mV with a sigma of 11.0 mV
read_current_gain  at least 30% (stretch)    12.75%       tt 27 C
bitcell_area       at most 10 um2 (stretch)  11.8384 um2  2.240 x 5.285 um at every corner, four bitcells and eight access devices
=================  ========================  ===========  =================================================================================

The read SNM at sf -40 C has the least margin, 16.8 mV. The write margin and the assist hold lie well above their limits at every point.

The read current and the levels of Q behind the row read_current_gain are those of the read_current bench in the section Checks of the measurements. The row read_current_gain is not met. It is a stretch row, which every sign-off run prints as missed with its figure and which gates nothing. As Body bias derives in its section Choice of VBB, the injected current at ss 100 C holds VBB to 0.50 V, and the highest level of its sweep, 0.70 V, gives 14.6% on the access device alone. The stretch row bitcell_area is not met either, at 11.84 um2 against 10 um2.

Retention voltage in V, nominal from run R1 and over 50 mismatch samples of each corner from run C3.

========  ============  ==================  ============  =================
Corner    Nominal (R1)  Mean of 50 samples  Worst sample  Worst at
========  ============  ==================  ============  =================
tt 27 C   0.17          0.184               0.23          sample 11
sf -40 C  0.14          0.147               0.19          sample 47
fs 100 C  0.43          0.442               0.48          samples 11 and 27
========  ============  ==================  ============  =================

The retention voltage is highest at fs 100 C, where the leakage of the off pull-up holds the low node up against the weak pull-down.
