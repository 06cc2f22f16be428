Cell ratio
==========

The bitlines rest at ground, so a read pulls the high storage node down through its access device, and the pull-up has to hold it. A write pulls the same node down against the same pull-up. Read SNM therefore asks for a strong pull-up and write margin for a weak one, and at 1.62 V no single pull-up width serves both. Each column's pull-ups run on their own supply VDDC, which the column's write assist lowers while WA is asserted. The pull-up is sized for read with VDDC fed through the header, and the assist level is chosen for write. sizing/cell_ratio.tcl finds both from ngspice runs on the sky130 models and writes them to sizing/sizing.tcl, every key but vbb, which it reads from the table.

.. list-table:: Runs
   :header-rows: 1
   :widths: 10 64 26

   * - Run
     - Command
     - Started
   * - S1
     - ``tclsh sizing/cell_ratio.tcl -work build/ratio/run4``, all other settings at their defaults
     - Fri Dec 25 02:02:48 UTC 2026
   * - B1
     - ``tclsh sizing/body_bias.tcl``, the run of Body bias, on the sizes of S1
     - Fri Dec 25 02:25:05 UTC 2026
   * - C3
     - ``bash .ci/run`` on a clean clone, whose ``signoff run signoff/sram16x16.toml`` runs the benches on the tile built from the table of S1
     - Fri Dec 25 06:37:12 UTC 2026
   * - E1
     - ``tclsh sizing/cell_ratio.tcl -check tests/cases/cell_ratio_early_point.tcl -work build/ratio/early3``
     - Fri Dec 25 02:48:42 UTC 2026
   * - K1
     - ``tclsh sizing/cell_ratio.tcl -check sizing/sizing.tcl -corners sf:-40 -work build/ratio/cmp0 -wire_res 0 -jobs 1`` on an earlier table, with pull-up 2.0/0.15, header 22 um and pull 0.84/6
     - Fri Dec 25 01:03:35 UTC 2026
   * - K2
     - ``signoff sim signoff/sram16x16.toml read_snm --corner sf --samples 0`` on the schematic tile of the same earlier table
     - Fri Dec 25 00:55:14 UTC 2026

Every figure on this page comes from run S1 unless a caption or sentence names another run. S1 ran ngspice-45 with the sky130A combined model library, one thread per run and two runs at a time, with VBB at 0.50 V as sizing/sizing.tcl held it. It made 133 ngspice runs in 1255 s, wrote its output to build/ratio/run4.out and its run folders under build/ratio/run4, met every row with its guard and wrote sizing/sizing.tcl. Run B1 kept VBB at 0.50 V on the sizes of S1, so the table is a fixed point of the two scripts, which use the same read guard of 25 mV.

Design
------

The script sizes the six devices of the cell and the three devices of the write assist. The pull-up length, the pull-down width and the access width stay at the values that the kit's nfet_01v8 and pfet_01v8 bins and the layout's minimum rules give. The header and clamp lengths stay at 0.15 um.

Chosen sizes.

=======================  ==============  ===================================================================
Key                      Value           Device
=======================  ==============  ===================================================================
pu_w / pu_l              2.4 / 0.15 um   pull-up pfet_01v8, source on VDDC, n-well at VDD
pd_w / pd_l              0.42 / 0.45 um  pull-down nfet_01v8
ax_w / ax_l              0.42 / 0.4 um   access nfet_01v8 in the row's isolated p-well
wa_hdr_w / wa_hdr_l      18 / 0.15 um    MHDR, pfet_01v8 from VDD to VDDC, gate WA
wa_clamp_w / wa_clamp_l  20 / 0.15 um    MCLAMP, pfet_01v8 from VDD to VDDC with its gate on VDDC
wa_pull_w / wa_pull_l    0.84 / 4 um     MPULL, nfet_01v8 from VDDC to ground, gate WA
vddc_write               1.219 V         highest VDDC level of a written column over all points, at tt 100 C
=======================  ==============  ===================================================================

