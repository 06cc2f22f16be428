Bit-line periphery
==================

Four primitives sit under the columns of the array, outside its guard ring. One predischarge cell under each column holds the column's bitlines at ground between accesses. One column_mux cell under the two columns of a data bit joins the bitlines of the column that A0 selects to the data lines DL and DLB. One write_driver cell above the mux drives the data lines during a write and holds them at ground in the reset phase. One sense_amp cell above the write driver compares DL and DLB in a read and gives full-swing outputs SO and SOB. Each cell has an xschem schematic under xschem/ and a Magic Tcl generator under layout/, and both read their sizes from the sizing table sizing/sizing.tcl. sizing/predischarge.tcl sets the widths on the extracted column16 and states the reset time of each corner, as Predischarge sizing describes. The lengths, the widths of the write driver's inverters and the sizes of the sense amplifier are starting values that no script sets yet. The section Sense amplifier describes that cell.

.. list-table:: Runs cited on this page
   :header-rows: 1
   :widths: 18 56 26

   * - Run
     - Command
     - Started
   * - P1
     - ``signoff run signoff/sram16x16.toml --only drc,lvs,pex -j 2`` on the build by ``make layout netlists`` of commit 6f7affc
     - Fri Dec 25 07:20:16 UTC 2026
   * - P2
     - ``signoff run signoff/sram16x16.toml --only drc,lvs,pex -j 2`` on the build by ``make layout netlists`` from the widths of Predischarge sizing
     - Fri Dec 25 09:08:49 UTC 2026
   * - T1
     - ``ngspice -b tests/cases/predischarge_tran.spice``, then column_mux_tran.spice and write_driver_tran.spice, in $PDK_ROOT/sky130A/libs.tech/combined, on the netlists of commit f51746a, with the starting widths before Predischarge sizing
     - Fri Dec 25 07:09:23 UTC 2026
   * - A1
     - Magic's full DRC and the kit's KLayout deck on abutted copies of the three cells, from a script outside the project, on the layouts of commit 6702f7a
     - Fri Dec 25 07:15:51 UTC 2026
   * - S1
     - ``make SIZING=<table>`` of the three cells and ``signoff run --only drc,lvs,pex -j 2`` on them alone, for six size tables, in a copy of the tree of commit 6f7affc outside the project
     - Fri Dec 25 07:19:22 UTC 2026
   * - P3
     - ``signoff run signoff/sram16x16.toml --only drc,lvs,pex -j 2`` on the build by ``make layout netlists`` of commit ab8e59f, with sense_amp alone and inside column16
     - Fri Dec 25 10:44:31 UTC 2026
   * - T2
     - ngspice on a deck outside the project that drives the schematic netlist of sense_amp at tt 27 C, with 5 fF on SO and SOB, on the netlist of commit e49191f
     - Fri Dec 25 10:04:44 UTC 2026
   * - R1
     - a script outside the project that calls the extraction, assembly and evaluation procedures of sizing/predischarge.tcl at ss 100 C with the table's widths, on the layouts of commit a08a0e3 without the sense amplifier in column16 and of commit ab8e59f with it
     - Fri Dec 25 10:44:40 UTC 2026
   * - F1
     - ``git apply tests/faults/sense_pair_shortened.patch`` and ``make -j 2 layout netlists benches`` in a copy of commit e49191f outside the project, then ``signoff run signoff/sram16x16.toml --only lvs -j 2`` there, and the deck of run T2 on its netlist
     - Fri Dec 25 10:02:46 UTC 2026

The generators of commits f51746a to 6f7affc draw the same layouts, apart from the timestamp that Magic writes.

Operation
---------

A cycle has an access phase and a reset phase. RST is asserted high in the reset phase. The predischarge pair then pulls BL and BLB to VSS and its equalizer joins them, and the write driver holds DL and DLB at VSS. In the access phase RST is low. A0 low selects column 0 and A0 high column 1. A read passes the bitline pair of the selected column, near ground, through the NFETs of the mux to the data lines. A write asserts WE, and the write driver drives DL to VDD and DLB to VSS for D high, or the other way round for D low. The PFETs of the mux pass the high level to the selected bitline.

.. list-table:: Write driver
   :header-rows: 1
   :widths: 12 12 12 32 32

   * - RST
     - WE
     - D
     - DL
     - DLB
   * - 1
     - either
     - either
     - VSS
     - VSS
   * - 0
     - 1
     - 1
     - VDD
     - VSS
   * - 0
     - 1
     - 0
     - VSS
     - VDD
   * - 0
     - 0
     - either
     - released
     - released

