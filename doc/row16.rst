Row slice row16
===============

row16 is the slice on which the body-bias driver is signed off. It holds 2 rows by 16 columns of the core inside their own guard ring, with their strap columns, so that a driver sees the whole p-well strip of a row. Left of the ring stands one body_driver for each row, whose BODY output drives that row's strip. layout/row16.tcl draws it from the parametric core generator layout/core.tcl, the same generator as bitcell_tile and column16, and xschem/row16.sch is its schematic.

.. list-table:: Runs cited on this page
   :header-rows: 1
   :widths: 18 56 26

   * - Run
     - Command
     - Started
   * - R1
     - ``signoff run signoff/sram16x16.toml --only drc,lvs,pex -j 2`` on the build by ``make layout netlists`` of commit 9a22bac
     - Fri Dec 25 12:55:26 UTC 2026
   * - K1
     - ``make checks`` on the build of run R1
     - Fri Dec 25 12:55:46 UTC 2026
   * - U1
     - ``tclsh tests/run.tcl`` on commit 9a22bac
     - Fri Dec 25 12:56:04 UTC 2026
   * - R3
     - ``signoff run signoff/sram16x16.toml --only drc,lvs,pex -j 6`` on the build by ``make layout netlists benches`` of the merge of the body benches, with the sizes of sizing/body_driver.tcl
     - Fri Dec 25 13:53:37 UTC 2026
   * - R2
     - ``signoff run signoff/sram16x16.toml --only drc,lvs,pex -j 4`` and ``make checks`` on the build by ``make layout netlists benches`` of the merge of row16 with the strap column before column 0
     - Fri Dec 25 13:30:52 UTC 2026

Body driver
-----------

The body driver sets a row's isolated p-well strip. While the row select SEL is asserted, the pass NFET MPASS joins BODY to VBB. While SEL is low, the clamp NFET MCLAMP holds BODY at VSS. An inverter of MINV_N and MINV_P makes the clamp's gate SELB from SEL, so exactly one of the two devices conducts outside the edges of SEL. All three NFETs have their bulk on VSS in the substrate, and MINV_P has its bulk on VDD in an n-well. xschem/body_driver.sch is the schematic.

.. list-table:: Ports of body_driver
   :header-rows: 1
   :widths: 14 16 70

   * - Port
     - Layer
     - Function
   * - SEL
     - metal1
     - row select, asserted high at VDD, on a rail across the cell
   * - BODY
     - metal2
     - the row's p-well strip, at the top edge
   * - VBB
     - metal2
     - forward body bias, at the bottom edge
   * - VDD
     - metal1
     - supply, on the n-tap rail at the top of the cell
   * - VSS
     - metal1
     - ground, on the substrate tap rail at the bottom of the cell

The schematic and the generator take their sizes from the sizing table sizing/sizing.tcl. sizing/body_driver.tcl writes the widths, as the page Body settling and body current describes.

.. list-table:: Sizes of body_driver, um
   :header-rows: 1
   :widths: 18 22 30 30

   * - Device
     - Gate
     - Width
     - Length
   * - MPASS
     - SEL
     - bd_pass_w, 8.0
     - bd_l, 0.15
   * - MCLAMP
     - SELB
     - bd_clamp_w, 4.0
     - bd_l, 0.15
   * - MINV_N
     - SEL
     - bd_inv_n_w, 1.68
     - bd_l, 0.15
   * - MINV_P
     - SEL
     - bd_inv_p_w, 3.36
     - bd_l, 0.15

layout/body_driver.tcl draws the cell from body_driver_floorplan in layout/periphery.tcl, as the other periphery cells are drawn. From the bottom edge up, it holds the VSS tap rail, the clamp, the SELB gate band, the pass device and the inverter NFET, the SEL gate band, the inverter PFET and the VDD tap rail under the n-well. Each device is drawn as fingers of at most 1.12 um, the pass device as eight of 1.0 um, the clamp as four of 1.0 um, the inverter NFET as two of 0.84 um and the PFET as three of 1.12 um. The cell is 2.24 um wide and 12.23 um high, and run R3 gives body_driver.area_um2 = 30.453.

Floorplan
---------

