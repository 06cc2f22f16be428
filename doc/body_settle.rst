Body settling and body current
==============================

Each row of the array has its access devices in an isolated p-well strip inside deep n-well. The strip's BODY taps sit in the strap columns, one before column 0 and one after every fourth column and the last, and the row's BODY line joins them in metal1. One body_driver per row drives that line, passing VBB to BODY while the row select SEL is asserted and clamping BODY to VSS otherwise, as the page Row slice row16 describes. This page covers the two benches that hold the strip on the extracted row16, the strip ladder that both add to it, the hand calculations that check them and the sizing step that sets the driver's widths.

.. list-table:: Runs cited on this page
   :header-rows: 1
   :widths: 10 64 26

   * - Run
     - Command
     - Started
   * - D2
     - ``tclsh sizing/body_driver.tcl`` on commit fa88eb1, after ``make layout`` had built row16_core
     - Fri Dec 25 13:31:34 UTC 2026
   * - S2
     - ``signoff sim signoff/sram16x16.toml body_settle body_current -j 2`` after ``make -j 2 layout netlists benches`` on the sizes of run D2
     - Fri Dec 25 13:31:56 UTC 2026
   * - S3
     - ``signoff sim signoff/sram16x16.toml body_settle --corner fs -j 3`` with the edges of body_settle 0.4 ns earlier and the record 1.0 ns shorter than in run S2
     - Fri Dec 25 13:55:13 UTC 2026
   * - G1
     - ``signoff run signoff/sram16x16.toml --only drc,lvs,pex -j 2`` on the build of run S2
     - Fri Dec 25 13:49:24 UTC 2026
   * - J1
     - ``ngspice -b tests/cases/body_current_devices.spice`` in a folder holding the kit's combined spinit, with the combined library on its path
     - Fri Dec 25 13:49:35 UTC 2026
   * - D1
     - ``tclsh sizing/body_driver.tcl -jobs 2`` with the script of commit 17cc2ee, at ss alone with a margin of 25%
     - Fri Dec 25 13:19:40 UTC 2026
   * - S1
     - ``signoff sim signoff/sram16x16.toml body_settle body_current -j 2`` on the sizes of run D1, stopped after the body_settle runs
     - Fri Dec 25 13:19:55 UTC 2026
   * - T1
     - ``signoff sim signoff/sram16x16.toml body_settle --corner tt -j 2`` with steps of at most 5 ps, then ngspice alone on a copy of its tt 27 C folder with steps of at most 20 ps, on the sizes of run D1
     - Fri Dec 25 13:06:30 UTC 2026
   * - X1
     - ngspice alone on a chain of eight 2 kOhm sections, each node with a pw2dn diode of 0.95 um2 to VDD, at ss -40 C, with the kit's model and with its series resistance set to zero by altermod
     - Fri Dec 25 13:51:45 UTC 2026

Strip ladder
------------

Extraction gives neither the strip's junction to the deep n-well nor its p-well resistance, so both benches add the strip as a ladder, which bench/strip.tcl writes from the generated layout of the core. It reads the ``use strap`` and ``use bitcell`` placements of row16_core.mag with their transforms, the strip band of each cell (the p-well that n-well bounds above and below) and the p+ tap of the strap inside that band. The core's own p-well in the side margins gives the strip's extent. The script fails on a strip that is broken, a row without a BODY label or a row without a tap.

Between two taps a span hangs from BODY at both ends, and an end piece beyond the outer tap hangs from it at one. Each piece is a ladder of eight sections. A section is a resistor of the kit's isolated p-well sheet resistance times its length over the strip's width, and each node carries the kit's sky130_fd_pr__model__parasitic__diode_pw2dn with the area and perimeter of its share of the strip, anode on the strip and cathode on VDD, the deep n-well. The two long edges of the strip count as perimeter, and so does its width at a free end. The strip under each tap is one diode on BODY. The node farthest from any tap is the middle of the longest span, or the free end of the longest end piece, and the benches probe it.

.. list-table:: Strip of a row of row16, from row16_core.mag
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Value
   * - Width of the strip
     - 1.65 um
   * - Extent
     - 0 to 43.05 um
   * - Taps
     - 0.34 to 1.43, 10.66 to 11.75, 20.98 to 22.07, 31.30 to 32.39 and 41.62 to 42.71 um
   * - Spans
     - four of 9.23 um, tied at both ends
   * - End pieces
     - 0.34 um at each end
   * - Farthest point
     - the middle of the first span, 4.615 um from a tap