RST also turns off a header PFET in series with both pull-up stacks, so a reset wins over a WE that is still high.

Devices
-------

Every NFET has its body at VSS and every PFET at VDD. Internal nodes of the write driver carry the names of the generator's tracks, VDDW after the header, n_l and n_r between the series PFETs and m_l and m_r between the series NFETs.

.. list-table:: Devices of predischarge
   :header-rows: 1
   :widths: 14 14 22 24 26

   * - Device
     - Type
     - W/L (um), keys
     - Terminals (d g s b)
     - Role
   * - MPRE_BL
     - nfet_01v8
     - 0.82/0.15, pre_w pre_l
     - BL RST VSS VSS
     - pulls BL to ground
   * - MPRE_BLB
     - nfet_01v8
     - 0.82/0.15, pre_w pre_l
     - BLB RST VSS VSS
     - pulls BLB to ground
   * - MEQ
     - nfet_01v8
     - 0.42/0.15, eq_w eq_l
     - BL RST BLB VSS
     - equalizes BL and BLB

.. list-table:: Devices of column_mux
   :header-rows: 1
   :widths: 14 14 22 24 26

   * - Device
     - Type
     - W/L (um), keys
     - Terminals (d g s b)
     - Role
   * - MN_BL0, MN_BLB0
     - nfet_01v8
     - 1.0/0.15, mux_n_w mux_l
     - BL0 A0B DL VSS, BLB0 A0B DLB VSS
     - column 0, low levels
   * - MP_BL0, MP_BLB0
     - pfet_01v8
     - 2.0/0.15, mux_p_w mux_l
     - DL A0 BL0 VDD, DLB A0 BLB0 VDD
     - column 0, high levels
   * - MN_BL1, MN_BLB1
     - nfet_01v8
     - 1.0/0.15, mux_n_w mux_l
     - BL1 A0 DL VSS, BLB1 A0 DLB VSS
     - column 1, low levels
   * - MP_BL1, MP_BLB1
     - pfet_01v8
     - 2.0/0.15, mux_p_w mux_l
     - DL A0B BL1 VDD, DLB A0B BLB1 VDD
     - column 1, high levels

.. list-table:: Devices of write_driver
   :header-rows: 1
   :widths: 14 14 22 24 26

   * - Device
     - Type
     - W/L (um), keys
     - Terminals (d g s b)
     - Role
   * - MINV_DP, MINV_DN
     - pfet_01v8, nfet_01v8
     - 1.0/0.15 and 0.5/0.15, wd_inv_p_w wd_inv_n_w wd_l
     - DB D VDD VDD, DB D VSS VSS
     - DB, the complement of D
   * - MINV_WEP, MINV_WEN
     - pfet_01v8, nfet_01v8
     - 1.0/0.15 and 0.5/0.15, wd_inv_p_w wd_inv_n_w wd_l
     - WEB WE VDD VDD, WEB WE VSS VSS
     - WEB, the complement of WE
   * - MHDR
     - pfet_01v8
     - 4.0/0.15, wd_p_w wd_l
     - VDDW RST VDD VDD
     - header of both pull-up stacks
   * - MEN_P_DL, MPUSH_DL
     - pfet_01v8
     - 4.0/0.15, wd_p_w wd_l
     - n_l WEB VDDW VDD, DL DB n_l VDD
     - pull DL up while WE and D are high
   * - MPULL_DL, MEN_DL
     - nfet_01v8
     - 2.0/0.15, wd_n_w wd_l
     - DL DB m_l VSS, m_l WE VSS VSS
     - pull DL down while WE is high and D low
   * - MRST_DL
     - nfet_01v8
     - 1.785/0.15, wd_rst_w wd_l
     - DL RST VSS VSS
     - holds DL at VSS in the reset phase
   * - MEN_P_DLB, MPUSH_DLB
     - pfet_01v8
     - 4.0/0.15, wd_p_w wd_l
     - n_r WEB VDDW VDD, DLB D n_r VDD
     - pull DLB up while WE is high and D low
   * - MPULL_DLB, MEN_DLB
     - nfet_01v8
     - 2.0/0.15, wd_n_w wd_l
     - DLB D m_r VSS, m_r WE VSS VSS
     - pull DLB down while WE and D are high
   * - MRST_DLB
     - nfet_01v8
     - 1.785/0.15, wd_rst_w wd_l
     - DLB RST VSS VSS
     - holds DLB at VSS in the reset phase