With WA low the header ties VDDC to VDD. With WA high the header is off, the pull discharges VDDC, and the diode-connected clamp stops it about a pfet threshold below VDD. The level therefore tracks the pfet threshold, and is lowest at cold corners.

Method
------

The script reads the corners and rows of signoff/sram16x16.limits.toml and the assist_hold row of signoff/sram16x16.toml. It forms 15 points, the five process corners at -40, 27 and 100 C, with VDD at 1.8 V at tt and 1.62 V at the other corners. Each point carries the limit of each row that covers it.

Rows sized for.

================  ===============  ======================================
Row               Limit            Points
================  ===============  ======================================
read_snm_tt       150 mV           tt 27 C
read_snm_corners  80 mV            ss, ff, sf and fs at -40, 27 and 100 C
write_margin      300 mV           all 15 points
assist_hold       50 mV            all 15 points
read_snm_mc       sigma/mean 0.25  ss 100 C at 1.4 V, 50 mismatch samples
================  ===============  ======================================

The search aims at targets above the limits, so that the extracted tile keeps some margin. Each target is the limit raised by one of three guards. The final judgement uses the limits alone.

Guards.

===========  =====  ===================================================================================================
Guard        Value  Target it raises
===========  =====  ===================================================================================================
read_guard   25 mV  column read SNM of the read search and of the header choice, at every read point
write_guard  15 mV  write margin at the top of each level window, and every figure of a trial assist on the column
hold_guard   15 mV  hold SNM at the bottom of each level window, and each hold target raised after a mismatch shortfall
===========  =====  ===================================================================================================

The read guard covers what the script does not see of the extracted cell. At sf -40 C the extracted tile reads 10.8 mV below the column read of the script with the VDDC levels 1.3 mV apart, as the section Extracted tile sets out, and still meets the 80 mV limit by 16.8 mV.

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

The 72 ohm stands for the extracted wiring of VDDC, and the option -wire_res replaces it. With it the VDDC level of the column read lies within 1.3 mV of the tile's at every read point of C3. Without the wiring the column read follows the bench on the schematic tile. At sf -40 C on the earlier table, run K1 gave 74.1 mV with VDDC at 1595.9 mV, and the read_snm bench in run K2 gave 74.11 mV with VDDC at 1594.6 mV.

Both halves of a nominal cell are the same circuit, so the two half cells of the read butterfly serve as its two curves. A mismatch deck instead draws 50 samples from the kit's mismatch section of the corner with seed 1. Each sample is a whole cell whose nodes are forced in turn through switched resistors, so both curves of its butterfly come from the same sample.

Search order
------------

The read search runs first, at sf -40 C, where the access device is strongest against the pull-up. It takes the column read SNM through the widest header of the header grid, 24 um. It covers pull-up widths from 1.0 to 5.0 um in 0.1 um steps, access lengths from 0.15 to 0.40 um and pull-down lengths from 0.15 to 0.90 um, 1476 cells in all. For each pair of lengths the least width with 105 mV at sf -40 C is then run at the other read points, and widened a step at a time until it meets every read target. The cells that pass are ranked by the area of the bitcell generator's floor plan. On equal area the shorter access device comes first and then the longer pull-down, which matches better at no cost in area.

For the three smallest cells the write margin and hold SNM are swept over VDDC levels from VDD down in 40 mV steps to the lowest level not below 0.48 V, at fs 100 C first, where the write is hardest, and then at the other points. At each point this gives a window of levels. Its top is the highest level below which every level meets 315 mV of write margin. Its bottom is the lowest level down to which every level keeps 65 mV of hold SNM.

The assist devices come from a grid of 72 trials, clamp widths from 4 to 24 um, pull widths of 0.42 and 0.84 um and pull lengths from 2 to 12 um. The VDDC level of each trial is found at every point, and the trial whose level lies farthest inside all windows is tried first. The header is the narrowest width from 2 to 24 um, in 2 um steps, whose column read SNM meets the read target at every read point. The header grid stops at 24 um, so that a wider pull-up and not a wider header carries the read margin. The chosen trial is then run on the column at every point, where each figure must clear its limit by the write guard, and a trial that misses is dropped. A trial that passes is run over 50 mismatch samples of the hold at every point. Where the least sample misses 50 mV, the hold target of that point becomes the limit and the hold guard plus the spread between the nominal figure and the least sample, and the trials are ranked again. The first cell whose assist meets every row is written to the table. The script exits non-zero, prints a FAIL line for each miss and writes no table when no cell and assist meet every row.