The sheet resistance is sw_pw_rs of the kit's sky130_fd_pr__res_iso_pw, 3816 Ohm per square at the nominal resistor corner and 4850 and 2800 at the high and low ones, which the corner's header sets. The resistor takes the model's temperature law about 30 C and its pinch term with the strip at ground under a deep n-well at VDD, the largest the term gets. The Magic tech file gives 3050 Ohm per square for the same layer, so the ladder is the slower of the two.

signoff's header includes the kit's continuous/models_diodes.spice, which defines the diode as a subcircuit, so the decks instantiate it by name and carry no model file of their own. The kit's pw2dn model gives its series resistance as 900e-12 Ohm m2, which ngspice turns into about a nanohm for a diode of 1 um2. In run X1 a chain of eight such diodes stopped on a time step too small at 0.70 ns, and ran to its end with the series resistance at zero. The decks therefore zero it with altermod on every strip diode, since the ladder carries the well's resistance itself.

Benches
-------

bench/body_settle.tcl and bench/body_current.tcl write the decks bench/body_settle.spice and bench/body_current.spice from the sizing table, the ladder of row16_core.mag and the cells of the row16 schematic, and serve as their post scripts. ``make benches`` writes both decks. signoff runs them on the extracted row16, whose ports the decks tie as below.

.. list-table:: Ports of row16 in both decks
   :header-rows: 1
   :widths: 30 70

   * - Ports
     - Tied to
   * - BL0 to BL15, BLB0 to BLB15
     - ground
   * - WL0, SEL0
     - one source, rising and falling together
   * - WL1, SEL1
     - ground, so that row 1 stays released
   * - VBB
     - VBB of the sizing table, 0.50 V
   * - WA0 to WA15
     - ground
   * - VDDC0 to VDDC15, VDD
     - VDD
   * - VSS
     - ground

Every cell of both rows holds a zero, set by .ic as in the recovery deck. In body_settle, SEL0 and WL0 rise through half of VDD at 0.2 ns and fall through it at 1.0 ns, with edges of 50 ps, and the record runs to 1.8 ns in steps of at most 20 ps. Run S3 with these edges gives the same rise and fall at fs as run S2, whose edges came 0.4 ns later, with a record of 2.8 ns. In run T1 those steps put the rise and fall at tt 27 C within 2 ps of a run in 5 ps steps, at a quarter of its time.

.. list-table:: Figures of bench body_settle
   :header-rows: 1
   :widths: 18 82

   * - Figure
     - Measurement
   * - rise_ns
     - from WL0 rising through half of VDD to the farthest node of the strip ladder entering for good the band of 10 mV about VBB
   * - fall_ns
     - from WL0 falling through half of VDD to that point entering for good the band of 10 mV about ground
   * - slack_ns
     - the reset time of the corner, size(reset_ns_CORNER), less the later of the two

The rise must be over before WL0 leaves its top 1%, since SEL0 falls with WL0 and the clamp acts before the wordline's 50% point. The fall must be over by the end of the record. The post script fails on either, on a corner that the table does not state, on a record whose VBB differs from the table, and on WL0 edges other than one rise and one fall. It also prints the delay of the farthest point behind the tap at half of VBB on both edges, which the hand calculation below checks.

body_current holds SEL0 and WL0 high from 0.1 ns and records the current of the VBB source to 3 ns. The deck adds one sky130_fd_pr__npn_05v5_W1p00L1p00 for each access diffusion of row 0, scaled by its multiplier to the diffusion's area as the page Body bias does, with the base on BODY0, the collector on VDD and the substrate on ground. bench/body_current.tcl counts the diffusions and their areas from bitcell.mag and the bitcell placements of row16_core.mag, 64 diffusions of 0.1197 um2. The bitline diffusions and the diffusion on the Q side of each cell take their emitters at ground, the bitlines being grounded ports and Q a storage node held low. The storage diffusion on the QB side takes its emitter at VDD. The post script prints row_ua, the mean VBB current over the last 0.5 ns, and fails where the halves of that window differ by more than 2%, where the record ends early, and where the deck's NPN count or summed area differs from the access diffusions on BODY0 of the extracted netlist in the run folder by more than 2%. The deck integrates by Gear, since the trapezoidal rule left the source current ringing from one step to the next by three times its mean.

Hand calculations
-----------------

Where the tap moves slowly against the strip, the farthest point follows it by the Elmore delay of the half span, R C / 2 for a line open at its far end.