Drawing
-------

The three generators share layout/periphery.tcl. A cell is a column of bands from its bottom edge up: tap rails, groups of devices that share a gate net, and gate bands. Each device is a stack of fingers whose gates run across the cell from a poly spine at the left edge, so a wider device makes the cell taller and a longer gate makes each finger taller. A device wider than the cell's finger capacity is split into the fewest equal fingers whose width lies on the 5 nm grid, and the plan stops with a message for a width that has no such split. The finger capacity is the cell width less 0.685 um, 1.555 um in the predischarge cell and 3.795 um in the others.

Every net that a source or drain row reaches has a metal2 track at a fixed x. Each row reaches its track in li, with a metal1 pad and a via1 on the track, and the device's diffusion is centred between its source and drain tracks where the cell allows. The spine of a group ends in a poly contact in a gate band next to the group. A gate band carries its net in metal1 either as a rail across the cell or as a bar to the net's track. Tap rails carry VSS over p-taps and VDD over n-taps in metal1 across the cell.

The plan procedure periphery_plan checks the rules between the bands, the spacing of the tracks of different nets where they run side by side, and the sizes against the kit's least width and length. tests/test_periphery.tcl holds its cases.

Floorplan
---------

Each cell spans a whole number of bitcell columns, and its bitline tracks lie on the bitcell's bitline columns. The dimensions below are those of the current sizing table, as the generators printed them into build/mag/NAME.out in the builds of runs P1 and P2, which agree. The n-well bands are those that periphery_plan gives at the same table.

.. list-table:: Cell dimensions, um
   :header-rows: 1
   :widths: 18 24 22 36

   * - Cell
     - Width x height
     - N-well, y
     - GDS of run P1
   * - predischarge
     - 2.240 x 4.000
     - none
     - 2.49 x 4.00, 9.96 um2
   * - column_mux
     - 4.480 x 10.840
     - 5.235 to 10.205
     - 4.73 x 10.84, 51.27 um2
   * - write_driver
     - 4.480 x 21.640
     - 9.835 to 21.005
     - 4.73 x 21.005, 99.35 um2

The GDS figure is the sign-off figure CELL.area_um2. It is wider than the cell because the p+ implant of the VSS rail grows 0.125 um past both side edges, and the write driver's GDS ends at the top of its n-well.

The n-wells run across the full width, so that copies side by side share one well, and keep 0.635 um, half the n-well spacing, from the top and bottom edges. The rails run in li and metal1 to the side edges, and so does the p-tap of the VSS rail, so that copies side by side join. The n-tap of the VDD rail stops 0.18 um short of the side edges, so that the n-well encloses it in a lone cell. Every other shape keeps half its layer's spacing from the cell edges, except the metal2 tracks that leave the cell.

.. list-table:: Pins of predischarge, in the port order of the symbol and the sign-off configuration
   :header-rows: 1
   :widths: 10 12 46 32

   * - Pin
     - Layer
     - Place
     - Description
   * - BL
     - metal2
     - x 0.56 to 0.82, bottom edge to top edge
     - bitline, straight through
   * - BLB
     - metal2
     - x 1.42 to 1.68, bottom edge to top edge
     - complement bitline, straight through
   * - RST
     - metal1
     - rail across the cell, y 3.57 to 3.89
     - reset phase, asserted high
   * - VSS
     - metal1
     - rail across the cell over p-taps, y 0.135 to 0.545
     - ground and substrate

.. list-table:: Pins of column_mux, in port order
   :header-rows: 1
   :widths: 10 12 46 32

   * - Pin
     - Layer
     - Place
     - Description
   * - BL0, BLB0
     - metal2
     - bottom edge, x 0.56 to 0.82 and 1.42 to 1.68
     - bitlines of column 0
   * - BL1, BLB1
     - metal2
     - bottom edge, x 2.80 to 3.06 and 3.66 to 3.92
     - bitlines of column 1
   * - DL, DLB
     - metal2
     - top edge, x 0.99 to 1.25 and 3.23 to 3.49
     - data lines
   * - A0
     - metal1
     - rail across the cell, y 2.62 to 2.94
     - selects column 1 when high
   * - A0B
     - metal1
     - rail across the cell, y 4.92 to 5.24
     - complement of A0
   * - VDD
     - metal1
     - rail across the cell over n-taps, y 9.615 to 10.025
     - supply and n-well
   * - VSS
     - metal1
     - rail across the cell over p-taps, y 0.135 to 0.545
     - ground and substrate

