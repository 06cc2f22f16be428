Cell ratio
==========

The bitlines rest at ground, so a read pulls the high storage node down through its access device, and the pull-up has to hold it. A write pulls the same node down against the same pull-up. Read SNM therefore asks for a strong pull-up and write margin for a weak one, and at 1.62 V no single pull-up width serves both. Each column's pull-ups run on their own supply VDDC, which the column's write assist lowers while WA is asserted. The pull-up is sized for read with VDDC fed through the header, and the assist level is chosen for write. sizing/cell_ratio.tcl finds both from ngspice runs on the sky130 models and writes them to sizing/sizing.tcl, every key but vbb, which it reads from the table.

.. |run| replace:: the run of ``tclsh sizing/cell_ratio.tcl -work build/ratio/run2`` started Fri Dec 25 01:06:49 UTC 2026

Run
---

Every figure on this page comes from |run|, unless a table names another run.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Item
     - Value
   * - Command
     - ``tclsh sizing/cell_ratio.tcl -work build/ratio/run2``, all other settings at their defaults
   * - Started
     - Fri Dec 25 01:06:49 UTC 2026
   * - Simulator
     - ngspice-45 with the sky130A combined model library, one thread per run, two runs at a time
   * - VBB
     - 0.45 V, read from sizing/sizing.tcl
   * - Wall time
     - 1280 s for 133 ngspice runs
   * - Result
     - all rows met with their guards, sizing/sizing.tcl written

Design
------

The script sizes the six devices of the cell and the three devices of the write assist. The pull-up length, the pull-down width and the access width stay at the values that the kit's nfet_01v8 and pfet_01v8 bins and the layout's minimum rules give. The header and clamp lengths stay at 0.15 um.

.. list-table:: Chosen sizes
   :header-rows: 1
   :widths: 22 18 60

   * - Key
     - Value
     - Device
   * - pu_w / pu_l
     - 2.2 / 0.15 um
     - pull-up pfet_01v8, source on VDDC, n-well at VDD
   * - pd_w / pd_l
     - 0.42 / 0.45 um
     - pull-down nfet_01v8
   * - ax_w / ax_l
     - 0.42 / 0.4 um
     - access nfet_01v8 in the row's isolated p-well
   * - wa_hdr_w / wa_hdr_l
     - 24 / 0.15 um
     - MHDR, pfet_01v8 from VDD to VDDC, gate WA
   * - wa_clamp_w / wa_clamp_l
     - 20 / 0.15 um
     - MCLAMP, pfet_01v8 from VDD to VDDC with its gate on VDDC
   * - wa_pull_w / wa_pull_l
     - 0.84 / 4 um
     - MPULL, nfet_01v8 from VDDC to ground, gate WA
   * - vddc_write
     - 1.219 V
     - highest VDDC level of a written column over all points, at tt 100 C

With WA low the header ties VDDC to VDD. With WA high the header is off, the pull discharges VDDC, and the diode-connected clamp stops it about a pfet threshold below VDD. The level therefore tracks the pfet threshold, and is lowest at cold corners.

Method
------

The script reads the corners and rows of signoff/sram16x16.limits.toml and the assist_hold row of signoff/sram16x16.toml. It forms 15 points, the five process corners at -40, 27 and 100 C, with VDD at 1.8 V at tt and 1.62 V at the other corners. Each point carries the limit of each row that covers it.

.. list-table:: Rows sized for
   :header-rows: 1
   :widths: 22 14 64

   * - Row
     - Limit
     - Points
   * - read_snm_tt
     - 150 mV
     - tt 27 C
   * - read_snm_corners
     - 80 mV
     - ss, ff, sf and fs at -40, 27 and 100 C
   * - write_margin
     - 300 mV
     - all 15 points
   * - assist_hold
     - 50 mV
     - all 15 points
   * - read_snm_mc
     - sigma/mean 0.25
     - ss 100 C at 1.4 V, 50 mismatch samples

The search targets the read, column read, write and hold limits raised by a guard of 15 mV, so that the extracted tile keeps some margin. The final judgement uses the limits alone.