.. list-table:: Elmore delay of the half span at tt 27 C
   :header-rows: 1
   :widths: 60 40

   * - Step
     - Value
   * - Sheet resistance, 3816 Ohm times 1.054 for the pinch and 0.989 for the temperature
     - 3981 Ohm per square
   * - R of 4.615 um over 1.65 um
     - 11.1 kOhm
   * - Reverse bias at half of VBB
     - 1.55 V
   * - pw2dn area capacitance, 0.3824 fF per um2 at zero bias
     - 0.246 fF per um2
   * - pw2dn sidewall capacitance, 0.3743 fF per um at zero bias
     - 0.272 fF per um
   * - C of 7.61 um2 and 9.23 um of edge
     - 4.39 fF
   * - R C / 2
     - 24.4 ps
   * - Delay of the farthest point behind the tap in run S2, rising and falling
     - 22.2 and 22.1 ps

The bench's delay is 9% below the hand figure. tests/test_body_settle.tcl holds the record of run S2 at tt 27 C and fails where the delay leaves 30% of the hand figure.

The page Body bias gives 0.16 uA of junction and NPN base current per row at 0.50 V and tt 27 C, counting all 64 diffusions at the 2.5 nA of the pw2nd diode. In the bench, each cell's Q-side device has both diffusions at ground, 32 in the row, and 32 times the 2.02 nA of the MOS junction in the same page gives 0.065 uA. Run S2 gives 0.0697 uA, 8% above that and 56% below the page's bound. Run J1 takes the two access devices of one cell alone. The Q-side device draws 3.98 nA, the QB-side device with its storage diffusion at VDD 0.51 nA, and the NPN base of a grounded diffusion 2.3 pA, so 16 cells draw 0.0720 uA, 3% above the bench. tests/test_body_current.tcl holds both comparisons, with 30% and 5% of room.

Sizing step
-----------

sizing/body_driver.tcl exports the body_driver schematic with xschem at each trial size and runs ngspice on it, loaded by the ladder of row 0 from row16_core.mag and by the row's 32 access devices, nfet_01v8 at the table's access size with the diffusion areas and perimeters of bitcell.mag. Their gates rise with SEL and both their diffusions sit at ground, the heaviest junction load. Their bulks go on BODY0, as the extraction of row16 places them. The deck's edges and measurement are those of bench body_settle.

The script first takes the smallest pass width of the list 0.42 to 8.0 um whose rise meets the bound with the clamp at 1.0 um, then the smallest clamp width whose fall meets it with that pass device. The inverter NFET is 0.42 times the clamp width, at least 0.42 um, and the PFET twice the NFET. The bound at each point is the corner's reset time less a margin of 35%, at ss 100 C, ss -40 C and fs 100 C. In run S1, on the sizes of a first run with a margin of 25% at ss alone, the extracted row16 rose 37% later than the script's load at ss 100 C, and fs 100 C, whose reset time is 0.45 ns against 0.51 ns at ss, missed the row by 0.042 ns. The wider margin and the point at fs 100 C come from that run.

.. list-table:: Sizes from run D2, gate lengths 0.15 um
   :header-rows: 1
   :widths: 40 30 30

   * - Device
     - Key
     - Width (um)
   * - Pass NFET
     - bd_pass_w
     - 8.0
   * - Clamp NFET
     - bd_clamp_w
     - 4.0
   * - Inverter NFET
     - bd_inv_n_w
     - 1.68
   * - Inverter PFET
     - bd_inv_p_w
     - 3.36

.. list-table:: The script's load at the chosen sizes, run D2
   :header-rows: 1
   :widths: 25 25 25 25

   * - Point
     - Rise (ns)
     - Fall (ns)
     - Bound (ns)
   * - ss 100 C
     - 0.2901
     - 0.3001
     - 0.3315
   * - ss -40 C
     - 0.1828
     - 0.2136
     - 0.3315
   * - fs 100 C
     - 0.2645
     - 0.2706
     - 0.2925

A pass device of 6.0 um rose in 0.2989 ns at fs 100 C, past its bound. The pass width is set at 100 C, where the junction current of the whole row flows through the pass device and holds BODY below VBB, so that the last 10 mV come slowly. In run G1 body_driver and row16 pass DRC in Magic and KLayout, LVS and extraction at these sizes, and body_driver covers 30.453 um2.

Results
-------

In run S2 the row body_settle is met at all 15 points, at the farthest node of the strip ladder. The least slack is 0.0698 ns at fs 100 C, where the rise sets it. The extracted BODY0 nodes that carry the access devices do not settle within the reset time at fs 100 C, as Limits of the benches sets out.