.. list-table:: Pins of write_driver, in port order
   :header-rows: 1
   :widths: 10 12 46 32

   * - Pin
     - Layer
     - Place
     - Description
   * - D
     - metal1
     - rail across the cell, y 9.52 to 9.84
     - write data
   * - WE
     - metal1
     - rail across the cell, y 5.87 to 6.19
     - write enable, asserted high
   * - RST
     - metal1
     - rail across the cell, y 2.62 to 2.94
     - reset phase, asserted high
   * - DL, DLB
     - metal2
     - bottom edge, x 0.99 to 1.25 and 3.23 to 3.49
     - data lines, at the x where column_mux leaves them
   * - VDD
     - metal1
     - rail across the cell over n-taps, y 20.415 to 20.825
     - supply and n-well
   * - VSS
     - metal1
     - rail across the cell over p-taps, y 0.135 to 0.545
     - ground and substrate

The symbols declare every pin inout. Where a via lies on a rail, Magic shrinks the rail's pin label to the metal1 beside the via. The whole rail is the net.

.. list-table:: Bands of column_mux and write_driver, from the bottom edge
   :header-rows: 1
   :widths: 16 84

   * - Cell
     - Bands
   * - column_mux
     - VSS rail, NFETs of column 1, A0 rail, NFETs of column 0, A0B rail, PFETs of column 1 from the A0B rail up, PFETs of column 0, their A0 bar to the A0 track over the spine at x 0.24, VDD rail
   * - write_driver
     - VSS rail, MRST_DL and MRST_DLB, RST rail, MEN_DL, MEN_DLB and MINV_WEN, WE rail, MPULL_DL and its bar to DB, MPULL_DLB and MINV_DN, D rail, MPUSH_DLB and MINV_DP, MPUSH_DL and its bar to DB, MEN_P_DL and MEN_P_DLB with their bar to WEB, MINV_WEP with its bar to the WE track, MHDR with its bar to the RST track, VDD rail

.. list-table:: Tracks of write_driver, x in um
   :header-rows: 1
   :widths: 12 88

   * - x
     - Nets, from the bottom up
   * - 0.24
     - RST, from the RST rail to the header's gate
   * - 0.69
     - m_l, then n_l
   * - 1.12
     - DL
   * - 1.55
     - DB
   * - 2.00
     - VSS, from the VSS rail, then VDDW
   * - 2.48
     - VDD, down from the VDD rail
   * - 2.93
     - m_r, then n_r
   * - 3.36
     - DLB
   * - 3.79
     - WEB
   * - 4.24
     - WE, from the WE rail to MINV_WEP's gate

The predischarge cell has a VSS track at x 1.12, between its bitlines. The column mux has the tracks of its six signal pins and the A0 track at x 0.24.

Stacking
~~~~~~~~

In run A1, two predischarge cells with a column_mux and a write_driver stacked on them, and a row of four predischarge cells with three column_mux and three write_driver cells above it, the third of each after a gap of 1.36 um for a strap column, had no error in Magic's full rules or in the kit's KLayout deck. ``make layout netlists`` does not repeat that check, and column16 checks the cells in their real places.

Other sizes
~~~~~~~~~~~

Run S1 built the three cells from six size tables, each the current table with the changes below, and all of them passed drc, lvs and pex alone. A device's width sets its finger count, and so the cell's height, only where it passes the finger capacity. The last two tables are those of the size sweep with the wider bitcell pitches.

