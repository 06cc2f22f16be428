Cell ratio
==========

The bitlines rest at ground, so a read pulls the high storage node down through its access device, and the pull-up has to hold it. A write pulls the same node down against the same pull-up. Read SNM therefore asks for a strong pull-up and write margin for a weak one, and at 1.62 V no single pull-up width serves both. Each column's pull-ups run on their own supply VDDC, which the column's write assist lowers while WA is asserted. The pull-up is sized for read with VDDC fed through the header, and the assist level is chosen for write. sizing/cell_ratio.tcl finds both from ngspice runs on the sky130 models and writes them to sizing/sizing.tcl, every key but vbb, which it reads from the table.

.. |run| replace:: the run of ``tclsh sizing/cell_ratio.tcl -work build/ratio/run3`` started Fri Dec 25 01:34:00 UTC 2026

.. |tile| replace:: the whole sign-off run in the tree copy build/probe/whole23 started Fri Dec 25 01:53:55 UTC 2026

Run
---

Every figure on this page comes from |run|, unless a table names another run.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Item
     - Value
   * - Command
     - ``tclsh sizing/cell_ratio.tcl -work build/ratio/run3``, all other settings at their defaults
   * - Started
     - Fri Dec 25 01:34:00 UTC 2026
   * - Output
     - build/ratio/run3.out, run folders under build/ratio/run3
   * - Simulator
     - ngspice-45 with the sky130A combined model library, one thread per run, two runs at a time
   * - VBB
     - 0.45 V, read from sizing/sizing.tcl
   * - Wall time
     - 1442 s for 133 ngspice runs
   * - Result
     - exit 0, every row met with its guard, sizing/sizing.tcl written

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
     - 2.3 / 0.15 um
     - pull-up pfet_01v8, source on VDDC, n-well at VDD
   * - pd_w / pd_l
     - 0.42 / 0.45 um
     - pull-down nfet_01v8
   * - ax_w / ax_l
     - 0.42 / 0.4 um
     - access nfet_01v8 in the row's isolated p-well
   * - wa_hdr_w / wa_hdr_l
     - 22 / 0.15 um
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

The search aims at targets above the limits, so that the extracted tile keeps some margin. Each target is the limit raised by one of three guards. The final judgement uses the limits alone.

.. list-table:: Guards
   :header-rows: 1
   :widths: 18 12 70

   * - Guard
     - Value
     - Target it raises
   * - read_guard
     - 25 mV
     - column read SNM of the read search and of the header choice, at every read point
   * - write_guard
     - 15 mV
     - write margin at the top of each level window, and every figure of a trial assist on the column
   * - hold_guard
     - 15 mV
     - hold SNM at the bottom of each level window, and each hold target raised after a mismatch shortfall

The read guard was 15 mV in the run of ``tclsh sizing/cell_ratio.tcl -work build/ratio/run2`` started Fri Dec 25 01:06:49 UTC 2026, which chose a pull-up of 2.2 um and a header of 24 um. Its column read at sf -40 C was 95.3 mV with VDDC at 1587.9 mV. The read_snm bench on the extracted tile of those sizes, run with ``signoff sim signoff/sram16x16.toml read_snm --corner sf --samples 0`` in the tree copy build/ratio/tree at 01:30:51 UTC, gave 84.82 mV with VDDC at 1588.2 mV. The VDDC levels agree, so the 10.5 mV lies inside the extracted cell, where the wiring resistance of the script does not reach, and the extracted figure kept only 4.8 mV above the limit. The read guard therefore adds 10 mV. The hold floor and the raised hold targets took the read guard before and now take the hold guard, so their targets stay at 15 mV above the limit.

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

The 72 ohm stands for the extracted wiring of VDDC, and the option -wire_res replaces it. With WA low and 150 uA drawn from the tile's VDDC0 pin at sf -40 C, the pin sits 43.3 mV below VDD on the extracted tile and 32.5 mV on the schematic, and 10.8 mV over 150 uA is 72 ohm. Without the wiring the column read follows the bench on the schematic tile. For the sizes before run2 (pull-up 2.0/0.15, header 22 um, pull 0.84/6) at sf -40 C, the run of ``tclsh sizing/cell_ratio.tcl -check sizing/sizing.tcl -corners sf:-40 -work build/ratio/cmp0 -wire_res 0 -jobs 1`` started 01:03:35 UTC gave 74.1 mV with VDDC at 1595.9 mV, and bench/read_snm.spice on the schematic tile in the signoff sim run started 00:55:14 UTC gave 74.11 mV with VDDC at 1594.6 mV.