Every MOS device carries drain and source areas, perimeters and squares for 0.29 um of diffusion beside the gate, as the kit's xschem symbols give them. The benches are the following.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Circuit
   * - Read SNM
     - Two half cells with the word line at VDD, body at VBB, both bitlines at ground and VDDC at VDD. One storage node of each is forced from -0.05 V to VDD + 0.05 V at 345 points, and the SNM is the largest square of the smaller lobe of the butterfly.
   * - Column read SNM
     - The method of bench/read_snm.spice on one cell. Its VDDC line runs from the header with WA low through 72 ohm of wiring. Two operating points, with Q and then QB forced to ground, give the VDDC level in either state, and VDDC is held at the lower one while Q and then QB are swept.
   * - Write margin
     - Cell storing Q low with BL at VDD, BLB at ground, body at VBB and VDDC held at the level. The word line rises from 0 to VDD at 345 points, and the margin is VDD less the word line above which Q stays above QB. A jump to the new state and back, which the sweep can show near the lowest levels, does not lower the trip.
   * - VDDC level
     - Operating point of a written column of three cells with WA high, all word lines low and the other rows holding both states.
   * - Hold SNM
     - Unselected cell of the written column, word line and body at ground, VDDC at the level and the n-well at VDD. The butterfly is taken with BL at VDD and BLB at ground and again with the bitlines swapped, and the worse order counts.
   * - Fall time
     - Transient of a 16-cell column with 20 fF of VDDC wiring, from WA crossing VDD/2 to VDDC within a tenth of its swing from the settled level.

The 72 ohm stands for the extracted wiring of VDDC, and the option -wire_res replaces it. With WA low and 150 uA drawn from the tile's VDDC0 pin at sf -40 C, the pin sits 43.3 mV below VDD on the extracted tile and 32.5 mV on the schematic, and 10.8 mV over 150 uA is 72 ohm.

Both halves of a nominal cell are the same circuit, so the two half cells of the read butterfly serve as its two curves. A mismatch deck instead draws 50 samples from the kit's mismatch section of the corner with seed 1. Each sample is a whole cell whose nodes are forced in turn through switched resistors, so both curves of its butterfly come from the same sample.

Search order
------------

The read search runs first, at sf -40 C, where the access device is strongest against the pull-up. It takes the column read SNM through the widest header of the header grid, 24 um. It covers pull-up widths from 1.0 to 5.0 um in 0.1 um steps, access lengths from 0.15 to 0.40 um and pull-down lengths from 0.15 to 0.90 um, 1476 cells in all. For each pair of lengths the least width with 95 mV at sf -40 C is then run at the other read points, and widened a step at a time until it meets every read target. The cells that pass are ranked by the area of the bitcell generator's floor plan. On equal area the shorter access device comes first and then the longer pull-down, which matches better at no cost in area.

For the three smallest cells the write margin and hold SNM are swept over VDDC levels from VDD down to 0.48 V in 40 mV steps, at fs 100 C first, where the write is hardest, and then at the other points. At each point this gives a window of levels. Its top is the highest level below which every level meets 315 mV of write margin. Its bottom is the lowest level down to which every level keeps 65 mV of hold SNM.

The assist devices come from a grid of 72 trials, clamp widths from 4 to 24 um, pull widths of 0.42 and 0.84 um and pull lengths from 2 to 12 um. The VDDC level of each trial is found at every point, and the trial whose level lies farthest inside all windows is tried first. The header is the narrowest width from 2 to 24 um, in 2 um steps, whose column read SNM meets the read target at every read point. The header grid stops at 24 um, where the earlier run went to 40 um, so that a wider pull-up and not a wider header carries the read margin. The chosen trial is then run on the column at every point. A trial that misses a target there is dropped. A trial that passes is run over 50 mismatch samples of the hold at every point. Where the least sample misses 50 mV, the hold target of that point is raised by the spread between the nominal figure and the least sample, and the trials are ranked again. The first cell whose assist meets every row is written to the table. The script exits non-zero, prints a FAIL line for each miss and writes no table when no cell and assist meet every row.

The first cell, pull-up 2.2/0.15, pull-down 0.42/0.45 and access 0.42/0.4, had its assist at the first trial, clamp 20/0.15 and pull 0.84/4, with the header at 24 um. Its level windows were 0.50 V up to 1.30 V at fs 100 C, the tightest top, and the bottom of every window lay at the lowest level of the sweep.