In run S1 the first cell, pull-up 2.4/0.15, pull-down 0.42/0.45 and access 0.42/0.4, has its assist at the first trial, clamp 20/0.15 and pull 0.84/4, with the header at 18 um. No point needs its hold target raised. Its level windows run from 0.50 V up to 1.30 V at fs 100 C, the tightest top, and the bottom of every window lies at the lowest level of the sweep.

Figures
-------

Figures of the chosen sizes at every point, from run S1. Read is the read SNM with VDDC at VDD. Column read goes through the header and the wiring, as the read_snm bench does. Write, VDDC and hold are taken at the column's level. The mismatch column gives the least and the mean of 50 hold samples. The tt points at -40 and 100 C have no read limit.

======  =====  =========  =========  ===========  =========  ===============  ==========
corner  T (C)  read (mV)  col. read  write (mV)   VDDC (V)   hold (mV)        least/mean
                          (mV)                                                (mV)
======  =====  =========  =========  ===========  =========  ===============  ==========
sf      -40    142.0      107.6      1445.8       0.667      200.4            175.2/190.8
fs      100    357.2      347.2      565.1        1.128      413.7            394.1/408.5
tt      27     356.2      334.5      1067.4       1.051      452.3            432.9/445.8
ss      -40    222.0      192.8      1332.7       0.678      243.0            211.8/226.1
ss      27     316.2      293.8      1120.8       0.828      354.0            335.0/347.7
ss      100    373.1      359.5      847.7        0.994      420.4            401.0/414.6
ff      -40    204.7      175.7      1191.5       0.810      335.5            313.7/328.6
ff      27     265.6      244.9      951.3        0.963      406.8            387.3/400.6
ff      100    292.7      278.7      649.9        1.131      430.5            411.7/425.6
sf      27     234.7      206.3      1233.8       0.820      306.1            284.5/299.9
sf      100    303.0      284.3      960.7        0.989      407.8            389.0/401.8
fs      -40    294.1      270.2      1087.8       0.806      341.9            320.4/335.6
fs      27     345.6      330.1      857.1        0.959      386.8            364.3/381.3
tt      -40    n/a        263.0      1318.6       0.900      366.6            344.4/359.9
tt      100    n/a        367.8      758.7        1.219      498.0            479.3/492.8
======  =====  =========  =========  ===========  =========  ===============  ==========

Least figures of the run.

=====================  ========  ========  ============================================
Figure                 Least     Point     Target or limit
=====================  ========  ========  ============================================
Column read SNM        107.6 mV  sf -40 C  105 mV target, the limit and the read guard
Read SNM, VDDC at VDD  142.0 mV  sf -40 C  80 mV limit
Write margin           565.1 mV  fs 100 C  315 mV target, the limit and the write guard
Hold SNM               200.4 mV  sf -40 C  65 mV target, the limit and the hold guard
Least hold sample      175.2 mV  sf -40 C  50 mV limit
=====================  ========  ========  ============================================

The read mismatch row gives a mean of 293.0 mV, a sigma of 7.9 mV, a least sample of 272.3 mV and a sigma/mean of 0.027 at ss 100 C and 1.4 V, against a limit of 0.25. The script's mismatch deck holds VDDC at VDD.

The read SNM with VDDC at VDD is also taken by run B1, on the same sizes at VBB 0.50 V. It gives 145.1 mV at sf -40 C against 142.0 mV here, and lies 2.7 to 8.9 mV above this page at the other read points. That script mirrors one transfer curve in 5 mV steps instead of sweeping two half cells, and these runs do not show which difference makes the gap.

