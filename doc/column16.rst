Column slice column16
=====================

column16 is the bit slice of one data bit on a full column. It holds 16 rows by 2 columns of the core inside their own guard ring, and above the ring the bit-line periphery of the slice: a predischarge cell on each column, the column mux across both columns and the write driver on top. The periphery benches run on its extracted layout, so that every bit line carries the load of 16 cells, the strap column and the wires across the ring. layout/column16.tcl draws it from the parametric core generator layout/core.tcl, and xschem/column16.sch is its schematic.

.. list-table:: Runs cited on this page
   :header-rows: 1
   :widths: 18 56 26

   * - Run
     - Command
     - Started
   * - C4
     - ``bash .ci/run`` on a clean clone of commit 0c20a37 with an empty HOME, on eight cores, which runs ``signoff run signoff/sram16x16.toml``
     - Fri Dec 25 07:49:38 UTC 2026

Parametric core
---------------

``core NAME ROWS COLUMNS`` in layout/core.tcl draws a core of an even number of rows from 2 to 16 and of 2 to 16 columns, with its write-assist row and guard ring. Row 0 sits on the write-assist row and each odd row is mirrored onto the row below it, so that two access strips meet at an n-well separator. A strap column follows every fourth bitcell column and the last one. Places fall on the 5 nm grid. bitcell_tile is the 2x2 core and is drawn as before.

Floorplan
---------

The origin is the lower left corner of the core box. The guard ring extends 2.015 um beyond the core box on every side. The periphery starts 5.53 um above the core box, which is the deep n-well offset of the ring plus the kit's 4.5 um spacing from deep n-well to n-well. The predischarge cells sit on the columns' own x places, and the mux and the write driver start at the core's side margin.

.. list-table:: Floorplan of column16, um
   :header-rows: 1
   :widths: 30 22 48

   * - Part
     - Bottom y
     - Extent
   * - write-assist row
     - 0
     - 19.095 high
   * - rows 0 to 15
     - 19.095
     - 16 rows of 5.285, to y 103.650
   * - core box
     - 0
     - 6.250 wide, 103.990 high
   * - predischarge, one per column
     - 109.520
     - 4.000 high
   * - column_mux
     - 113.520
     - 10.840 high
   * - write_driver
     - 124.360
     - to the top of the slice
   * - slice
     - -2.015
     - 10.280 wide, 148.015 high

Run C4 gives column16.area_um2 = 1539.5.

Wiring
------

Each bit line runs on metal2 from the top row of the core across the ring to its predischarge cell, and on through the column mux. The data lines DL and DLB join the mux to the write driver on the cells' own tracks. The periphery takes VDD and VSS from the strap column's lines, which continue on metal2 past their vias on the ring to a via on each rail of the cells. RST of the two predischarge cells and of the write driver is joined on a metal2 line at x = -0.4, left of the core box and clear of the cells' tracks.

Pins
----

.. list-table:: Pins of column16
   :header-rows: 1
   :widths: 26 14 60

   * - Pin
     - Layer
     - Function
   * - BL0, BLB0, BL1, BLB1
     - metal2
     - bit lines of columns 0 and 1, labelled at the top row of the core
   * - DL, DLB
     - metal2
     - data lines between the mux and the write driver
   * - WL0 to WL15
     - metal1
     - wordlines, at the left edge of the core
   * - BODY0 to BODY15
     - metal1
     - access p-well strip of each row, at the left edge of the core
   * - WA0, WA1
     - metal2
     - write-assist enables of the two columns, at the bottom of the core
   * - VDDC0, VDDC1
     - metal2
     - column supplies of the pull-ups, at the top row of the core
   * - RST
     - metal1
     - reset phase, asserted high
   * - A0, A0B
     - metal1
     - column select and its complement
   * - D, WE
     - metal1
     - write data and write enable
   * - Q, QB
     - metal1
     - storage nodes of the cell of row 0 and column 0, the cell farthest from the periphery
   * - VDD, VSS
     - metal1
     - supplies, on the guard ring

Sign-off
--------

column16 is a cell of the sign-off configuration with every BODY net distinct in LVS. In run C4 it passed DRC in Magic and KLayout, LVS and extraction, with predischarge, column_mux and write_driver passing alone and inside it.