Both halves of a nominal cell are the same circuit, so the two half cells of the read butterfly serve as its two curves. A mismatch deck instead draws 50 samples from the kit's mismatch section of the corner with seed 1. Each sample is a whole cell whose nodes are forced in turn through switched resistors, so both curves of its butterfly come from the same sample.

Search order
------------

The read search runs first, at sf -40 C, where the access device is strongest against the pull-up. It takes the column read SNM through the widest header of the header grid, 24 um. It covers pull-up widths from 1.0 to 5.0 um in 0.1 um steps, access lengths from 0.15 to 0.40 um and pull-down lengths from 0.15 to 0.90 um, 1476 cells in all. For each pair of lengths the least width with 105 mV at sf -40 C is then run at the other read points, and widened a step at a time until it meets every read target. The cells that pass are ranked by the area of the bitcell generator's floor plan. On equal area the shorter access device comes first and then the longer pull-down, which matches better at no cost in area.

For the three smallest cells the write margin and hold SNM are swept over VDDC levels from VDD down in 40 mV steps to the lowest level not below 0.48 V, at fs 100 C first, where the write is hardest, and then at the other points. At each point this gives a window of levels. Its top is the highest level below which every level meets 315 mV of write margin. Its bottom is the lowest level down to which every level keeps 65 mV of hold SNM.

The assist devices come from a grid of 72 trials, clamp widths from 4 to 24 um, pull widths of 0.42 and 0.84 um and pull lengths from 2 to 12 um. The VDDC level of each trial is found at every point, and the trial whose level lies farthest inside all windows is tried first. The header is the narrowest width from 2 to 24 um, in 2 um steps, whose column read SNM meets the read target at every read point. The header grid stops at 24 um, so that a wider pull-up and not a wider header carries the read margin. The chosen trial is then run on the column at every point, where each figure must clear its limit by the write guard, and a trial that misses is dropped. A trial that passes is run over 50 mismatch samples of the hold at every point. Where the least sample misses 50 mV, the hold target of that point becomes the limit and the hold guard plus the spread between the nominal figure and the least sample, and the trials are ranked again. The first cell whose assist meets every row is written to the table. The script exits non-zero, prints a FAIL line for each miss and writes no table when no cell and assist meet every row.

The first cell, pull-up 2.3/0.15, pull-down 0.42/0.45 and access 0.42/0.4, had its assist at the first trial, clamp 20/0.15 and pull 0.84/4, with the header at 22 um. Its level windows were 0.50 V up to 1.30 V at fs 100 C, the tightest top, and the bottom of every window lay at the lowest level of the sweep.

Figures
-------

Figures of the chosen sizes at every point, from |run|. Read is the read SNM with VDDC at VDD. Column read goes through the header and the wiring, as the read_snm bench does. Write, VDDC and hold are taken at the column's level. The mismatch column gives the least and the mean of 50 hold samples. The tt points at -40 and 100 C have no read limit.

======  =====  =========  =========  ===========  =========  ===============  ==========
corner  T (C)  read (mV)  col. read  write (mV)   VDDC (V)   hold (mV)        least/mean
                          (mV)                                                (mV)
======  =====  =========  =========  ===========  =========  ===============  ==========
sf      -40    134.2      105.4      1422.2       0.667      199.9            174.5/190.2
fs      100    353.0      344.4      560.4        1.128      414.4            394.6/409.2
tt      27     348.2      329.6      1057.0       1.051      452.1            432.6/445.6
ss      -40    215.7      191.1      1309.2       0.678      242.8            211.3/225.8
ss      27     309.6      290.7      1106.7       0.828      353.8            334.6/347.5
ss      100    367.3      355.7      838.3        0.994      420.8            401.3/415.0
ff      -40    197.0      172.5      1177.3       0.810      335.1            313.3/328.2
ff      27     258.9      241.2      941.9        0.963      407.0            387.4/400.7
ff      100    287.6      275.5      640.5        1.131      431.4            412.5/426.4
sf      27     226.8      202.9      1219.7       0.820      305.4            283.7/299.1
sf      100    296.1      280.1      951.3        0.989      407.3            388.4/401.3
fs      -40    288.3      268.1      1073.7       0.806      342.1            320.6/335.7
fs      27     340.3      327.1      843.0        0.959      387.2            364.8/381.8
tt      -40    n/a        258.7      1297.7       0.900      366.1            343.8/359.5
tt      100    n/a        363.5      753.5        1.219      498.5            479.6/493.4
======  =====  =========  =========  ===========  =========  ===============  ==========