VDDC takes 5.3 ns at tt -40 C to 10.1 ns at ss 100 C to settle within a tenth of its swing, since the pull is long and weak. A write must last that long before the word line rises, or the write margin above does not apply. No second run or hand calculation checks the fall time.

Extracted tile
--------------

The layout built from the table of S1 went through the sign-off run of C3, which passed DRC, LVS and extraction of bitcell_tile. Its verdict is SIGNOFF OPEN, because the access, standby, offset and pattern benches are not written yet. Each spec run folder of that run holds its figures in post.log, and Benches of bitcell_tile gives the rows of the tile in its section Figures of the extracted tile.

The column read of S1 at each read point is compared below with the snm_mv of the read_snm run folder of that point in C3. The script's VDDC level comes from cread_q.txt in the column run folders of S1, and the tile's from the vddc_read_mv line of each read_snm run.log.

Column read of S1 against the read SNM of the extracted tile in run C3.

======  =====  ===========  ==============  ==========  ============  ==============
corner  T (C)  script (mV)  extracted (mV)  difference  script VDDC   extracted VDDC
                                            (mV)        (mV)          (mV)
======  =====  ===========  ==============  ==========  ============  ==============
sf      -40    107.6        96.81           -10.8       1579.2        1577.9
sf      27     206.3        202.92          -3.4        1585.9        1585.3
sf      100    284.3        284.57          +0.3        1591.4        1591.1
ss      -40    192.8        189.81          -3.0        1588.4        1587.5
ss      27     293.8        293.44          -0.4        1593.7        1593.2
ss      100    359.5        356.33          -3.2        1598.0        1597.6
ff      -40    175.7        173.97          -1.7        1582.8        1583.0
ff      27     244.9        248.78          +3.9        1588.0        1588.6
ff      100    278.7        283.77          +5.1        1592.3        1592.8
fs      -40    270.2        276.19          +6.0        1590.6        1590.9
fs      27     330.1        331.35          +1.2        1594.9        1595.2
fs      100    347.2        344.70          -2.5        1598.4        1598.6
tt      27     334.5        334.43          -0.1        1766.6        1766.6
======  =====  ===========  ==============  ==========  ============  ==============

At sf -40 C the extracted tile reads 10.8 mV below the script with the VDDC levels 1.3 mV apart, and meets the 80 mV limit by 16.8 mV. At the other twelve points the two lie within 6.0 mV, and the VDDC levels agree within 1.3 mV at every point. The 50 samples of the read mismatch row on the extracted tile, which take VDDC through the header, give a mean of 281.52 mV, a sigma of 7.81 mV, a least sample of 257.61 mV and a sigma/mean of 0.0277, against 293.0, 7.9 and 272.3 mV from the script.

The write margin of S1 at each point is compared below with the margin_mv of the write_margin run folder of that point in C3. The bench holds VDDC at the level that the tile's own write assist reaches at 6 us of a transient in which WA rises from 3 to 4 us, read here from the last row of write_margin_prep.dat.

Write margin of S1 against that of the extracted tile in run C3.

======  =====  ===========  ==============  ==========  ===========  ==============
corner  T (C)  script (mV)  extracted (mV)  difference  script VDDC  extracted VDDC
                                            (mV)        (V)          (V)
======  =====  ===========  ==============  ==========  ===========  ==============
sf      -40    1445.8       1433.73         -12.1       0.667        0.681
fs      100    565.1        484.20          -80.9       1.128        1.181
tt      27     1067.4       1018.32         -49.1       1.051        1.085
ss      -40    1332.7       1294.12         -38.6       0.678        0.709
ss      27     1120.8       1072.29         -48.5       0.828        0.864
ss      100    847.7        787.90          -59.8       0.994        1.035
ff      -40    1191.5       1160.24         -31.3       0.810        0.836
ff      27     951.3        906.14          -45.2       0.963        0.991
ff      100    649.9        602.45          -47.4       1.131        1.162
sf      27     1233.8       1219.20         -14.6       0.820        0.837
sf      100    960.7        932.46          -28.2       0.989        1.009
fs      -40    1087.8       1024.65         -63.1       0.806        0.856
fs      27     857.1        778.57          -78.5       0.959        1.010
tt      -40    1318.6       1278.43         -40.2       0.900        0.931
tt      100    758.7        702.88          -55.8       1.219        1.255
======  =====  ===========  ==============  ==========  ===========  ==============