.. list-table:: Cells of run S1, um
   :header-rows: 1
   :widths: 14 44 14 14 14

   * - Table
     - Sizes changed
     - predischarge
     - column_mux
     - write_driver
   * - wide
     - pre_w 2.0, eq_w 3.0, mux_n_w 2.0, mux_p_w 4.0, wd_n_w 4.0, wd_p_w 8.0, wd_rst_w 3.0, wd_inv_n_w 1.0, wd_inv_p_w 2.0
     - 2.240 x 5.290
     - 4.480 x 12.560
     - 4.480 x 27.660
   * - long
     - pre_l 0.5, eq_l 0.3, mux_l 0.5, wd_l 0.35
     - 2.240 x 4.850
     - 4.480 x 13.640
     - 4.480 x 25.640
   * - least
     - every periphery width 0.42
     - 2.240 x 4.000
     - 4.480 x 10.840
     - 4.480 x 19.490
   * - odd
     - pre_w 1.3, eq_w 2.35, mux_n_w 1.55, mux_p_w 3.3, wd_n_w 2.75, wd_p_w 4.3, wd_rst_w 1.85, wd_inv_n_w 0.65, wd_inv_p_w 1.35
     - 2.240 x 4.430
     - 4.480 x 10.840
     - 4.480 x 21.640
   * - access_edge
     - bitcell pitch 2.440
     - 2.440 x 4.000
     - 4.880 x 10.840
     - 4.880 x 19.490
   * - pu3.1_pd0.8
     - bitcell pitch 2.680
     - 2.680 x 4.000
     - 5.360 x 10.840
     - 5.360 x 19.490

``make size_sweep`` builds the three cells at each of its tables but judges only bitcell_tile.

Sign-off figures
----------------

Each cell is a [[cell]] of signoff/sram16x16.toml with parasitics "rc". In run P2 all three passed drc in Magic and KLayout, lvs with the port order of the configuration, and pex, alone and inside column16. The drc, lvs and pex groups took 5, 2 and 5 s with bitcell_tile and column16 included.

.. list-table:: Figures of run P2
   :header-rows: 1
   :widths: 20 20 20 40

   * - Cell
     - area_um2
     - wiring_fF
     - lvs
   * - predischarge
     - 9.96
     - 2.617
     - 3 devices and 4 ports
   * - column_mux
     - 51.273
     - 15.65
     - 8 devices and 10 ports
   * - write_driver
     - 99.354
     - 31.47
     - 15 devices and 7 ports

The three cells also passed DRC, LVS and extraction inside column16, in the run G1 listed on the page Column slice column16. In run P3 they passed drc, lvs and pex again, alone and inside column16 with the sense amplifier.

Function at tt
--------------

Run T1 simulated each schematic at tt 27 C. The predischarge deck loads each bitline with 50 fF from 1.8 V and raises RST at 1 ns. The mux deck drives the bitlines from sources into 20 fF data lines, and in a second copy drives the data lines into 50 fF bitlines, with A0 rising at 6 ns. The write driver deck steps through RST, WE with D high, WE with D low, RST and WE together, and a release of 20 ns into 100 kOhm pulls to 0.9 V on a second copy.

.. list-table:: Levels of run T1, V
   :header-rows: 1
   :widths: 46 18 18 18

   * - Level
     - Time (ns)
     - Simulated
     - By hand
   * - predischarge BL and BLB, before RST
     - 0.95
     - 1.800
     - 1.8
   * - predischarge BL and BLB, 2 ns after RST rises
     - 3
     - 0.000
     - 0
   * - mux DL from BL0 at 0 V and at 1.8 V
     - 1.95, 3.95
     - 0.000, 1.800
     - 0, 1.8
   * - mux DL from BL1 at 1.8 V, A0 high
     - 9.95
     - 1.800
     - 1.8
   * - mux BL0 from DL at 0 V and at 1.8 V
     - 1.95, 3.95
     - 0.000, 1.800
     - 0, 1.8
   * - mux BL1, unselected, while DL is at 1.8 V
     - 3.95
     - -0.0001
     - 0
   * - mux BL0 after A0 deselects it
     - 8.95
     - -0.0138
     - -0.0164
   * - driver DL and DLB in reset, from 1.8 V
     - 1.9
     - 0.000, 0.0001
     - 0
   * - driver DL and DLB with WE and D high
     - 3.9
     - 1.800, 0.000
     - 1.8, 0
   * - driver DL and DLB with WE high and D low
     - 5.9
     - 0.000, 1.800
     - 0, 1.8
   * - driver DL and DLB with RST and WE high, D high
     - 7.9
     - 0.0007, 0.000
     - 0
   * - driver DL and DLB released into 0.9 V pulls
     - 27.9
     - 0.899, 0.898
     - 0.9

A closed switch with no load current leaves its line at the level it passes, and a released line settles at its pull's level. A deselected bit line takes half the channel charge of its NFET as the gate turns off. By hand that is 8.4 fF/um2 x 0.15 um2 x 1.3 V of overdrive, 1.64 fC, half of it over 50 fF, -16.4 mV, which leaves out the gate overlaps. tests/test_periphery.tcl holds the fixtures of run T1 against these levels.