.. list-table:: body_settle on the extracted row16, ns, run S2
   :header-rows: 1
   :widths: 16 12 16 16 16 24

   * - Corner
     - T (C)
     - Rise
     - Fall
     - Slack
     - Reset time
   * - tt
     - -40
     - 0.1712
     - 0.2204
     - 0.2096
     - 0.43
   * - tt
     - 27
     - 0.2021
     - 0.2490
     - 0.1810
     - 0.43
   * - tt
     - 100
     - 0.2415
     - 0.2826
     - 0.1474
     - 0.43
   * - ss
     - -40
     - 0.2871
     - 0.3078
     - 0.2022
     - 0.51
   * - ss
     - 27
     - 0.3300
     - 0.3486
     - 0.1614
     - 0.51
   * - ss
     - 100
     - 0.3933
     - 0.3981
     - 0.1119
     - 0.51
   * - ff
     - -40
     - 0.1643
     - 0.1989
     - 0.2111
     - 0.41
   * - ff
     - 27
     - 0.1859
     - 0.2185
     - 0.1915
     - 0.41
   * - ff
     - 100
     - 0.2133
     - 0.2410
     - 0.1690
     - 0.41
   * - sf
     - -40
     - 0.1671
     - 0.2146
     - 0.2954
     - 0.51
   * - sf
     - 27
     - 0.1898
     - 0.2321
     - 0.2779
     - 0.51
   * - sf
     - 100
     - 0.2208
     - 0.2540
     - 0.2560
     - 0.51
   * - fs
     - -40
     - 0.2858
     - 0.2850
     - 0.1642
     - 0.45
   * - fs
     - 27
     - 0.3239
     - 0.3253
     - 0.1247
     - 0.45
   * - fs
     - 100
     - 0.3802
     - 0.3721
     - 0.0698
     - 0.45

The row body_current_row16 is met with 0.0697 uA at tt 27 C against 2 uA. The stretch row body_current_row16_hot is missed at every corner at 100 C, where the junction current rises by about two decades.

.. list-table:: body_current on the extracted row16, uA, run S2
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - T (C)
     - row_ua
   * - tt
     - 27
     - 0.0697
   * - tt
     - 100
     - 5.438
   * - ss
     - 100
     - 5.648
   * - ff
     - 100
     - 5.362
   * - sf
     - 100
     - 5.531
   * - fs
     - 100
     - 5.536

The locked stretch row body_current names sram16x16, so run S2 prints it as not measured.

In run S2 the 15 body_settle runs took 1531 s in all and the 6 body_current runs 393 s, one thread each, about 100 s and 65 s a run, while other simulations shared the machine. The three body_settle runs of S3, with the shorter record, took 193 s of processor time.

Limits of the benches
---------------------

Extraction puts the bulk of every access device on a node of the extracted BODY0 net, and the benches hang the strip ladder from BODY0 beside it, so only the strip's own pw2dn diodes load the ladder. body_settle probes the ladder's farthest node, which carries no access junction, and the row body_settle is met there. The extracted BODY0 nodes that carry the access devices' bulks draw the row's junction current. Probed in the same bench on the extracted row16 at fs 1.62 V 100 C, the one farthest from the driver enters the 10 mV band only after the reset time of 0.45 ns, on the rise and on the fall, and settles below VBB. These strip nodes therefore do not settle within the reset time at fs 100 C, on either edge. No row of the project probes them yet. Run D2 repeats the chosen sizes with each access device's bulk on the ladder node nearest its gate. There the farthest point stands 12.2 mV below VBB at ss 100 C and 10.4 mV below it at fs 100 C before the wordline falls, with every diffusion forward-biased by the whole of VBB, and never enters the 10 mV band. At ss -40 C it reaches VBB. The junction current of the half span flowing through the strip sets that offset, and no driver width removes it. The bench body_settle cannot see it.

body_settle probes row 0 alone and leaves row 1 released at ground. body_current counts the NPN of each diffusion from the layout and takes the storage nodes at the supply rails, not at their levels in the read. The sizing step's load lacks the BODY rail and the driver's wiring, which the margin covers.

Tests
-----

tests/test_body_strip.tcl reads the generated tile of tests/fixtures/bitcell_tile, whose strip runs free for 4.82 um before its one strap, and builds core layouts from the cells in tests/cases/body_cells, with straps after the columns alone, before column 0 as well, at unequal spacings in both orders and on a mirrored row. It checks the farthest point and the ladder's totals of area, perimeter and squares, and that a layout without straps, a broken strip, a missing, garbled or truncated layout, a row without its label and an odd section count fail. tests/test_body_settle.tcl puts the rise and the fall just within and just past the reset time, the later edge in both orders, a point that leaves the band and returns, and fails a point that has not settled, records that end early, missing, empty, garbled and narrow records, a second wordline pulse, a stale VBB, an unknown corner and a garbled table. tests/test_body_current.tcl puts the window's halves 1.9% and 2.1% apart and the NPN areas 1% and 3% off the extraction, and fails a missing deck, netlist or record, a short or garbled record and an extraction without access devices on BODY0. tests/test_body_driver.tcl checks the inverter's ratio and the choice of a width against the bound at each point.
