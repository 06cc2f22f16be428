Benches of bitcell_tile
=======================

Each bench is an xschem testbench under xschem/bench/, exported by ``make benches`` to a plain ngspice deck under bench/. ``signoff run signoff/sram16x16.toml`` runs each deck on the extracted tile at every corner and temperature of the rows that use its figures, and a Tcl script under bench/ then reads the curves that the deck wrote and prints the figures. The decks instantiate bitcell_tile through its pins and probe no inner net of the extracted netlist except to set the starting state of the other cells.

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

The rows read_snm_tt, read_snm_corners, read_snm_mc and write_margin are those of the specification. The row assist_hold is the project's own, at least 50 mV at every corner and at -40, 27 and 100 C, and it guards the unselected cells of a written column.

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

Checks of the measurements
--------------------------

The SNM extraction, the write trip and the post scripts are the project's own measurements and have unit tests in tests/test_snm.tcl and tests/test_bench_post.tcl, run by ``make test``. They cover a square just past a limit, unequal lobes in both orders, the worse of two write directions in both orders, a cell that never flips, one that flips twice, one that flips with the wordline at ground, and missing, short, garbled and unordered curve files, which must fail. The largest-square and rotated-axis constructions are compared on butterflies that ngspice wrote at tt 27 C, and the write trip of the bench is compared with the ramp deck and with ngspice's own reading of the crossing.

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
