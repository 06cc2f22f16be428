Bitcell tile
============

bitcell_tile is the sign-off block of the SRAM cell. It holds a 2x2 block of bitcells, a strap column on each side of them, the write-assist header of each column and the guard ring around them. The storage nodes of one cell are brought out as pins so that the benches can read them. Every part is drawn by a Magic Tcl generator under layout/ and has an xschem schematic under xschem/, and both read their device sizes from the sizing table sizing/sizing.tcl.

.. list-table:: Runs
   :header-rows: 1
   :widths: 10 64 26

   * - Run
     - Command
     - Started
   * - G1
     - ``make layout netlists benches``, then ``signoff run signoff/sram16x16.toml --only drc,lvs,pex -j 2`` and ``make checks``
     - Fri Dec 25 12:53:18 UTC 2026
   * - G2
     - ``signoff sim signoff/sram16x16.toml read_snm write_margin --corner tt -j 2`` on the build of run G1
     - Fri Dec 25 12:53:41 UTC 2026
   * - G4
     - the steps of ``make size_sweep`` for each table, with the build limited to ``build/mag/bitcell_tile.mag build/xschem/bitcell_tile.spice``, held to two cores by ``taskset -c 0,1``
     - Fri Dec 25 12:59:45 UTC 2026
   * - L1
     - ``make layout netlists``, then ``signoff run signoff/sram16x16.toml --only drc,lvs,pex -v`` on commit b5afbc3, with bitcell and strap as cells of their own
     - Sat Dec 26 01:31:39 UTC 2026
   * - L2
     - ``make layout netlists``, then ``signoff run signoff/sram16x16.toml --only drc,lvs,pex -v`` and ``make check_strap``
     - Sat Dec 26 04:50:24 UTC 2026

The dimensions, pin places and tracks on this page are those of the layout that run G1 built from the current sizing table, on which its sign-off run passed drc, lvs and pex.

Design
------

The cell is the dynamic-threshold 6T of A 4-Kb 667-MHz CMOS SRAM Using Dynamic Threshold Voltage Wordline Transistors. Two cross-coupled inverters hold the data, and two access NFETs gated by the wordline join the storage nodes to the bitlines. The bitlines rest at ground, so a read pulls the high node down through its access device and the pull-up has to win. The pull-up is therefore the strongest device of the cell and the pull-down is long and weak.

Devices of one cell, at the current sizing table.

========  =========  =========  ==========  ============================  ====================================================================================================
Device    Type       W/L (um)   Keys        Terminals (d g s b)           Drawing
========  =========  =========  ==========  ============================  ====================================================================================================
MPL, MPR  pfet_01v8  2.4/0.15   pu_w, pu_l  Q QB VDDC VDD, QB Q VDDC VDD  Two fingers of pu_w/2, 1.2 um each, with the storage node between them and VDDC contacts outside
MNL, MNR  nfet_01v8  0.42/0.45  pd_w, pd_l  Q QB VSS VSS, QB Q VSS VSS    One gate, joined in poly to the pull-up gate of the same inverter
MAL, MAR  nfet_01v8  0.42/0.4   ax_w, ax_l  BL WL Q BODY, BLB WL QB BODY  Vertical diffusion crossed by the wordline poly, drain on the storage node, source under the bitline
========  =========  =========  ==========  ============================  ====================================================================================================

The access devices sit in a row-long p-well strip that is isolated from the substrate by deep n-well. The strip is the BODY net of its row. It is raised to the body-bias level VBB while the row is accessed and held at ground otherwise. The sizing table holds VBB as size(vbb), 0.50 V at present. The pull-downs sit in a separate p-well that is tied to VSS. Every n-well inside the deep n-well is at VDD, including the pull-up n-well, so the pull-up bodies stay at VDD when the column supply moves.

The pull-up sources of each column run on their own supply VDDC. The column's write_assist cell holds VDDC at VDD for reads and standby and lowers it while the column is written. WA is asserted high during a write.

Devices of one write_assist cell, at the current sizing table.

