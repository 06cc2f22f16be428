Benches of bitcell_tile
=======================

Each bench is an xschem testbench under xschem/bench/, exported by ``make benches`` to a plain ngspice deck under bench/. ``signoff run signoff/sram16x16.toml`` runs each deck on the extracted tile at every corner and temperature of the rows that use its figures, and a Tcl script under bench/ then reads the curves that the deck wrote and prints the figures. The decks instantiate bitcell_tile through its pins and probe no inner net of the extracted netlist except to set the starting state of the other cells. The geometry bench is a Tcl command that reads the tile's layout and simulates nothing.

.. list-table::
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
     - assist_hold
     - WL1 at VDD and BODY1 at VBB with WA0 asserted, WL0 and BODY0 at ground
   * - read_current
     - gain_pct, current_0_ua, current_vbb_ua, q_0_v, q_vbb_v, vddc_vbb_v
     - read_current_gain
     - WL0 at VDD, BL0 and BLB0 at ground, WA0 low, Q holding a one, BODY0 at VBB and then at ground
   * - geometry
     - bitcell_um2, bitcell_width_um, bitcell_height_um, bitcells
     - bitcell_area
     - the layout build/mag/bitcell_tile.mag and the extracted netlist, which no corner changes

The rows read_snm_tt, read_snm_corners, read_snm_mc and write_margin are those of the specification. The row assist_hold is the project's own, at least 50 mV at every corner and at -40, 27 and 100 C, and it guards the unselected cells of a written column. The rows read_current_gain and bitcell_area are stretch rows of the specification, which are printed and gate nothing.

.. list-table:: Runs cited on this page
   :header-rows: 1
   :widths: 22 50 28

   * - Run
     - Command
     - Started
   * - sign-off run
     - ``signoff run signoff/sram16x16.toml``
     - Fri Dec 25 02:27:39 UTC 2026
   * - spec run
     - ``signoff run signoff/sram16x16.toml -j 2 --only spec``
     - Fri Dec 25 05:03:24 UTC 2026
   * - device run
     - ``ngspice -b tests/cases/read_current_device.spice`` in $PDK_ROOT/sky130A/libs.tech/combined
     - Fri Dec 25 04:56:31 UTC 2026

Both signoff runs took the tile built from the sizing table with pull-up 2.4/0.15, header 18/0.15 and VBB 0.50 V.

Read SNM
--------

The read butterfly of cell 00 is taken through the tile's pins Q and QB. Each pin is forced from a sweep source through a resistor that the control script switches between 1 mOhm and 1 TOhm. Two operating points, with Q and then QB forced to ground, give the level of VDDC0 while the cell drives its read current through the header. VDDC0 is then held at the lower of the two levels. The first sweep forces Q from ground to VDD in 5 mV steps and records QB, and the second forces QB and records Q. Both curves come from the same tile, so a mismatch sample gives both halves of the same cell.

The read SNM is the side of the largest square that fits inside the smaller lobe of the butterfly, found by bench/snm.tcl. The same script also measures the smaller lobe by the rotated-axis construction, which turns the plane by 45 degrees so that the diagonal of a square becomes a vertical span between the curves, and takes the largest span of each lobe divided by the square root of two. read_snm prints both figures. A lobe that no pair of crossings closes counts as zero.

VDDC0 is held because the forced node's pull-up draws current through the header. The level matters at the cold corners. In a probe at sf -40 C with the earlier pull-up width of 2.0 um, run on Fri Dec 25 2026 at 00:55 UTC, the read-disturbed high node at Q = 0 fell from 1.153 V to 1.068 V when VDDC0 was lowered from 1.62 V to the held level of 1.595 V. The held level is that of a cell holding either state with its read current flowing, which is the condition of a real read.

Write margin
------------

The write margin is VDD minus the lowest wordline voltage that flips cell 00, taken in both directions on two tiles and reported as the worse. One tile writes a one into Q with BL0 at VDD and BLB0 at ground, and the other writes a zero. A 6 us transient first raises BODY0 to VBB and then asserts WA0 with the wordline at ground, so that the tile's own write assist lowers VDDC0. The post script fails if any cell of column 0 leaves its state during this transient or if VDDC0 has not settled within 1 mV. VDDC0 is then held at the settled level while the wordline of each tile is swept, first in 64 steps and then in 1 mV steps around the trip. The trip is the crossing of Q and QB in the fine sweep.