.. list-table:: Least figures of the run
   :header-rows: 1
   :widths: 34 16 16 34

   * - Figure
     - Least
     - Point
     - Target or limit
   * - Column read SNM
     - 105.4 mV
     - sf -40 C
     - 105 mV target, the limit and the read guard
   * - Read SNM, VDDC at VDD
     - 134.2 mV
     - sf -40 C
     - 80 mV limit
   * - Write margin
     - 560.4 mV
     - fs 100 C
     - 315 mV target, the limit and the write guard
   * - Hold SNM
     - 199.9 mV
     - sf -40 C
     - 65 mV target, the limit and the hold guard
   * - Least hold sample
     - 174.5 mV
     - sf -40 C
     - 50 mV limit

The read mismatch row gives a mean of 288.8 mV, a sigma of 8.2 mV, a least sample of 267.3 mV and a sigma/mean of 0.028 at ss 100 C and 1.4 V, against a limit of 0.25. The script's mismatch deck holds VDDC at VDD.

VDDC takes 5.3 ns at tt -40 C to 10.1 ns at ss 100 C to settle within a tenth of its swing, since the pull is long and weak. A write must last that long before the word line rises, or the write margin above does not apply. No second run or hand calculation checks the fall time or the read SNM with VDDC at VDD.

Extracted tile
--------------

The sizes of run3 went through |tile|. Its output is build/probe/whole23/whole.txt and its report build/probe/whole23/build/signoff/sram16x16/report.json, and each spec run folder under build/probe/whole23/build/signoff/sram16x16/spec holds its figures in post.log. DRC, LVS and extraction of bitcell_tile passed. The verdict is SIGNOFF OPEN, because the access, standby, retention, offset and pattern benches are not written yet. The rows that this page sizes for gave the following.

.. list-table::
   :header-rows: 1
   :widths: 24 20 20 36

   * - Row
     - Limit
     - Worst
     - Point
   * - read_snm_tt
     - 150 mV
     - 330.24 mV
     - tt 27 C
   * - read_snm_corners
     - 80 mV
     - 95.20 mV
     - sf -40 C
   * - write_margin
     - 300 mV
     - 478.90 mV
     - fs 100 C
   * - read_snm_mc
     - sigma/mean 0.25
     - 0.0248
     - ss 100 C at 1.4 V, 50 samples
   * - assist_hold
     - 50 mV
     - 212.04 mV
     - sf -40 C

The column read of run3 at each read point is compared below with the snm_mv of the read_snm run folder of that point. The script's VDDC level comes from cread_q.txt in the column run folders of build/ratio/run3, and the tile's from the vddc_read_mv line of each read_snm run.log.

======  =====  ===========  ==============  ==========  ============  ==============
corner  T (C)  script (mV)  extracted (mV)  difference  script VDDC   extracted VDDC
                                            (mV)        (mV)          (mV)
======  =====  ===========  ==============  ==========  ============  ==============
sf      -40    105.4        95.20           -10.2       1585.7        1585.5
sf      27     202.9        200.15          -2.8        1591.2        1591.5
sf      100    280.1        280.86          +0.8        1595.7        1596.2
ss      -40    191.1        188.76          -2.3        1593.4        1593.3
ss      27     290.7        290.70          0.0         1597.8        1598.0
ss      100    355.7        352.45          -3.2        1601.4        1601.5
ff      -40    172.5        171.47          -1.0        1588.4        1589.6
ff      27     241.2        245.96          +4.8        1592.8        1594.1
ff      100    275.5        281.26          +5.8        1596.4        1597.5
fs      -40    268.1        274.74          +6.6        1595.1        1596.1
fs      27     327.1        328.77          +1.7        1598.7        1599.6
fs      100    344.4        341.99          -2.4        1601.6        1602.3
tt      27     329.6        330.24          +0.6        1771.5        1772.4
======  =====  ===========  ==============  ==========  ============  ==============