======  =========  ========  ======================  ===================  ==============================================================
Device  Type       W/L (um)  Keys                    Terminals (d g s b)  Role
======  =========  ========  ======================  ===================  ==============================================================
MHDR    pfet_01v8  18/0.15   wa_hdr_w, wa_hdr_l      VDDC WA VDD VDD      Header, on in standby and read, off during a write
MCLAMP  pfet_01v8  20/0.15   wa_clamp_w, wa_clamp_l  VDDC VDDC VDD VDD    Diode clamp that holds VDDC near VDD - abs(Vtp) during a write
MPULL   nfet_01v8  0.84/4    wa_pull_w, wa_pull_l    VDDC WA VSS VSS      Pulls VDDC down to the clamp level during a write
======  =========  ========  ======================  ===================  ==============================================================

The key size(vddc_write), 1.219 V, is the highest level at which VDDC settles in the sizing script's written column, at tt 100 C, as the page Cell ratio defines it, and not the VDDC of a write. In run C3 of that page the write assist of the extracted tile settles between 0.681 V at sf -40 C and 1.255 V at tt 100 C, and within the write window of 2.0 ns VDDC falls only to 1.29 to 1.45 V, as the page Timing of a cycle gives. The keys vbb and vddc_write are bias levels for the benches, and no generator reads them. The strap and guard ring have no devices. Their schematics only carry their ports, and LVS treats the taps as wires.

Wells
~~~~~

Wells run along the row. From its bottom edge to its top edge a cell holds half of the grounded pull-down p-well, the pull-up n-well, the access strip and half of the n-well separator. Rows are mirrored in pairs, so two neighbouring rows share either a pull-down p-well or a separator that keeps their access strips apart. The guard ring's deep n-well lies under the whole core, so the pull-down p-well is isolated as well and is tied to VSS by its own taps. Each bitcell and strap also draws the piece of deep n-well under itself, which the guard ring's takes in.

=============================  ==============  ====  ==================================================
Band                           y (um)          Net   Tapped in
=============================  ==============  ====  ==================================================
Pull-down p-well, half         0 to 0.995      VSS   strap (centre-line tap), write_assist (VSS rail)
Pull-up n-well                 0.995 to 3.215  VDD   strap (one column of n-tap contacts)
Access strip, isolated p-well  3.215 to 4.865  BODY  strap (tap between the wordline and the separator)
n-well separator, half         4.865 to 5.285  VDD   strap (n-tap on the shared row edge)
=============================  ==============  ====  ==================================================

The bands are given from the bitcell's origin on the pull-down centre line. The separator is 0.84 um wide over the two rows that share it.

Floorplan
---------

The pitches are those of bitcell_plan, strap_plan and assist_plan in layout/common.tcl and of core_pitches in layout/core.tcl, which the tile generator prints into build/mag/bitcell_tile.out.

Cell dimensions in um, from the build of run G1.

============  ===========================  ===================================  =================================================================
Cell          Pitch (w x h)                Bounding box                         Beyond the pitch
============  ===========================  ===================================  =================================================================
bitcell       2.240 x 5.285, 11.84 um2     (-0.045, -0.115) to (2.285, 5.285)   Pull-up n-well 0.045 past each side, VSS rail half below the edge
strap         1.360 x 5.285                (0, -0.205) to (1.360, 5.705)        Separator drawn whole, VSS tap half below the edge
write_assist  2.240 x 19.095               (0, 0) to (2.240, 19.095)            none
guard ring    core 7.610 x 30.000          (-2.015, -2.015) to (9.625, 32.015)  2.015 on every side of the core
bitcell_tile  11.640 x 34.030, 396.11 um2  (-2.015, -2.015) to (9.625, 32.015)  none
============  ===========================  ===================================  =================================================================

The sign-off figure bitcell_tile.area_um2 is 403.44 um2 in run G1. It is larger than the drawn tile because it is taken from the GDS that Magic writes, where the p+ implant grows 0.08 um past the substrate tap ring. That GDS is therefore 11.80 x 34.19 um, the drawn tile grown by 0.08 um on every side.

The pitch area of 11.84 um2 is above the 10 um2 of the stretch row bitcell_area, which signoff/pending lists as unmet. The geometry bench reads the pitch from the tile's layout and gives 11.8384 um2, as Benches of bitcell_tile sets out in its section Geometry.