Figures
-------

Figures of the chosen sizes at every point, from |run|. Read is the read SNM with VDDC at VDD. Column read goes through the header and the wiring, as the read_snm bench does. Write, VDDC and hold are taken at the column's level. The mismatch column gives the least and the mean of 50 hold samples. The tt points at -40 and 100 C have no read limit.

======  =====  =========  =========  ===========  =========  ===============  ==========
corner  T (C)  read (mV)  col. read  write (mV)   VDDC (V)   hold (mV)        least/mean
                          (mV)                                                (mV)
======  =====  =========  =========  ===========  =========  ===============  ==========
sf      -40    121.9      95.3       1422.2       0.667      199.4            173.8/189.6
fs      100    346.3      338.1      565.1        1.128      415.0            395.1/409.9
tt      27     336.7      319.0      1062.2       1.051      451.8            432.3/445.3
ss      -40    204.9      182.0      1309.2       0.678      242.7            210.9/225.5
ss      27     299.2      281.5      1106.7       0.828      353.6            334.2/347.3
ss      100    358.6      347.7      843.0        0.994      421.1            401.5/415.3
ff      -40    184.5      161.5      1177.3       0.810      334.7            312.9/327.9
ff      27     248.2      231.4      941.9        0.963      407.1            387.5/400.8
ff      100    279.4      267.9      649.9        1.131      432.4            413.2/427.3
sf      27     214.9      192.6      1224.4       0.820      304.6            282.8/298.3
sf      100    285.9      270.8      956.0        0.989      406.9            387.9/400.8
fs      -40    277.9      258.9      1073.7       0.806      342.2            320.9/335.9
fs      27     331.4      318.8      847.7        0.959      387.6            365.6/382.2
tt      -40    n/a        246.7      1302.9       0.900      365.6            343.2/359.1
tt      100    n/a        355.2      758.7        1.219      499.1            480.0/493.9
======  =====  =========  =========  ===========  =========  ===============  ==========

The least column read SNM is 95.3 mV at sf -40 C, 15.3 mV above the limit. The least write margin is 565.1 mV at fs 100 C. The read mismatch row gives a mean of 280.9 mV, a sigma of 8.4 mV, a least sample of 258.9 mV and a sigma/mean of 0.030 at ss 100 C and 1.4 V, against a limit of 0.25.

VDDC takes 5.2 ns at tt -40 C to 10.0 ns at ss 100 C to settle within a tenth of its swing, since the pull is long and weak. A write must last that long before the word line rises, or the write margin above does not apply.

Column read against the bench
-----------------------------

The column read of the table before this run (pull-up 2.0/0.15, header 22 um, pull 0.84/6) at sf -40 C was taken by the script in check mode with and without the wiring resistance, and compared with bench/read_snm.spice. The schematic figure comes from a signoff sim run of read_snm at sf started 00:55:14 UTC, and the extracted figure from the whole sign-off run started 00:46:49 UTC.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Run
     - wiring
     - VDDC (mV)
     - SNM (mV)
   * - ``tclsh sizing/cell_ratio.tcl -check sizing/sizing.tcl -corners sf:-40 -work build/ratio/cmp0 -wire_res 0 -jobs 1``, 01:03:35 UTC
     - none
     - 1595.9
     - 74.1
   * - read_snm bench on the schematic tile
     - none
     - 1594.6
     - 74.11
   * - ``tclsh sizing/cell_ratio.tcl -check sizing/sizing.tcl -corners sf:-40 -work build/ratio/cmp72 -jobs 1``, 01:03:35 UTC
     - 72 ohm
     - 1586.9
     - 67.5
   * - read_snm bench on the extracted tile
     - extracted
     - 1586.0
     - 54.92

The script agrees with the bench on the schematic. On the extracted tile the VDDC level agrees within 1 mV, but the SNM is 12.6 mV lower, so the rest of the loss lies in the extracted cell and not in the VDDC line. The 15 mV read guard covers it at these sizes.

The table of this run was then checked on the extracted tile in a copy of the tree, build/ratio/tree, with ``make layout netlists`` and ``signoff sim signoff/sram16x16.toml read_snm --corner C --samples 0``, started at 01:30:51 (sf), 01:31:04 (ff) and 01:31:18 UTC (tt).