The origin is the lower left corner of the core box. The core is drawn as in column16, with row 0 on the write-assist row and row 1 mirrored onto it. Strap columns stand before column 0 and after columns 3, 7, 11 and 15, at x = 0.205, 10.525, 20.845, 31.165 and 41.485. The guard ring extends 2.015 um beyond the core box on every side. The drivers stand side by side left of the ring. Driver 0, which drives row 0, ends 5.53 um left of the core box, which is the deep n-well offset of the ring plus the kit's 4.5 um spacing from deep n-well to n-well. Driver 1 stands left of driver 0, 1.27 um away, so that their n-wells keep the n-well spacing. Both tops lie 0.3 um under the centre of the BODY line of row 0.

.. list-table:: Floorplan of row16, um
   :header-rows: 1
   :widths: 30 18 18 34

   * - Part
     - Left x
     - Bottom y
     - Extent
   * - write-assist row
     - 1.565
     - 0
     - 19.095 high
   * - rows 0 and 1
     - 1.565
     - 19.095
     - 2 rows of 5.285, to y 29.665
   * - core box
     - 0
     - 0
     - 43.050 wide, 30.000 high
   * - driver 0
     - -7.770
     - 11.360
     - 2.240 wide, 12.230 high
   * - driver 1
     - -11.280
     - 11.360
     - 2.240 wide, 12.230 high
   * - row16
     - -11.280
     - -2.015
     - 56.345 wide, 34.030 high

Run R2 gives row16.area_um2 = 1933.4.

Wiring
------

Each driver's BODY runs on metal2 up from its top edge to the height of its row's BODY line, then right across the ring to a via at x = -0.4, between the core box and the ring's VDD metal1. A metal1 stub joins the via to the row's BODY line at the core's left edge. The BODY line of row 0 lies at y = 23.89 and that of row 1 at y = 24.87, so the route of driver 1 passes over the end of the route of driver 0. The VBB pins of both drivers meet on one metal2 bar under the drivers, which carries the row16 pin VBB. The drivers' VSS and VDD rails are joined in metal1 across the gap between them. VSS goes on in metal1 onto the ring's VSS band. VDD goes through a via at x = -2.315, outside the ring, and on metal2 over the VSS band to a via onto the ring's VDD band.

Pins
----

.. list-table:: Pins of row16
   :header-rows: 1
   :widths: 26 14 60

   * - Pin
     - Layer
     - Function
   * - BL0 to BL15, BLB0 to BLB15
     - metal2
     - bit lines of the 16 columns, labelled at the top row of the core
   * - WL0, WL1
     - metal1
     - wordlines, at the left edge of the core
   * - SEL0, SEL1
     - metal1
     - row selects of the two drivers, on their SEL rails
   * - VBB
     - metal2
     - forward body bias of both drivers, on the bar under them
   * - BODY0, BODY1
     - metal1
     - access p-well strip of each row, at the left edge of the core, driven by its driver
   * - WA0 to WA15
     - metal2
     - write-assist enables of the columns, at the bottom of the core
   * - VDDC0 to VDDC15
     - metal2
     - column supplies of the pull-ups, at the top row of the core
   * - Q, QB
     - metal1
     - storage nodes of the cell of row 0 and column 0
   * - VDD, VSS
     - metal1
     - supplies, on the guard ring

The ports, in the order of the schematic, the symbol and the configuration, are BL0 BLB0 to BL15 BLB15, WL0 WL1 SEL0 SEL1 VBB BODY0 BODY1, WA0 to WA15, VDDC0 to VDDC15, Q QB VDD VSS.

Sign-off
--------

body_driver and row16 are cells of the sign-off configuration. In run R2 body_driver passed DRC in Magic and KLayout, LVS and extraction, and row16 passed DRC, LVS with BODY0 and BODY1 distinct nets, and extraction. The other cells of the configuration passed as well. Run R1 found 4 devices and 5 ports in body_driver and 248 devices and 75 ports in row16, before the strap column before column 0, which holds no device.

In run R2 the tap-distance check passed on row16 and the guard-ring check on its core cell row16_core. The farthest point of each access strip from a contacted BODY tap lies 4.820 um from it, midway between two strap columns. The write-assist p-well reaches 5.345 um at most.

The planning of the driver places, the body driver floorplan and their limits have unit tests in tests/test_row16.tcl, which passed in run U1.