The width of the bitcell follows the pull-up and pull-down lengths and the access width. A pull-down longer than 0.58 um at pull-up length 0.15 um no longer fits under the outer pull-up finger and widens the cell. The height follows the pull-down width, half the pull-up width and the access length.

Bitcell
~~~~~~~

Along x, the pull-up row holds VDDC, a gate, Q, a gate, VDDC, a gate, QB, a gate and VDDC, with the two pull-ups mirrored about the centre line. The pull-downs lie below on one diffusion with the VSS contact in the middle. The access devices stand at x = 0.69 (BL side) and 1.55 (BLB side), in line with the bitline columns above them. The wordline poly crosses the cell at y = 3.84 to 4.24 and is contacted to its metal1 strap once per cell, beside the BLB access device. The bitcell has no taps of its own, so it is only placed in a row with a strap.

The bitcell labels its ports in the order of its schematic. BL, BLB and VDDC sit on their metal2 columns at the top edge, WL, BODY and VSS on their metal1 rows at the left edge, and VDD on the pull-up n-well, which has no metal of its own in the cell. BODY and VSS are labelled once more on the access strip and on the pull-down p-well, in 0.2 um squares, since the cell has no tap that joins a p-well to its rail. The sign-off configuration names both ports as joined by the level above.

In run L2 the lone bitcell passes LVS, with the access bodies on BODY and the pull-down bodies on VSS, and extraction. It fails DRC on its half of the separator (nwell.1), on its untapped wells (nwell.4, LU.2.1, LU.3) and on its piece of deep n-well, which is narrower than 3 um and has no n-well ring of its own (dnwell.1 and dnwell.2, nwell.5a and nwell.7). In a tile the mirrored row completes the separator and the strap's taps and the guard ring meet the other rules, and signoff/pending holds each item.

Strap
~~~~~

A strap column sits on each side of the bitcells of its rows, and the straps carry every tap of a row. Each strap holds a row of p-tap contacts in the access strip for BODY, a row of p-tap contacts on the pull-down centre line for VSS, one column of n-tap contacts in the pull-up n-well and one n-tap on the separator. It also carries VDD on metal2 at x = 0.48 and VSS on metal2 at x = 0.88 along the column.

The strap cell holds the strap of one row, and the core places it once more, mirrored, on the odd row of each pair. Its schematic holds the same row, with the ports BODY, VDD and VSS, and the schematics of the tiles place one strap for each row. The cell labels BODY on its metal1 body row at the left edge and VDD and VSS on their metal2 lines at the top edge. Its piece of deep n-well covers its wells and its ground tap.

In run L2 signoff extracts the lone strap with BODY, VDD and VSS as three nets. signoff refuses its LVS, since its schematic holds no device, so ``make check_strap`` stands in for it, as the page Layout checks describes, and finds each port a net of its own with a tap. The lone strap fails DRC on its piece of deep n-well in the same four rules as the bitcell, and signoff/pending holds these items and the refused LVS.

Write assist
~~~~~~~~~~~~

One write_assist cell sits under each bitcell column, at the bitcell's width. Each device is a stack of fingers whose gates run across the cell, so a wider device makes the cell taller and never wider, and a longer gate lengthens only its own finger. From its bottom edge the cell holds the header, the VDD rail with its n-taps, the clamp, the pull-down and the VSS rail with its p-taps. The n-well covers the header, the VDD rail and the clamp and ends 0.18 um above the clamp's diffusion. The cell draws no p-well. The tile paints p-well above the n-well edge, which joins the pull-down p-well of row 0.

The contact rows between the gates alternate between source and drain, and the row next to a rail is always a source. Every drain row carries a via1 to VDDC on metal2 under the column's VDDC line. Every source row carries metal1 contacts under a bus on the right of the cell, which runs to the device's rail. The gates of the header and of the pull-down end in a poly spine at the left edge, which is contacted to WA on metal2 at each of their drain rows. The clamp has a spine of its own, joined in li to each of its drain rows, so that it is a diode. WA enters on metal2 at the left of the bottom edge and runs up to the pull-down's gate contact. VDDC leaves on metal2 at the top edge under the column's VDDC line.