======  =====  ===================  ===================  ===============
corner  T (C)  script (mV)          extracted (mV)       extracted VDDC
                                                         (mV)
======  =====  ===================  ===================  ===============
sf      -40    95.3                 84.82                1588.2
sf      27     192.6                189.65               1593.5
sf      100    270.8                271.64               1597.9
ff      -40    161.5                160.16               1591.7
ff      27     231.4                236.46               1595.8
ff      100    267.9                274.18               1599.0
tt      -40    246.7                244.85               1769.8
tt      27     319.0                319.78               1774.3
tt      100    355.2                356.27               1778.0
======  =====  ===================  ===================  ===============

At sf -40 C the script's column read is 95.3 mV against 84.82 mV on the extracted tile, 10.5 mV apart, with the VDDC levels 1587.9 and 1588.2 mV. The extracted figure meets the 80 mV limit by 4.8 mV. At the other points the two lie within 7 mV. The sf sim run exits 1 only because the sim command also holds the sf figures against read_snm_tt. The write margin and assist hold rows of the new table were not run on the extracted tile.

Hold at the assist level
------------------------

VDDC is shared by the 16 cells of a column, so each write puts the unselected cells of the written column at the assist level, with their n-well at VDD and one bitline at VDD. The write margin alone would accept any level low enough, so the hold SNM of such a cell sets the floor of each window, and the assist_hold row of signoff/sram16x16.toml judges it at 50 mV. The level of the chosen assist is lowest at sf -40 C, 0.667 V, where the nominal hold SNM is 199.4 mV and the least of 50 mismatch samples is 173.8 mV. No point needed its hold target raised. The hold margin drops quickly once the level falls below about 0.7 V at cold corners.

Cell area
---------

The bitcell pitch is set by the bitcell generator, and its floor plan gives the area that ranks the cells. The pull-up is drawn as two fingers, so pu_w sets the cell height. The access and pull-down lengths add to it as well. The chosen cell is 2.24 um wide and 5.185 um high, 11.61 um2, against 11.39 um2 for the pull-up of 2.0 um in the table before this run. It misses the 10 um2 of the stretch row bitcell_area.

``make layout netlists`` ran on the new table in build/ratio/tree before the extracted read runs above. DRC and LVS of the new table were not run for this page. The header and clamp, 24 and 20 um wide, need folding into the column pitch.

Early point
-----------

The early point of the architecture, pull-up 2.0/0.15, pull-down 0.42/0.5 and access 0.42/0.15 without write assist, is kept in tests/cases/cell_ratio_early_point.tcl. ``tclsh sizing/cell_ratio.tcl -check tests/cases/cell_ratio_early_point.tcl`` runs it at every point with VDDC at VDD and judges it against the limits without guard. It fails read_snm_corners at sf and ff and write_margin at fs and at ss 100 C.

Early point, from the run of ``tclsh sizing/cell_ratio.tcl -check tests/cases/cell_ratio_early_point.tcl -work build/ratio/early2`` started Fri Dec 25 01:31:38 UTC 2026, with VBB 0.45 V. Figures below a limit are marked with an asterisk.

======  =====  =========  ==========
corner  T (C)  read (mV)  write (mV)
======  =====  =========  ==========
sf      -40    0.0 *      607.5
fs      100    230.2      179.0 *
tt      27     155.7      402.9
ss      -40    89.8       390.9
ss      27     156.3      329.7
ss      100    210.3      263.7 *
ff      -40    17.7 *     475.6
ff      27     61.3 *     433.3
ff      100    94.7       409.7
sf      27     9.5 *      546.3
sf      100    63.2 *     494.5
fs      -40    167.9      263.7 *
fs      27     209.7      211.9 *
tt      -40    107.7      455.2
tt      100    189.5      366.3
======  =====  =========  ==========

The unit tests hold the result files of a check at sf -40 C, fs 100 C and tt 27 C, made with 101 points per sweep and VBB 0.45 V, and assert that the check fails read_snm_corners at sf -40 C and write_margin at fs 100 C and nothing else at those points. They also hold the column read files of the check without wiring started 01:03:35 UTC and the read_snm.dat of the schematic bench run started 00:55:14 UTC, and assert that the two SNMs at sf -40 C agree within 3 mV.
