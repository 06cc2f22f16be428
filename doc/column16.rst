Column slice column16
=====================

column16 is the bit slice of one data bit on a full column. It holds 16 rows by 2 columns of the core inside their own guard ring, and above the ring the bit-line periphery of the slice: a predischarge cell on each column, the column mux across both columns, the write driver and the sense amplifier on top. The periphery benches run on its extracted layout, so that every bit line carries the load of 16 cells, the strap columns and the wires across the ring. layout/column16.tcl draws it from the parametric core generator layout/core.tcl, and xschem/column16.sch is its schematic.

.. list-table:: Runs cited on this page
   :header-rows: 1
   :widths: 18 56 26

   * - Run
     - Command
     - Started
   * - G1
     - ``make layout netlists benches``, then ``signoff run signoff/sram16x16.toml --only drc,lvs,pex -j 2``, and ``make checks`` on that build
     - Fri Dec 25 12:53:18 UTC 2026
   * - G3
     - ``signoff sim signoff/sram16x16.toml recovery --corner ss -j 2`` on the build of run G1
     - Fri Dec 25 12:57:28 UTC 2026

Parametric core
---------------

``core NAME ROWS COLUMNS`` in layout/core.tcl draws a core of an even number of rows from 2 to 16 and of 2 to 16 columns, with its write-assist row and guard ring. Row 0 sits on the write-assist row and each odd row is mirrored onto the row below it, so that two access strips meet at an n-well separator. A strap column precedes column 0 and follows every fourth bitcell column and the last one, so that each run of at most four columns has a strap at both ends and no point of a row's access strip lies more than two columns from a BODY tap. Places fall on the 5 nm grid. bitcell_tile is the 2x2 core.

Floorplan
---------

The origin is the lower left corner of the core box. The guard ring extends 2.015 um beyond the core box on every side. The periphery starts 5.53 um above the core box, which is the deep n-well offset of the ring plus the kit's 4.5 um spacing from deep n-well to n-well. The predischarge cells sit on the columns' own x places, and the mux, the write driver and the sense amplifier start at column 0, x = 1.565, past the first strap column. The sense amplifier spans the two columns and the last strap column, 5.84 um.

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
     - 7.610 wide, 103.990 high
   * - predischarge, one per column
     - 109.520
     - 4.000 high
   * - column_mux
     - 113.520
     - 10.840 high
   * - write_driver
     - 124.360
     - 21.640 high
   * - sense_amp
     - 146.000
     - to the top of the slice
   * - slice
     - -2.015
     - 11.640 wide, 181.375 high

Run G1 gives column16.area_um2 = 2141.2. In the same run the tap-distance check finds every access strip within 2.580 um of a BODY contact, midway between the two straps of its row.

Wiring
------

Each bit line runs on metal2 from the top row of the core across the ring to its predischarge cell, and on through the column mux. The data lines DL and DLB join the mux to the write driver on the cells' own tracks, and go on up through the write driver on those tracks to the sense amplifier's DL and DLB at its bottom edge. The periphery takes VDD and VSS from the lines of the last strap column, which continue on metal2 past their vias on the ring to a via on each rail of the cells, and end on the sense amplifier's own VDD and VSS tracks at its bottom edge. RST of the two predischarge cells and of the write driver is joined on a metal2 line at x = -0.4, left of the core box and clear of the cells' tracks. Their RST rails run on metal1 from the cells' left edge at x = 1.565 to that line.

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
   * - SAE
     - metal2
     - sense enable, asserted high, at the top edge of the slice
   * - SO, SOB
     - metal2
     - sense amplifier outputs, SO high when DL is above DLB, at the top edge of the slice
   * - Q, QB
     - metal1
     - storage nodes of the cell of row 0 and column 0, the cell farthest from the periphery
   * - VDD, VSS
     - metal1
     - supplies, on the guard ring

Recovery at ss
--------------

Run G3 ran the recovery bench, which the page Timing of a cycle describes, on the extracted column16 of run G1 at ss. The row recovery asks for every residual to be at most 10 mV at the stated reset time of 0.51 ns, and it is met at all three temperatures. VDD less VDDC0 sets the residual at each of them.

.. list-table:: Recovery of column16 at ss, from run G3
   :header-rows: 1
   :widths: 30 35 35

   * - Temperature (C)
     - Residual (mV)
     - Set by
   * - -40
     - 4.650
     - VDD less VDDC0
   * - 27
     - 4.644
     - VDD less VDDC0
   * - 100
     - 5.067
     - VDD less VDDC0

Sign-off
--------

column16 is a cell of the sign-off configuration with every BODY net distinct in LVS. Its ports, in the order of the schematic, the symbol and the configuration, are BL0 BLB0 BL1 BLB1 DL DLB, WL0 to WL15, BODY0 to BODY15, WA0 WA1 VDDC0 VDDC1 RST A0 A0B D WE SAE SO SOB Q QB VDD VSS. In run G1 it passed DRC in Magic and KLayout, LVS with 249 devices and 54 ports, and extraction, with predischarge, column_mux, write_driver and sense_amp passing alone and inside it.