assist_plan in layout/common.tcl sets the fingers and the rows, and write_assist.tcl draws them.

Finger plan of a write-assist device, um.

=============  =========================================  ===========================================================================================================================================================================
Quantity       Value                                      Set by
=============  =========================================  ===========================================================================================================================================================================
Widest finger  bitcell width - 0.795, 1.445 at 2.24       diffusion from x = 0.56, which keeps the p-diffusion 0.235 from the spine's poly contact, to 0.235 from the right edge, the gate overhang of 0.13 and half the poly spacing
Fingers        fewest that stay within the widest finger  device width over the widest finger, rounded up
Finger widths  device width split on the 5 nm grid        where it does not divide evenly, the first fingers are one grid step wider than the rest
Finger pitch   L + 0.28                                   a contact row of 0.17 and 0.055 to the gate on each side
Stack height   0.25 + n (L + 0.28)                        contact rows at both ends with 0.04 of diffusion beyond them
=============  =========================================  ===========================================================================================================================================================================

Where fingers of two widths meet, the diffusion steps in by 5 nm. The step lies 0.25 um past the wider gate below it, the diffusion extension past a gate, and 0.075 um under the narrower gate above it, the poly to diffusion spacing. That one contact row is therefore 0.045 um taller than the others. The generator stops with a message when a size is missing, not a positive number, off the 5 nm grid, narrower than 0.42 um or shorter than 0.15 um, when the column is narrower than 1.215 um and holds no finger of 0.42 um, and when the column's VDDC line leaves no room for WA on its left or for the source bus on its right.

write_assist.tcl prints the fingers of each device and the cell size into build/mag/write_assist.out.

Write-assist plan at the current sizing table, from the build of run G1.

======  =========================  ==========================
Device  Fingers (um)               Stack height (um)
======  =========================  ==========================
MHDR    12 of 1.385 and 1 of 1.38  5.885, with the taller row
MCLAMP  10 of 1.43 and 4 of 1.425  6.315, with the taller row
MPULL   1 of 0.84                  4.530
======  =========================  ==========================

At these sizes the n-well of the cell covers y = 0 to 13.510. The tile paints the p-well from y = 13.510 to 19.095 across the core. The header has an odd number of fingers, so its bottom contact row, at the bottom edge of the cell, is a drain.

Guard ring
~~~~~~~~~~

The guard ring is sized by the core box that it encloses. Every offset is measured outward from the core box and is the same on all four sides.

===========================================  ============  ===
Band                                         Offset (um)   Net
===========================================  ============  ===
Deep n-well                                  to 1.03       VDD
n-well edge band                             0 to 1.43     VDD
n-tap ring, metal1 0.795 to 1.295            0.84 to 1.25  VDD
Substrate p-tap ring, metal1 1.515 to 2.015  1.56 to 1.97  VSS
===========================================  ============  ===

Periphery n-well must stay 5.53 um from the core box, the deep n-well offset plus the kit's 4.5 um spacing.

Tile
~~~~

The tile's origin is the lower left corner of the core box. Row 0 sits on the write-assist row, and row 1 is mirrored onto it, so that the two access strips meet at the separator in the middle and the pull-down p-wells lie on the bottom and top edges of the cell rows. A strap column precedes column 0 and another follows column 1, as the core generator places one before the first column and after every fourth column and the last. Each access strip is therefore tapped at both ends, and no point of it lies more than one column from a strap. The side margins carry the row wells out to the guard ring. Under the write-assist row the tile paints the assist cell's n-well and p-well across the whole core width.

==========================================  ==============  ================
Part                                        x (um)          y (um)
==========================================  ==============  ================
Side margin, left                           0 to 0.205      19.095 to 29.665
First strap column (strap_0, strap_2)       0.205 to 1.565  19.095 to 29.665
Column 0 (assist_0, cell_0_0, cell_1_0)     1.565 to 3.805  0 to 29.665
Column 1 (assist_1, cell_0_1, cell_1_1)     3.805 to 6.045  0 to 29.665
Last strap column (strap_1, strap_3)        6.045 to 7.405  19.095 to 29.665
Side margin, right                          7.405 to 7.610  19.095 to 29.665
Write-assist row                            1.565 to 6.045  0 to 19.095
Row 0                                       0.205 to 7.405  19.095 to 24.380
Row 1, mirrored                             0.205 to 7.405  24.380 to 29.665
Top margin                                  0 to 7.610      29.665 to 30.000
==========================================  ==============  ================