At sf -40 C the extracted tile reads 10.2 mV below the script with the VDDC levels 0.2 mV apart, close to the 10.5 mV of run2, and meets the 80 mV limit by 15.2 mV. At the other twelve points the two lie within 6.6 mV. The 50 samples of the read mismatch row on the extracted tile, which take VDDC through the header, gave a mean of 278.67 mV, a sigma of 6.92 mV and a least sample of 260.55 mV, against 288.8, 8.2 and 267.3 mV from the script.

The write margin of run3 at each point is compared below with the margin_mv of the write_margin run folder of that point. The bench holds VDDC at the level that the tile's own write assist reaches at 6 us of a transient in which WA rises from 3 to 4 us, read here from the last row of write_margin_prep.dat.

======  =====  ===========  ==============  ==========  ===========  ==============
corner  T (C)  script (mV)  extracted (mV)  difference  script VDDC  extracted VDDC
                                            (mV)        (V)          (V)
======  =====  ===========  ==============  ==========  ===========  ==============
sf      -40    1422.2       1411.43         -10.8       0.667        0.681
fs      100    560.4        478.90          -81.5       1.128        1.181
tt      27     1057.0       1008.20         -48.8       1.051        1.085
ss      -40    1309.2       1271.80         -37.4       0.678        0.709
ss      27     1106.7       1058.97         -47.7       0.828        0.864
ss      100    838.3        780.59          -57.7       0.994        1.035
ff      -40    1177.3       1144.24         -33.1       0.810        0.836
ff      27     941.9        896.14          -45.8       0.963        0.991
ff      100    640.5        597.45          -43.0       1.131        1.162
sf      27     1219.7       1204.90         -14.8       0.820        0.837
sf      100    951.3        925.46          -25.8       0.989        1.009
fs      -40    1073.7       1007.34         -66.4       0.806        0.856
fs      27     843.0        767.57          -75.4       0.959        1.010
tt      -40    1297.7       1262.32         -35.4       0.900        0.931
tt      100    753.5        698.88          -54.6       1.219        1.255
======  =====  ===========  ==============  ==========  ===========  ==============

The tile's assist settles 14 to 54 mV above the script's column level at every point, and its write margin lies 11 to 82 mV below the script's. Most of the gap comes from the level. The cell bench of run3 at fs 100 C, in build/ratio/run3/worker0/window_fs_100_015, gives 494.5 mV of write margin with VDDC held at 1.18 V, read from write_0_11.txt with the script's own margin procedure. The extracted tile gives 478.9 mV at 1.181 V. At the same level the extracted cell therefore loses about 15 mV, the size of the write guard, and the higher level accounts for the other 66 mV. These runs do not show why the tile's assist settles higher than the script's column. The vddc_write key of 1.219 V is the script's level at tt 100 C, where the tile reaches 1.255 V. The fs 100 C level of the tile still lies 119 mV below the top of that point's window.

Hold at the assist level
------------------------

VDDC is shared by the 16 cells of a column, so each write puts the unselected cells of the written column at the assist level, with their n-well at VDD and one bitline at VDD. The write margin alone would accept any level low enough, so the hold SNM of such a cell sets the floor of each window, and the assist_hold row of signoff/sram16x16.toml judges it at 50 mV. The level of the chosen assist is lowest at sf -40 C, 0.667 V, where the nominal hold SNM is 199.9 mV and the least of 50 mismatch samples is 174.5 mV. No point needed its hold target raised. The assist_hold row of |tile| gave 212.04 mV at that point, with the tile's level at 0.681 V.

Cell area
---------

The bitcell pitch is set by the bitcell generator, and its floor plan gives the area that ranks the cells. The pull-up is drawn as two fingers, so pu_w sets the cell height. The access and pull-down lengths add to it as well. The chosen cell is 2.24 um wide and 5.235 um high, 11.73 um2, and misses the 10 um2 of the stretch row bitcell_area. The bitcell_tile of |tile| measures 368.9 um2. Its extracted netlist draws the two 22 um headers as 32 fingers of 1.375 um and the two 20 um clamps as 28 fingers of 1.425 to 1.43 um.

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
