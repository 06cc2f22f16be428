Cell ratio
==========

The bitlines rest at ground, so a read pulls the high storage node down through its access device, and the pull-up has to hold it. A write pulls the same node down against the same pull-up. Read SNM therefore asks for a strong pull-up and write margin for a weak one, and at 1.62 V no single pull-up width serves both. Each column's pull-ups run on their own supply VDDC, which the column's write assist lowers while WA is asserted. The pull-up is sized for read with VDDC at VDD, and the assist level is chosen for write. sizing/cell_ratio.tcl finds both from ngspice runs on the sky130 models and writes them to sizing/sizing.tcl, every key but vbb, which it reads from the table.

.. |run| replace:: the run of ``tclsh sizing/cell_ratio.tcl -work build/ratio/run`` started Thu Dec 24 23:27:41 UTC 2026

Run
---

Every figure on this page comes from |run|, unless a table names another run.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Item
     - Value
   * - Command
     - ``tclsh sizing/cell_ratio.tcl -work build/ratio/run``, all other settings at their defaults
   * - Started
     - Thu Dec 24 23:27:41 UTC 2026
   * - Simulator
     - ngspice-45 with the sky130A combined model library, one thread per run, two runs at a time
   * - VBB
     - 0.45 V, read from sizing/sizing.tcl
   * - Wall time
     - 1082 s for 133 ngspice runs, on a machine shared with other sign-off runs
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
     - 2.0 / 0.15 um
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
     - 0.84 / 6 um
     - MPULL, nfet_01v8 from VDDC to ground, gate WA
   * - vddc_write
     - 1.248 V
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

The search targets the read, write and hold limits raised by a guard of 15 mV, so that the extracted tile keeps some margin. The final judgement uses the limits alone.

Every MOS device carries drain and source areas and perimeters with 0.29 um of diffusion beside the gate. The benches are the following.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Circuit
   * - Read SNM
     - Two half cells with the word line at VDD, body at VBB, both bitlines at ground and VDDC at VDD. One storage node of each is forced from -0.05 V to VDD + 0.05 V at 345 points, and the SNM is the largest square of the smaller lobe of the butterfly.
   * - Column read SNM
     - The same butterfly with each half cell on a VDDC line of its own, fed through the chosen header with WA low.
   * - Write margin
     - Cell storing Q low with BL at VDD, BLB at ground, body at VBB and VDDC held at the level. The word line rises from 0 to VDD at 345 points, and the margin is VDD less the word line above which Q stays above QB. A jump to the new state and back, which the sweep can show near the lowest levels, does not lower the trip.
   * - VDDC level
     - Operating point of a written column of three cells with WA high, all word lines low and the other rows holding both states.
   * - Hold SNM
     - Unselected cell of the written column, word line and body at ground, VDDC at the level and the n-well at VDD. The butterfly is taken with BL at VDD and BLB at ground and again with the bitlines swapped, and the worse order counts.
   * - Fall time
     - Transient of a 16-cell column with 20 fF of VDDC wiring, from WA crossing VDD/2 to VDDC within a tenth of its swing from the settled level.

Both halves of a nominal cell are the same circuit, so the two half cells of a butterfly serve as its two curves. A mismatch deck instead draws 50 samples from the kit's mismatch section of the corner with seed 1. Each sample is a whole cell whose nodes are forced in turn through switched resistors, so both curves of its butterfly come from the same sample.

Search order
------------

The read search runs first, at sf -40 C, where the access device is strongest against the pull-up. It covers pull-up widths from 1.0 to 5.0 um in 0.1 um steps, access lengths from 0.15 to 0.40 um and pull-down lengths from 0.15 to 0.90 um, 1476 cells in all. For each pair of lengths the least width with 95 mV at sf -40 C is then run at the other read points, and widened a step at a time until it meets every read target. The cells that pass are ranked by the area of the bitcell generator's floor plan. On equal area the shorter access device comes first and then the longer pull-down, which matches better at no cost in area.

For the three smallest cells the write margin and hold SNM are swept over VDDC levels from VDD down to 0.48 V in 40 mV steps, at fs 100 C first, where the write is hardest, and then at the other points. At each point this gives a window of levels. Its top is the highest level below which every level meets 315 mV of write margin. Its bottom is the lowest level down to which every level keeps 65 mV of hold SNM.

The assist devices come from a grid of 72 trials, clamp widths from 4 to 24 um, pull widths of 0.42 and 0.84 um and pull lengths from 2 to 12 um. The VDDC level of each trial is found at every point, and the trial whose level lies farthest inside all windows is tried first. The header is the narrowest width from 2 to 40 um whose column read SNM meets the read limits. The chosen trial is then run on the column at every point. A trial that misses a row there is dropped. A trial that passes is run over 50 mismatch samples of the hold at every point. Where the least sample misses 50 mV, the hold target of that point is raised by the spread between the nominal figure and the least sample, and the trials are ranked again. The first cell whose assist meets every row is written to the table. The script exits non-zero, prints a FAIL line for each miss and writes no table when no cell and assist meet every row.

The first cell, pull-up 2.0/0.15, pull-down 0.42/0.45 and access 0.42/0.4, had its assist at the first trial, clamp 20/0.15 and pull 0.84/6. Its level windows were 0.50 V up to 1.34 V at fs 100 C, the tightest top, and the bottom of every window lay at the lowest level of the sweep.

Figures
-------

Figures of the chosen sizes at every point, from |run|. Read is the read SNM with VDDC at VDD, which the read_snm bench uses. Column read goes through the header. Write, VDDC and hold are taken at the column's level. The mismatch column gives the least and the mean of 50 samples. The tt points at -40 and 100 C have no read limit.