The tile generator continues the assist row's VDD and VSS rails under both strap columns, from the assist cells to just past the strap's VSS line on the right and its VDD line on the left, and runs the strap's VDD and VSS metal2 lines out to the n-tap and substrate rings at the top and bottom.

Pins
----

The symbol declares every pin inout. The direction below gives the pin's use. The places are in um in tile coordinates, from the pin labels of the build of run G1. The bitline and VDDC pins are 0.3 um tall at the top of row 1, y 29.365 to 29.665, and the WA pins 0.3 um tall at the bottom edge, y 0 to 0.300.

Pins of bitcell_tile, in the port order of the symbol and the sign-off configuration.

=====  =========  ======  =================================================================  ==============================================================
Pin    Direction  Layer   Place                                                              Description
=====  =========  ======  =================================================================  ==============================================================
BL0    inout      metal2  top of row 1, x 2.125 to 2.385                                     Bitline of column 0, at ground between accesses
BLB0   inout      metal2  top of row 1, x 2.985 to 3.245                                     Complement bitline of column 0
BL1    inout      metal2  top of row 1, x 4.365 to 4.625                                     Bitline of column 1
BLB1   inout      metal2  top of row 1, x 5.225 to 5.485                                     Complement bitline of column 1
WL0    input      metal1  left margin, y 22.680 to 22.910                                    Wordline of row 0
WL1    input      metal1  left margin, y 25.850 to 26.080                                    Wordline of row 1
BODY0  input      metal1  left margin, y 23.775 to 24.005                                    Access strip of row 0, at VBB while accessed, ground otherwise
BODY1  input      metal1  left margin, y 24.755 to 24.985                                    Access strip of row 1, a net distinct from BODY0
WA0    input      metal2  bottom edge, x 1.675 to 1.935                                      Write assist of column 0, high during a write
WA1    input      metal2  bottom edge, x 3.915 to 4.175                                      Write assist of column 1
VDDC0  output     metal2  top of row 1, x 2.555 to 2.815                                     Pull-up supply of column 0, from assist_0
VDDC1  output     metal2  top of row 1, x 4.795 to 5.055                                     Pull-up supply of column 1, from assist_1
Q      inout      metal1  x 2.140 to 2.370, y 22.280 to 22.510                               Storage node of cell_0_0, BL side
QB     inout      metal1  x 3.000 to 3.230, y 22.280 to 22.510                               Storage node of cell_0_0, BLB side
VDD    supply     metal1  n-tap ring, bottom side, x 3.805 to 4.305, y -1.295 to -0.795      Supply, n-wells and deep n-well
VSS    supply     metal1  substrate ring, bottom side, x 3.805 to 4.305, y -2.015 to -1.515  Ground, pull-down p-well and substrate
=====  =========  ======  =================================================================  ==============================================================

Magic numbers the layout's ports row by row, so WL0, BODY0, WL1 and BODY1 are its ports 5 to 8. The port-order item of the sign-off run of G1 passed with that numbering.

Layers per signal
-----------------

Metal1 runs along the rows and metal2 along the columns. The bitcell draws its metal1 rows across its full width and the strap continues them, so a row of cells and straps joins by abutment.

Routing of the bitcell and strap, y from the bitcell origin and x within the cell, in um, from the build of run G1.