Sense amplifier
---------------

sense_amp is a StrongARM latch turned over for inputs near ground. The data lines rest at ground, so the input pair is of PFETs, and the tail switch, the latch and the reset devices are mirrored to match. xschem/sense_amp.sch is its schematic and layout/sense_amp.tcl, with the row drawing of layout/sense.tcl, its generator.

Operation
~~~~~~~~~

SAE is asserted high to sense. While SAE is low, SAEB from the cell's own inverter is high, the tail switch is off and four NFETs hold the input pair's drains mid_l and mid_r and the latch nodes latch_l and latch_r at VSS, so that SO and SOB both sit at VDD. When SAE rises, the tail switch joins the input pair to VDD. The input at the lower level conducts more, its side charges first, and the cross-coupled latch takes that side to VDD and the other to VSS. The output inverters turn the latch nodes into full-swing outputs. A differential input smaller than the offset gives either result.

.. list-table:: Outputs of sense_amp
   :header-rows: 1
   :widths: 12 40 24 24

   * - SAE
     - Inputs
     - SO
     - SOB
   * - 0
     - either
     - VDD
     - VDD
   * - 1
     - DL above DLB
     - VDD
     - VSS
   * - 1
     - DL below DLB
     - VSS
     - VDD

Run T2 held DLB at 0 V and DL at 20 mV, then the other way round, with two pulses of SAE. SO read 1.800 V and SOB 0.0002 V at the end of the first pulse, SO 0.0002 V and SOB 1.800 V at the end of the second, and both 1.800 V between the pulses, the levels of the table.

Devices
~~~~~~~

Every NFET has its body at VSS and every PFET at VDD. The inner nets carry the names of the generator's tracks. The sizes are the starting values of the table.

.. list-table:: Devices of sense_amp
   :header-rows: 1
   :widths: 16 12 26 24 22

   * - Device
     - Type
     - W/L (um), keys
     - Terminals (d g s b)
     - Role
   * - MSAEB_P, MSAEB_N
     - pfet_01v8, nfet_01v8
     - 1.0/0.15 and 0.5/0.15, sa_out_p_w sa_out_n_w sa_l
     - SAEB SAE VDD VDD, SAEB SAE VSS VSS
     - SAEB, the complement of SAE
   * - MTAIL
     - pfet_01v8
     - 4.0/0.15, sa_tail_w sa_l
     - tail SAEB VDD VDD
     - tail switch
   * - MIN_L, MIN_R
     - pfet_01v8
     - 4.0/0.5, sa_in_w sa_in_l
     - mid_l DL tail VDD, mid_r DLB tail VDD
     - input pair
   * - MLATP_L, MLATP_R
     - pfet_01v8
     - 2.0/0.15, sa_latch_p_w sa_l
     - latch_l latch_r mid_l VDD, latch_r latch_l mid_r VDD
     - PFET half of the latch
   * - MLATN_L, MLATN_R
     - nfet_01v8
     - 2.0/0.15, sa_latch_n_w sa_l
     - latch_l latch_r VSS VSS, latch_r latch_l VSS VSS
     - NFET half of the latch
   * - MRST_MID_L, MRST_MID_R
     - nfet_01v8
     - 0.42/0.15, sa_rst_w sa_l
     - mid_l SAEB VSS VSS, mid_r SAEB VSS VSS
     - hold mid_l and mid_r at VSS while SAE is low
   * - MRST_L, MRST_R
     - nfet_01v8
     - 0.42/0.15, sa_rst_w sa_l
     - latch_l SAEB VSS VSS, latch_r SAEB VSS VSS
     - hold the latch nodes at VSS while SAE is low
   * - MSO_P, MSO_N
     - pfet_01v8, nfet_01v8
     - 1.0/0.15 and 0.5/0.15, sa_out_p_w sa_out_n_w sa_l
     - SO latch_l VDD VDD, SO latch_l VSS VSS
     - SO, the complement of latch_l
   * - MSOB_P, MSOB_N
     - pfet_01v8, nfet_01v8
     - 1.0/0.15 and 0.5/0.15, sa_out_p_w sa_out_n_w sa_l
     - SOB latch_r VDD VDD, SOB latch_r VSS VSS
     - SOB, the complement of latch_r
   * - MDUM_IN
     - pfet_01v8
     - 4.0/0.5, sa_in_w sa_in_l
     - tail VDD VDD VDD
     - dummies of the input rows
   * - MDUM_LATP_L, MDUM_LATP_R
     - pfet_01v8
     - 2.0/0.15, sa_latch_p_w sa_l
     - mid_l VDD VDD VDD, mid_r VDD VDD VDD
     - dummies of the PFET latch rows
   * - MDUM_LATN_L, MDUM_LATN_R
     - nfet_01v8
     - 2.0/0.15, sa_latch_n_w sa_l
     - latch_l VSS VSS VSS, latch_r VSS VSS VSS
     - dummies of the NFET latch rows