The wordline sweep holds VDDC0 because with VDDC0 left to the write assist, ngspice fails to converge at points of a DC sweep and solves them again from an operating point on which every cell sits at its metastable point. The write_margin_ramp deck checks the held level against a transient in which the write assist drives VDDC0 and the wordline ramps to VDD over 200 us. In the schematic probes of Fri Dec 25 2026 from 01:12 UTC, VDDC0 sagged by about 14 mV at tt 27 C before the trip, so the ramp tripped at a lower wordline and gave 1063.1 mV against the bench's 1043.4 mV. The ramp is too fast for the cold corners, where it lagged the DC trip by 52 mV at sf -40 C, so it serves as a check at tt and not as the bench.

A cell that flips before the wordline rises, from the body bias and the write assist alone, has no trip point, and the post script then fails with a message rather than print a margin.

Assist hold
-----------

A write lowers VDDC0 for the whole column, so the unselected cells of a written column hold their data at the assist level, with the n-well at VDD and one bitline at VDD. The assist_hold bench writes row 1 of the tile, with WL1 at VDD, BODY1 at VBB and WA0 asserted, and takes the hold butterfly of cell 00, whose wordline and body stay at ground. For each order of the bitlines, two operating points find the level of VDDC0 in either state of cell 00, VDDC0 is held at the lower one, and Q and QB are forced in turn as in the read bench. The figure is the smaller of the two orders.

Read current
------------

The read current is the current that cell 00 drives into BL0 while it holds a one on Q. The wordline WL0 is at VDD, BL0 and BLB0 are held at ground by 0 V sources, and WA0 is low, so VDDC0 comes from the header as in a read. The other three cells hold a zero on their BL side, so that no other cell drives BL0. Two operating points are taken, the first with BODY0 at VBB, 0.50 V from the sizing table, and the second with BODY0 at ground. Each writes the body level, the current through the 0 V source of BL0, Q, QB, VDDC0 and VDD to read_current.dat.

bench/read_current_post.tcl takes the point whose body lies within 1 mV of ground as the grounded one and the other, which must lie above it, as the biased one. It fails unless Q stands at least half of VDD above QB at both points and the current flows into BL0. It prints the two currents, the gain 100 (I_vbb / I_0 - 1), Q at both points and VDDC0 at VBB.

.. list-table:: Read current of cell 00 at tt 27 C, from the spec run
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Body at ground
     - Body at 0.50 V
     - Gain
   * - Read current (uA)
     - 105.627
     - 119.095
     - 12.75%
   * - Q (V)
     - 1.5505
     - 1.5142
     -

The row read_current_gain asks for at least 30% at tt and is not met, and signoff/pending lists it as unmet:stretch:read_current_gain. As Body bias (section Choice of VBB) derives, the injected current at ss 100 C holds VBB to 0.50 V, and the highest level of its sweep, 0.70 V, gives 14.6% on the access device alone.

sizing/body_bias.tcl states 111.9 uA with a grounded body and 126.4 uA at 0.50 V at tt 27 C, a gain of 13.0%. It simulates the access device alone, 0.42/0.4 with the diffusions of the kit symbol, its gate and drain at VDD and its source at ground. In the bench the drain is Q, which sags while the pull-up supplies the read current, and sags further with the body biased because the current is larger. The extracted tile also puts 247 Ohm of contact and wiring between the device's drain and the Q pin, and 242 Ohm between its source and the BL0 pin. The device run takes the access device alone once more at the bench's levels of Q, with and without those resistances.

.. list-table:: Access device of cell 00 at tt 27 C, from the device run and the spec run
   :header-rows: 1
   :widths: 46 18 18 18

   * - Circuit
     - Body at ground (uA)
     - Body at 0.50 V (uA)
     - Gain
   * - Device alone, drain at VDD, as in sizing/body_bias.tcl
     - 111.875
     - 126.446
     - 13.02%
   * - Device alone, drain at the bench's Q
     - 110.115
     - 124.211
     - 12.80%
   * - The same with the extracted resistances
     - 105.627
     - 119.097
     - 12.75%
   * - read_current bench
     - 105.627
     - 119.095
     - 12.75%

The device is in saturation, so the sag of Q by 0.25 V costs only 1.6% of the current. It costs 0.22 points of gain, because Q sags 36 mV further with the body biased. The resistances take a further 4.1% of the current, mostly by raising the source about 25 mV above BL0, and 0.05 points of gain. With both, the device alone carries the bench's current within 0.01%. The diffusions of the extracted tile, 0.285 um beside the gate against the kit symbol's 0.29 um, leave the current unchanged to the 1 nA that the output resolves. tests/test_read_current.tcl holds each step of this comparison against the committed outputs of both runs.