=====  ===================  ===============================================  =================================================================
Net    Layer                Track                                            Joined to the devices by
=====  ===================  ===============================================  =================================================================
VSS    metal1 row           y -0.115 to 0.115, shared with the mirrored row  mcon and li to the pull-down sources
WL     poly, metal1 row     poly y 3.84 to 4.24, metal1 y 3.585 to 3.815     one poly contact per cell
BODY   metal1 row           y 4.68 to 4.91                                   p-taps in the strap only
BL     metal2 column        x 0.56 to 0.82                                   via1 onto a metal1 pad over the access source
VDDC   metal2 column        x 0.99 to 1.25                                   via1 onto a metal1 bar over the pull-up sources, y 2.075 to 2.335
BLB    metal2 column        x 1.42 to 1.68                                   via1 onto a metal1 pad over the access source
Q, QB  li, metal1 pad       pads of 0.29 um at y 3.30, x 0.69 and 1.55       li from the pull-down drain to the access drain
VDD    metal2 in the strap  strap x 0.35 to 0.61                             n-taps of the pull-up n-well and the separator
VSS    metal2 in the strap  strap x 0.75 to 1.01                             via1 onto the VSS row
=====  ===================  ===============================================  =================================================================

Figures at tt
-------------

Run G2 simulated the extracted tile of run G1 at tt. The page Benches of bitcell_tile describes the benches and their rows.

Figures of the tile at tt, from run G2.

================  =======================  =========  ================================================
Row               Limit                    Figure     Where
================  =======================  =========  ================================================
read_snm_tt       at least 150 mV          335.16 mV  tt 27 C, VDDC0 at 1767.7 mV during the read
read_snm_corners  at least 80 mV           261.58 mV  tt -40 C, the least of -40, 27 and 100 C
write_margin      at least 300 mV          702.88 mV  tt 100 C, the least of -40, 27 and 100 C
read_snm_mc       sigma/mean at most 0.25  0.0500     tt at 1.4 V, 50 samples from 170.50 to 219.94 mV
================  =======================  =========  ================================================

Building a tile
---------------

``make layout netlists`` builds the four layouts into build/mag and the five netlists into build/xschem. The generators run in Magic with SIZING_TABLE naming the sizing table, and the schematics are netlisted by xschem with the same table sourced first. They read the keys that the device tables above name. A generator that meets a size it cannot draw stops with a message and exit status 1, and make stops with it. The layout check is ``signoff run signoff/sram16x16.toml --only drc,lvs,pex``, which runs DRC in Magic and the kit's KLayout deck, LVS with BODY0 and BODY1 distinct, and RC extraction.

The Makefile variable SIZING names another table, for a trial build:

.. code-block:: sh

   make SIZING=path/to/table.tcl layout netlists

Size sweep
----------

``make size_sweep`` checks the layout generators over the current sizing table and the tables tests/cases/layout_sizes_NAME.tcl. For each table it copies the tree to build/sweep/tree, builds the layouts and netlists there with ``make SIZING=<table> layout netlists`` and runs ``signoff run signoff/size_sweep.toml --only drc,lvs,pex`` in the copy. That configuration holds bitcell_tile alone with the project's locked limits and no benches, so the sweep leaves the shared build folder as it is. The sweep is not part of CI.

The target prints one line per table with the bitcell pitch, the drawn tile and its area, the exit status of the sign-off run and its last line. A table passes only when that run exits 0 and ends SIGNOFF PARTIAL, the verdict of a run in which every check that ran passed and --only left the others out. Make stops with an error after the last table if any table failed to build, gave no pitches or did not pass. build/sweep keeps the build log, the tile generator's pitches and the sign-off output of each table.

The row sizing is the current sizing table. Six tables sweep the pull-up width and the pull-down length at pull-up length 0.15 um, access 0.42/0.15 um, header 2.0 um, clamp 1.0 um and write-assist pull-down 0.42/0.5 um. access_edge places the access devices exactly at the diffusion spacing, with access width 0.69 um at pull-up length 0.2 um. Four tables sweep the write-assist devices with pull-up 2.0/0.15, pull-down 0.42/0.45 and access 0.42/0.4 um. assist_largest holds the largest sizes of the cell-ratio search. assist_odd has a header of 4.3 um in three fingers of two widths, with a drain row at the bottom edge, and a clamp of 14.45 um in ten fingers of exactly the widest finger.

``make size_sweep`` builds every layout, and the tables under tests/cases/ hold no sizes of the sense amplifier, so every table but the sizing table stops in the build of sense_amp. Run G4 therefore built only the tile's layouts and netlists from each table, and ran the sweep's sign-off and pitch report unchanged.

Size sweep in um and um2, from run G4.