Each dummy of the schematic stands for the four dummy fingers of the layout on the same nets, which netgen merges as it merges the fingers of a device. A dummy's gate is tied to the level that keeps it off, and its outer side to the same supply, so that it joins its inner net to that supply through an off device. No dummy has both sides on one net, since Magic's extraction reports such a device as missing a terminal and sizing/predischarge.tcl refuses an extraction with feedback.

Drawing
~~~~~~~

layout/sense.tcl draws a cell as rows of fingers with vertical gates, so that the fingers of matched devices share a diffusion. A row holds one or more islands of diffusion, and an island alternates source or drain regions and gates. Each region carries a contact column, and two gates of different nets lie 0.48 um apart between centres, so that their poly contacts keep the poly spacing. Poly contacts of adjacent gates of one net are joined by a poly bar. Above each row runs a channel of metal1 lanes that its regions reach in li, and below it a channel of lanes that its gates reach in li from their poly contacts. Lanes that do not overlap share a height. Each lane joins the metal2 track of its net through a via1, and the tracks run up the cell. The tracks of SO and SOB, of the mid nodes and of the latch nodes mirror about the middle of DL and DLB, with the tail, SAEB and SAE outside them, because SAEB falls as the latch fires and its coupling to one side alone offsets the latch, as the page Sense path gives. The plan procedure sense_plan checks the finger widths and lengths against the kit's least sizes and the grid, the row lengths against the cell width, the n-well against the NFET rows, and the spacing of tracks of different nets where they run side by side. tests/test_sense.tcl holds its cases.

Each matched pair takes two rows, the second the mirror image of the first. Each device has two fingers in each row, so that the four fingers of the two devices form a cross-quad with one centroid. Every island of a matched row has a dummy finger at each end, of the same width and length as the fingers beside it.

.. list-table:: Rows of sense_amp from the bottom edge, with the gates of each island in order
   :header-rows: 1
   :widths: 8 10 16 66

   * - Row
     - Type
     - y (um)
     - Islands
   * - 0
     - NFET
     - 2.015 to 2.515
     - MRST_MID_L MRST_L, then MSO_N MSOB_N, then MRST_R MRST_MID_R, then MSAEB_N
   * - 1
     - NFET
     - 6.365 to 6.865
     - D L L D, then D R R D, of MLATN_L (L), MLATN_R (R) and their dummies (D)
   * - 2
     - NFET
     - 9.115 to 9.615
     - D R R D, then D L L D
   * - 3
     - PFET
     - 13.215 to 13.715
     - D L L D, then D R R D, of MLATP_L, MLATP_R and their dummies
   * - 4
     - PFET
     - 16.365 to 16.865
     - D R R D, then D L L D
   * - 5
     - PFET
     - 20.315 to 21.315
     - D L L R R D, of MIN_L, MIN_R and MDUM_IN, with the regions VDD tail mid_l tail mid_r tail VDD
   * - 6
     - PFET
     - 24.365 to 25.365
     - D R R L L D
   * - 7
     - PFET
     - 28.415 to 30.415
     - MSO_P MSOB_P, then MTAIL in two fingers of 2.0 um, then MSAEB_P

A VSS rail over p-taps lies at the bottom edge, y 0.135 to 0.545, and a VDD rail over n-taps at the top, y 32.135 to 32.545. A second VDD rail over n-taps, y 10.935 to 11.345, lies where the n-well begins below row 3. Without it the PFET rows of the latch lay more than the kit's 15 um from an n-tap, which Magic's DRC reports as LU.3. The n-well runs across the cell from y 10.755 to 32.725.

Floorplan and pins
~~~~~~~~~~~~~~~~~~