The tile's assist settles 14 to 54 mV above the script's column level at every point, and its write margin lies 12 to 81 mV below the script's. Most of the gap comes from the level. The cell bench of S1 at fs 100 C, in build/ratio/run4/worker0/window_fs_100_015, gives 499.2 mV of write margin with VDDC held at 1.18 V, read from write_0_11.txt with the script's own margin procedure. The extracted tile gives 484.2 mV at 1.181 V. At the same level the extracted cell therefore loses about 15 mV, the size of the write guard, and the higher level accounts for the other 66 mV. These runs do not show why the tile's assist settles higher than the script's column. The vddc_write key of 1.219 V is the script's level at tt 100 C, where the tile reaches 1.255 V. The fs 100 C level of the tile still lies 119 mV below the top of that point's window.

Hold at the assist level
------------------------

VDDC is shared by the 16 cells of a column, so each write puts the unselected cells of the written column at the assist level, with their n-well at VDD and one bitline at VDD. The write margin alone would accept any level low enough, so the hold SNM of such a cell sets the floor of each window, and the assist_hold row of signoff/sram16x16.toml judges it at 50 mV. The level of the chosen assist is lowest at sf -40 C, 0.667 V, where the nominal hold SNM is 200.4 mV and the least of 50 mismatch samples is 175.2 mV. The assist_hold row of C3 is also least at that point, 212.59 mV with VDDC0 held at 0.680 V in its bench.

Cell area
---------

The bitcell pitch is set by the bitcell generator, and its floor plan gives the area that ranks the cells. The pull-up is drawn as two fingers, so pu_w sets the cell height. The access and pull-down lengths add to it as well. The chosen cell is 2.24 um wide and 5.285 um high, 11.84 um2, and misses the 10 um2 of the stretch row bitcell_area. The bitcell_tile, with a strap column on each side of its two columns, measures 403.4 um2 in the sign-off extraction. Its extracted netlist draws the two 18 um headers as 26 fingers of 1.38 to 1.385 um and the two 20 um clamps as 28 fingers of 1.425 to 1.43 um.

Early point
-----------

The early point of the architecture, pull-up 2.0/0.15, pull-down 0.42/0.5 and access 0.42/0.15 without write assist, is kept in tests/cases/cell_ratio_early_point.tcl. ``tclsh sizing/cell_ratio.tcl -check tests/cases/cell_ratio_early_point.tcl`` runs it at every point with VDDC at VDD and judges it against the limits without guard. At VBB 0.50 V it fails read_snm_corners at sf and ff, read_snm_tt by 1.1 mV, and write_margin at fs and at ss 100 C.

Early point at VBB 0.50 V, from run E1. Figures below a limit are marked with an asterisk.

======  =====  =========  ==========
corner  T (C)  read (mV)  write (mV)
======  =====  =========  ==========
sf      -40    0.0 *      621.6
fs      100    223.8      197.8 *
tt      27     148.9 *    418.6
ss      -40    82.0       409.7
ss      27     148.4      343.8
ss      100    203.0      282.6 *
ff      -40    10.8 *     489.8
ff      27     54.5 *     447.4
ff      100    88.4       423.8
sf      27     7.1 *      565.1
sf      100    56.3 *     508.6
fs      -40    160.1      277.8 *
fs      27     202.3      226.0 *
tt      -40    100.6      470.9
tt      100    183.3      382.0
======  =====  =========  ==========

The unit tests hold the result files of a check at sf -40 C, fs 100 C and tt 27 C, made with 101 points per sweep and VBB 0.45 V, and assert that the check fails read_snm_corners at sf -40 C and write_margin at fs 100 C and nothing else at those points. They also hold the column read files of run K1 and the read_snm.dat of run K2, and assert that the two SNMs at sf -40 C agree within 3 mV.