==============  ===========================================  =============  ========================  ==================
Table           Sizes changed                                Bitcell pitch  Tile, drawn               Exit, last line
==============  ===========================================  =============  ========================  ==================
sizing          none                                         2.240 x 5.285  11.640 x 34.030 = 396.11  0, SIGNOFF PARTIAL
pu3.1_pd0.5     pu_w 3.1, pd_l 0.5                           2.240 x 5.385  11.640 x 20.320 = 236.52  0, SIGNOFF PARTIAL
pu3.1_pd0.8     pu_w 3.1, pd_l 0.8                           2.680 x 5.385  12.520 x 20.320 = 254.41  0, SIGNOFF PARTIAL
pu3.6_pd0.5     pu_w 3.6, pd_l 0.5                           2.240 x 5.635  11.640 x 20.820 = 242.34  0, SIGNOFF PARTIAL
pu3.6_pd0.8     pu_w 3.6, pd_l 0.8                           2.680 x 5.635  12.520 x 20.820 = 260.67  0, SIGNOFF PARTIAL
pu4.2_pd0.5     pu_w 4.2, pd_l 0.5                           2.240 x 5.935  11.640 x 21.420 = 249.33  0, SIGNOFF PARTIAL
pu4.2_pd0.8     pu_w 4.2, pd_l 0.8                           2.680 x 5.935  12.520 x 21.420 = 268.18  0, SIGNOFF PARTIAL
access_edge     pu_w 3.1, pu_l 0.2, ax_w 0.69                2.440 x 5.385  12.180 x 20.320 = 247.50  0, SIGNOFF PARTIAL
assist_hdr22    header 22, clamp 20, pull-down 0.84/6        2.240 x 5.085  11.640 x 36.875 = 429.23  0, SIGNOFF PARTIAL
assist_hdr40    header 40, clamp 20, pull-down 0.84/8        2.240 x 5.085  11.640 x 44.080 = 513.09  0, SIGNOFF PARTIAL
assist_largest  header 40, clamp 24, pull-down 0.84/12       2.240 x 5.085  11.640 x 49.370 = 574.67  0, SIGNOFF PARTIAL
assist_odd      header 4.3, clamp 14.45, pull-down 0.42/0.5  2.240 x 5.085  11.640 x 24.065 = 280.12  0, SIGNOFF PARTIAL
==============  ===========================================  =============  ========================  ==================

Every table built and passed drc, lvs and pex. The bitcell of access_edge is 0.2 um wider than that of pu3.1_pd0.5, since each of the four pull-up gates across the cell is 0.05 um longer. Its strap columns are 1.43 um wide, against 1.36 um, because strap_plan keeps the strap's taps clear of the word-line contact of the bitcell on the left. Layout checks have no corner.

Hazards
-------

P-well rebuild near the separator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic writes no p-well into the GDS. When it reads a GDS, it rebuilds p-well from the p-taps, grown by the p-tap to n-well spacing of 0.13 um, and it closes gaps of up to the n-well width of 0.84 um. The separator between two access strips is exactly 0.84 um wide. A BODY tap at the least spacing from it would therefore bridge the separator in the rebuilt p-well and join BODY0 to BODY1, although the drawn layout keeps them apart. The strap keeps its BODY tap 0.02 um further from the separator (rule entry well_gap in layout/common.tcl), which leaves a gap of 0.88 um. Magic also adds p-well pin shapes to the rebuilt p-well, so the bitcell's p-well labels are small squares in the middle of their wells. Any new cell that taps an access strip, such as an array strap or a body driver at the array edge, has to keep the same 0.15 um from the separator, or widen the separator.

Access width limit
~~~~~~~~~~~~~~~~~~

The two access devices of a cell are centred 2 (pu_l + 0.28) um apart, 0.86 um at pu_l 0.15, and their diffusions have to keep the 0.27 um diffusion spacing. The widest access device is therefore 2 pu_l + 0.29 um, 0.59 um at pu_l 0.15. bitcell_plan stops the build above it with the message that the access devices are closer than the diffusion spacing. The check compares whole 5 nm grid steps, so a width exactly at the limit builds, as 0.69 um at pu_l 0.2 does in the sweep. A wider access device needs a longer pull-up or a change of the cell's floorplan.