======  =====  =========  =========  ===========  =========  ===============  ==========
corner  T (C)  read (mV)  col. read  write (mV)   VDDC (V)   hold (mV)        least/mean
                          (mV)                                                (mV)
======  =====  =========  =========  ===========  =========  ===============  ==========
sf      -40    98.6       81.2       1412.8       0.685      207.0            181.7/197.7
fs      100    340.0      346.7      541.6        1.157      427.5            407.4/422.3
tt      27     320.8      316.8      1041.3       1.075      461.8            442.0/455.4
ss      -40    184.5      170.8      1295.1       0.696      253.9            223.9/238.8
ss      27     280.8      272.4      1087.8       0.851      364.5            344.7/358.0
ss      100    346.1      347.4      814.7        1.023      435.0            415.2/429.2
ff      -40    162.1      149.3      1163.2       0.828      341.8            319.5/334.8
ff      27     231.9      225.9      923.0        0.986      417.1            397.5/410.9
ff      100    270.5      271.4      631.0        1.160      442.1            422.7/437.1
sf      27     193.5      180.9      1205.6       0.843      313.6            291.1/307.1
sf      100    270.5      266.3      932.4        1.018      418.6            399.2/412.4
fs      -40    259.9      251.3      1059.6       0.824      351.6            330.7/345.3
fs      27     319.0      318.8      824.1        0.982      400.0            377.9/394.5
tt      -40    n/a        236.6      1287.2       0.919      373.6            350.8/366.5
tt      100    n/a        363.0      737.8        1.248      509.4            490.2/504.2
======  =====  =========  =========  ===========  =========  ===============  ==========

The least read SNM is 98.6 mV at sf -40 C, 18.6 mV above its limit. The least write margin is 541.6 mV at fs 100 C. The column read SNM at sf -40 C is 81.2 mV, 1.2 mV above the limit, since the header is the narrowest that meets the limit. The read mismatch row gives a mean of 267.1 mV, a sigma of 8.8 mV, a least sample of 243.9 mV and a sigma/mean of 0.033 at ss 100 C and 1.4 V, against a limit of 0.25.

VDDC takes 7.2 ns at tt -40 C to 14.0 ns at ss 100 C to settle within a tenth of its swing, since the pull is long and weak. A write must last that long before the word line rises, or the write margin above does not apply.

Hold at the assist level
------------------------

VDDC is shared by the 16 cells of a column, so each write puts the unselected cells of the written column at the assist level, with their n-well at VDD and one bitline at VDD. The write margin alone would accept any level low enough, so the hold SNM of such a cell sets the floor of each window, and the assist_hold row of signoff/sram16x16.toml judges it at 50 mV. The level of the chosen assist is lowest at sf -40 C, 0.685 V, where the nominal hold SNM is 207.0 mV and the least of 50 mismatch samples is 181.7 mV. No point needed its hold target raised.

The hold margin drops quickly once the level falls below about 0.7 V at cold corners. An earlier run of the search with a coarser hold grid and a weaker clamp chose a level of 0.65 V at ss -40 C for the cell with pull-down 0.42/0.15, where the least of 50 samples was 42.2 mV against a nominal 170.7 mV. That run was stopped, and the grid of this run replaced it.

Cell area
---------

The bitcell pitch is set by the bitcell generator, and its floor plan gives the area that ranks the cells. The pull-up is drawn as two fingers, so pu_w sets the cell height. The access and pull-down lengths add to it as well. The chosen cell is 2.24 um wide and 5.085 um high, 11.39 um2. The sizes of the table before this run, pull-up 3.1/0.15, pull-down 0.42/0.5 and access 0.42/0.15, gave 2.24 by 5.385 um, 12.06 um2. Both miss the 10 um2 of the stretch row bitcell_area.

The layout generators were checked at pull-up widths from 3.1 to 4.2 um, pull-down lengths from 0.5 to 0.8 um and an access length of 0.15 um. The chosen pull-up width of 2.0 um, pull-down length of 0.45 um and access length of 0.4 um lie outside that range. The header and clamp, 22 and 20 um wide, are also far wider than the earlier 2.0 and 1.0 um, and need folding into the column pitch.

Early point
-----------

The early point of the architecture, pull-up 2.0/0.15, pull-down 0.42/0.5 and access 0.42/0.15 without write assist, is kept in tests/cases/cell_ratio_early_point.tcl. ``tclsh sizing/cell_ratio.tcl -check tests/cases/cell_ratio_early_point.tcl`` runs it at every point with VDDC at VDD and judges it against the limits without guard. It fails read_snm_corners at sf and ff and write_margin at fs and at ss 100 C.

Early point, from the run of ``tclsh sizing/cell_ratio.tcl -check tests/cases/cell_ratio_early_point.tcl -work build/ratio/early`` started Thu Dec 24 23:57:17 UTC 2026, with VBB 0.50 V. Figures below a limit are marked with an asterisk.

======  =====  =========  ==========
corner  T (C)  read (mV)  write (mV)
======  =====  =========  ==========
sf      -40    0.0 *      626.3
fs      100    233.0      197.8 *
tt      27     156.6      423.8
ss      -40    82.7       409.7
ss      27     150.4      348.5
ss      100    208.2      282.6 *
ff      -40    12.6 *     494.5
ff      27     58.3 *     452.1
ff      100    96.0       423.8
sf      27     7.7 *      569.8
sf      100    61.1 *     513.3
fs      -40    162.2      282.6 *
fs      27     207.6      230.8 *
tt      -40    105.2      476.2
tt      100    195.4      382.0
======  =====  =========  ==========

The unit tests hold the result files of a check at sf -40 C, fs 100 C and tt 27 C, made with 101 points per sweep and VBB 0.45 V, and assert that the check fails read_snm_corners at sf -40 C and write_margin at fs 100 C and nothing else at those points.