Geometry
--------

The bitcell_area row takes the pitch area of one bitcell, without the strap column's share. The geometry bench reads build/mag/bitcell_tile.mag, where the tile generator places each bitcell as a use named cell_ROW_COLUMN with a transform in Magic's internal units. At magscale 1 2 one unit of sky130A is 5 nm. Every cell of a column must share its x origin and orientation, every cell of a row its y origin and orientation, and the cells must fill the grid of rows and columns.

An upright cell spans its pitch from its origin upwards, or rightwards for a column, and a mirrored cell spans it downwards. Two neighbours therefore abut when their origins lie one pitch apart for two upright cells, two pitches apart for an upright cell followed by a mirrored one, and on the same line for a mirrored cell followed by an upright one. The bench takes the pitch from every pair of neighbouring rows and of neighbouring columns and fails when two pairs disagree. It also fails on a rotated, scaled or arrayed bitcell, on a missing magscale and on a technology other than sky130A. In the tile the columns stand at x = 41 and 489 units, 448 units or 2.240 um apart. Row 0 stands upright at y = 3819 and row 1 mirrored at 5933, 2114 units or twice 5.285 um apart.

The bench also reads the extracted netlist that signoff names in SIGNOFF_NETLIST. It finds the subcircuit named after the layout's file and fails unless its nfet_01v8 devices with a gate on a wordline number twice the bitcells of the layout. It prints the pitch, its width and height and the number of bitcells. No corner changes a drawn layout, but signoff runs the command once at each of the five corners and gets the same figures.

bitcell_plan in layout/common.tcl sets the pitch from the sizes and the rule entries of the same file. Across the cell, the pull-up row holds VDDC, a gate, Q, a gate, VDDC, a gate, QB, a gate and VDDC. Up the cell it stacks the pull-down, the pull-up finger and the access device between the pull-down centre line and the middle of the n-well separator.

.. list-table:: Width of the bitcell at pull-up 2.4/0.15, um
   :header-rows: 1
   :widths: 70 30

   * - Part
     - Width
   * - Half the diffusion spacing at each edge, 0.135
     - 0.27
   * - Two end contact rows, each of 0.055 to the gate, a contact of 0.17 and 0.04 of diffusion beyond it
     - 0.53
   * - Three inner contact rows, each a contact of 0.17 with 0.055 to the gate on either side
     - 0.84
   * - Four pull-up gates of 0.15
     - 0.60
   * - Bitcell width
     - 2.240

.. list-table:: Height of the bitcell at pull-up 2.4/0.15, pull-down 0.42/0.45 and access 0.42/0.4, um
   :header-rows: 1
   :widths: 70 30

   * - Part, from the pull-down centre line
     - Height
   * - Gate overhang of 0.13 and half the poly spacing of 0.21
     - 0.235
   * - Pull-down width
     - 0.42
   * - Clearance of gate overhang and poly spacing, 0.34, below and above the lower gate pad
     - 0.68
   * - Two gate pads, each a contact of 0.17 with 0.05 of poly on either side
     - 0.54
   * - One pull-up finger, half of 2.4
     - 1.20
   * - Clearance above the pull-up finger
     - 0.34
   * - Access diffusion 0.19 from the upper pad's contact, which lies 0.05 inside the pad
     - 0.14
   * - Two access contact rows, each of 0.055 to the gate, a contact of 0.17 and 0.06 of diffusion beyond it
     - 0.57
   * - Access gate length
     - 0.40
   * - n-diffusion to n-well spacing
     - 0.34
   * - Half the n-well separator of 0.84
     - 0.42
   * - Bitcell height
     - 5.285

The width holds while the pull-down fits under the outer pull-up finger, up to a length of 0.58 um at pull-up length 0.15 um, and while the wordline contact beside the BLB access device, which needs 1.83 um, fits in the cell. The hand calculation gives 2.240 x 5.285 um, 11.8384 um2. The geometry bench printed bitcell_width_um 2.240, bitcell_height_um 5.285 and bitcell_um2 11.8384 at every corner of the spec run, with four bitcells and eight access devices. The row bitcell_area asks for at most 10 um2 and is not met, and signoff/pending lists it as unmet:stretch:bitcell_area. tests/test_geometry.tcl checks the hand calculation against bitcell_plan and against the bench on a copy of the tile's layout.