The cell is 5.840 um wide, the two bitcell columns and the last strap column of column16, and 33.360 um high at the current table. Its GDS extends 0.125 um past both side edges with the p+ implant of the VSS rail, so that run P3 gives sense_amp.area_um2 = 203.16, which is 6.09 x 33.36 um. The cell sits at column 0, past the first strap column, like the column mux and the write driver, so that DL and DLB lie on the tracks where the column mux leaves them, and its VDD and VSS tracks on the supply lines of the last strap column.

.. list-table:: Pins of sense_amp, in port order
   :header-rows: 1
   :widths: 10 12 46 32

   * - Pin
     - Layer
     - Place
     - Description
   * - DL, DLB
     - metal2
     - bottom edge, x 0.99 to 1.25 and 3.23 to 3.49
     - data lines, at the x of the column mux's DL and DLB
   * - SAE
     - metal2
     - top edge, x 4.43 to 4.69
     - sense enable, asserted high
   * - SO, SOB
     - metal2
     - top edge, x 0.59 to 0.85 and 3.63 to 3.89
     - outputs, SO high when DL is above DLB
   * - VDD
     - metal1
     - rail across the cell over n-taps, y 32.135 to 32.545
     - supply and n-well
   * - VSS
     - metal1
     - rail across the cell over p-taps, y 0.135 to 0.545
     - ground and substrate

The VDD and VSS tracks also reach the bottom edge on metal2, at x 4.83 to 5.09 and 5.23 to 5.49, where column16's supply lines join them.

.. list-table:: Tracks of sense_amp, x in um
   :header-rows: 1
   :widths: 12 88

   * - x
     - Net
   * - 0.32, 0.72
     - SO, latch_l
   * - 1.12
     - DL
   * - 1.52, 1.92
     - mid_l, tail
   * - 2.56, 2.96
     - SAEB, mid_r
   * - 3.36
     - DLB
   * - 3.76, 4.16, 4.56
     - latch_r, SOB, SAE
   * - 4.96, 5.36
     - VDD, VSS

Sign-off
~~~~~~~~

sense_amp is a [[cell]] of signoff/sram16x16.toml with the ports "DL DLB SAE SO SOB VDD VSS" and parasitics "rc". In run P3 it passed drc in Magic and KLayout, lvs with 22 devices and 7 ports, and pex with 93.69 fF of wiring, alone and inside column16.

Load on the data lines
~~~~~~~~~~~~~~~~~~~~~~

The gates of the input pair and the tracks through the write driver load DL and DLB. In run R1 at ss 100 C with the table's widths, the data and bit lines of column16 came within 10 mV in 0.272 ns without the sense amplifier and in 0.297 ns with it, and every line and VDDC in 0.339 ns and 0.344 ns. The table states a reset time of 0.51 ns at ss, which the recovery bench holds.

Fault sense_pair_shortened
~~~~~~~~~~~~~~~~~~~~~~~~~~

The patch tests/faults/sense_pair_shortened.patch draws MIN_L at the kit's least length of 0.15 um in schematic and layout, while MIN_R keeps sa_in_l. It is a [[fault]] of signoff/sram16x16.toml that must fail spec:sense_offset_mc, and its build is ``make layout netlists benches``. In run F1 the patch applied, the build passed and lvs still matched. With the deck of run T2 on the patched netlist, SO read 0.0000 V with DL 30, 100 and 200 mV above DLB, so the shortened pair misreads a split of 200 mV. The offset bench that runs sense_offset_mc is not on this branch, so the fault is planted but not yet caught, and signoff/pending lists it.

Hazards
-------

Kit cells named write_driver and sense_amp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's sram macro library, which the sky130A magicrc puts on Magic's search path, holds cells write_driver.mag and sense_amp.mag. Magic's load reads such a cell when no file of that name lies in the working folder, so the generators create their cells in memory before loading them. A parent cell that uses write_driver or sense_amp must find the project's cells in build/mag before the kit's. The device count of lvs shows which one was read, 15 devices for the project's write_driver and 22 for its sense_amp.

Reset and write together
~~~~~~~~~~~~~~~~~~~~~~~~

With RST and WE both high, the header cuts both pull-up stacks and the reset NFETs hold both data lines at VSS, as run T1 shows at 7.9 ns. The header puts a third PFET in series in each pull-up path, against two NFETs in series in each pull-down path. The table makes the PFETs twice as wide as the NFETs.