Checks of the measurements
--------------------------

The SNM extraction, the write trip and the post scripts are the project's own measurements and have unit tests in tests/test_snm.tcl and tests/test_bench_post.tcl, run by ``make test``. They cover a square just past a limit, unequal lobes in both orders, the worse of two write directions in both orders, a cell that never flips, one that flips twice, one that flips with the wordline at ground, and missing, short, garbled and unordered curve files, which must fail. The largest-square and rotated-axis constructions are compared on butterflies that ngspice wrote at tt 27 C, and the write trip of the bench is compared with the ramp deck and with ngspice's own reading of the crossing.

The read current post script and the geometry bench have their own tests in tests/test_read_current.tcl and tests/test_geometry.tcl. The read current tests cover a cell state just inside and just past its limit, a body just inside and just past the ground level, the two points in both orders, a current of the wrong sign, two supplies, and missing, short, garbled and extra rows. The geometry tests cover unequal column gaps and row pitches in both orders, cells out of line, a missing or doubled cell, a single row, mirrored columns, a pitch of 10.01 um2 just past the row's limit at magscale 1 2 and the same tile at magscale 1 1, and missing and garbled layouts and netlists.

Figures of the extracted tile
-----------------------------

The table gives each bench's figure at every point of its rows, from ``signoff run signoff/sram16x16.toml`` started Fri Dec 25 02:27:39 UTC 2026 on the tile built from the sizing table with pull-up 2.4/0.15, header 18/0.15 and VBB 0.50 V. That run ended SIGNOFF OPEN, with drc, lvs and pex passing and every row of this page met. The read SNM has no limit at tt -40 C and tt 100 C, and the read bench does not run there.

.. list-table:: Figures in mV, with VDDC0 during the read
   :header-rows: 1
   :widths: 12 10 16 16 16 16

   * - Corner
     - T (C)
     - Read SNM
     - VDDC0 in read
     - Write margin
     - Assist hold
   * - tt
     - -40
     -
     -
     - 1278.4
     - 386.3
   * - tt
     - 27
     - 334.4
     - 1766.6
     - 1018.3
     - 472.4
   * - tt
     - 100
     -
     -
     - 702.9
     - 509.9
   * - ss
     - -40
     - 189.8
     - 1587.5
     - 1294.1
     - 278.5
   * - ss
     - 27
     - 293.4
     - 1593.2
     - 1072.3
     - 374.5
   * - ss
     - 100
     - 356.3
     - 1597.6
     - 787.9
     - 436.1
   * - ff
     - -40
     - 174.0
     - 1583.0
     - 1160.2
     - 350.7
   * - ff
     - 27
     - 248.8
     - 1588.6
     - 906.1
     - 422.0
   * - ff
     - 100
     - 283.8
     - 1592.8
     - 602.5
     - 439.5
   * - sf
     - -40
     - 96.8
     - 1577.9
     - 1433.7
     - 212.6
   * - sf
     - 27
     - 202.9
     - 1585.3
     - 1219.2
     - 317.0
   * - sf
     - 100
     - 284.6
     - 1591.1
     - 932.5
     - 420.5
   * - fs
     - -40
     - 276.2
     - 1590.9
     - 1024.7
     - 359.8
   * - fs
     - 27
     - 331.4
     - 1595.2
     - 778.6
     - 403.0
   * - fs
     - 100
     - 344.7
     - 1598.6
     - 484.2
     - 422.4

.. list-table:: Rows
   :header-rows: 1
   :widths: 22 18 20 40

   * - Row
     - Limit
     - Figure
     - Where
   * - read_snm_tt
     - at least 150 mV
     - 334.4 mV
     - tt 27 C
   * - read_snm_corners
     - at least 80 mV
     - 96.8 mV
     - sf -40 C, the least of 12 points
   * - write_margin
     - at least 300 mV
     - 484.2 mV
     - fs 100 C, the least of 15 points
   * - read_snm_mc
     - sigma/mean at most 0.25
     - 0.028
     - ss 100 C at 1.4 V, 50 samples with mean 281.5 mV, sigma 7.8 mV and least 257.6 mV
   * - assist_hold
     - at least 50 mV
     - 212.6 mV
     - sf -40 C, the least of 15 points

The read SNM at sf -40 C has the least margin, 16.8 mV. The write margin and the assist hold lie well above their limits at every point.
