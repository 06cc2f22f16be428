Layout checks
=============

Besides the kit's DRC and LVS that signoff runs, the project checks two things of the tile's layout that no kit rule asks for in full. The tap-distance check holds every isolated p-well within the kit's latch-up distance of a contacted tap of its own. The guard-ring check holds the core inside deep n-well with closed tap rings around it. Both are KLayout Python scripts under checks/ that read Magic's .mag files directly. A third check stands in for the LVS of the strap, which signoff refuses because the strap's schematic holds no device.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Command
     - What it does
   * - ``make check_taps``
     - builds the layout if needed and runs checks/tap_distance.py on build/mag/bitcell_tile.mag and build/mag/column16.mag
   * - ``make check_guard_ring``
     - builds the layout if needed and runs checks/guard_ring.py on build/mag/bitcell_tile.mag and on the core cell of column16, build/mag/column16_core.mag
   * - ``make check_strap``
     - builds the layout and netlists if needed, extracts the lone strap with Magic and runs checks/tap_cell.tcl on its .ext file and schematic
   * - ``make checks``
     - runs all three, and ``make test`` runs it between the unit tests and the sign-off run

Each check prints a line for each part that it judges and ends with a line that starts with the check's name and pass or FAIL. It exits 1 on any failure.

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 10 64 26

   * - Run
     - Command
     - Started
   * - G1
     - ``make layout netlists benches``, ``signoff run signoff/sram16x16.toml --only drc,lvs,pex -j 2`` and ``make checks``, on the tile with a strap column on each side
     - Fri Dec 25 12:53:18 UTC 2026
   * - B
     - ``signoff run signoff/sram16x16.toml -j 2 --only drc,lvs,faults -v`` on the tile that ``make layout netlists benches`` built from the generators and sizing table of commit 0d831e1, with a strap column on the right only
     - Fri Dec 25 05:06:34 UTC 2026
   * - F1
     - the patches strap_to_substrate, body_tap_removed, guard_ring_missing and strap_dnwell_missing, each applied with ``patch -p1`` to a clone of the tree, then ``make layout netlists``, ``signoff run signoff/sram16x16.toml --only drc,lvs,pex -v`` and ``make checks``
     - Sat Dec 26 2026, from 04:49:06 to 04:49:55 UTC

Reading the layout
------------------

Both checks read the top cell and its subcells with KLayout's .mag reader, which gives each layer by Magic's name, such as dnwell, nwell, pwell, psubdiff, psubdiffcont and nsubdiffcont. The reader is given a lambda of 0.01 um, that of Magic's sky130A. KLayout applies the file's magscale itself, so with the project's magscale 1 2 a lambda of 0.005 um would read every layout at half its size.

Magic draws a contact in place of the diffusion under it, so a tap is the union of its diffusion layer and its contact layer, and psubdiffcont alone marks a contacted p-tap. A long contact area, such as the one along the VSS rail of the write-assist cell, stands for a row of contacts, as in Magic's own rules.

A check fails, and names the reason, when the layout is missing or empty, is no Magic file, is of a technology other than sky130A, cannot be parsed, uses a subcell that cannot be found, or lacks a layer that the check reads. KLayout only warns about a missing subcell and reads on without it, so the scripts look for such cells themselves.

Tap distance
------------

The kit's rules LU.2 and LU.2.1 keep every n-diffusion within 15 um of a contacted p-tap, and inside deep n-well within 15 um of a p-tap of the same isolated p-well. Magic's tech file checks LU.2.1 with its dptap_reach layer, which grows from the p-tap contacts in steps of at most 0.84 um that stop at n-well and at the edge of the deep n-well, 14.915 um in all. That is 15 um from the centre of a 0.17 um contact.

The project's check is stricter. Every part of an isolated p-well must lie within reach, not only its n-diffusion, and only the contacts inside a well count for it. The isolated p-wells are the deep n-well less the n-well, each connected piece a well. From the contacts inside a well, the reach grows in steps of 5 nm and is clipped to the well after each step, so it never crosses n-well. A step grows square, so distance counts along the larger axis, as in Magic. The worst distance of a well is the growth that covers the whole well plus half a contact, 0.085 um.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Result
     - Condition
   * - pass
     - every part of the well is within 15.000 um of a contact centre
   * - out of reach
     - some part is farther, the worst distance and its place are printed
   * - no contacted tap
     - the well holds no psubdiffcont, even if it holds tap diffusion

Growth stops at 30 um, and a well still not covered then is reported as over 30 um and out of reach.

.. list-table:: Isolated p-wells of bitcell_tile in run G1, all from x 0 to 7.61 um
   :header-rows: 1
   :widths: 34 12 18 10 12 14

   * - Well
     - Net
     - y (um)
     - Contacts
     - Worst (um)
     - Farthest part
   * - Write-assist p-well and pull-down p-well of row 0
     - VSS
     - 13.510 to 20.090
     - 8
     - 5.345
     - bottom edge
   * - Access strip of row 0
     - BODY0
     - 22.310 to 23.960
     - 6
     - 2.580
     - middle
   * - Access strip of row 1
     - BODY1
     - 24.800 to 26.450
     - 6
     - 2.580
     - middle
   * - Pull-down p-well of row 1
     - VSS
     - 28.670 to 30.000
     - 6
     - 2.580
     - middle

The worst distance of an access strip agrees with a hand calculation from the floorplan in the Floorplan section of Bitcell tile. strap_0 starts at x = 0.205 um and strap_1 at x = 6.045 um, and the contacts of a BODY tap are centred 0.34, 0.68 and 1.02 um into the strap. The last contact of strap_0 lies at x = 1.225 um and the first of strap_1 at x = 6.385 um, so the farthest part of the strip is midway between them, 2.58 um from each. The strip's ends lie 0.545 um from the nearest contact. For the VSS well, the contact area of the write-assist VSS rail starts at y = 18.77 um and the well's bottom edge, the top of the write-assist n-well, lies at y = 13.51 um, which gives 5.26 + 0.085 = 5.345 um.

In run G1, every access strip of column16 also lies within 2.580 um of a BODY contact, and its worst well is the VSS well of the write-assist row at 5.345 um.

Each strip has a tap of three contacts in each of its two straps, and the strip is 7.61 um long. Deleting one or two contacts of the strap cell takes them from both straps and leaves every part of the strip within 3.26 um of a contact, well within the 15 um, so neither this check nor the kit's LU.2.1 can see it. The check sees a strip only when the whole contact row of its tap is gone.

Guard ring
----------

The guard-ring check holds the tile to the ring that the Guard ring section of Bitcell tile describes.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Part
     - Rule
   * - Core
     - Every drawn p-well and every device layer (nmos, pmos, their diffusions and diffusion contacts, and the lvt, hvt and mv types) lies inside the deep n-well, which is one piece
   * - n-well ring
     - One merged n-well shape holds the whole deep n-well in its outline, and each of its holes lies inside the deep n-well, so the n-well covers the edge of the deep n-well all round
   * - n-tap ring
     - One merged n-tap shape, diffusion and contacts together, lies on that n-well shape and closes around the core, and its contacts also form a closed ring around the core
   * - Substrate p-tap ring
     - One merged p-tap shape closes around the outline of the n-well ring without touching n-well or deep n-well, and its contacts also form a closed ring around it

The widths and enclosures of these bands are left to the kit's DRC. The n-well overlap of the deep n-well, 0.4 um outside and 1.03 um inside, is nwell.5a, which Magic checks. The kit's decks have no rule that asks for the tap rings. With the whole ring left out, as in the guard_ring_missing fault below, drc finds the via landings that the ring leaves behind and the bitcells' and straps' own pieces of deep n-well, which are too narrow without the ring's, but no rule names the missing ring.

.. list-table:: Guard ring of bitcell_tile in run G1, um
   :header-rows: 1
   :widths: 30 35 35

   * - Part
     - x
     - y
   * - Core
     - 0.000 to 7.610
     - 0.180 to 30.000
   * - Deep n-well
     - -1.030 to 8.640
     - -1.030 to 31.030
   * - n-well ring
     - -1.430 to 9.040
     - -1.430 to 31.430
   * - n-tap ring
     - -1.250 to 8.860
     - -1.250 to 31.250
   * - Substrate p-tap ring
     - -1.970 to 9.580
     - -1.970 to 31.970

Every part passed. The outer edges are those of the guard ring bands in Bitcell tile, 1.03, 1.43, 1.25 and 1.97 um outward from the 7.61 by 30 um core box. The core starts at y = 0.18 um because the lowest device, the header of the write-assist cell, starts there.

Strap ports
-----------

The strap holds taps and no device. signoff's lvs refuses such a schematic, and netgen calls the pin lists of two such cells equivalent even when one of them lacks a port, so checks/tap_cell.tcl reads the ports from Magic's .ext file of the lone strap instead. checks/extract.tcl writes that file, and the schematic is build/xschem/strap.spice.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Result
     - Condition
   * - pass
     - the port is labelled in the layout, no equiv record joins it to another port, and its net holds tap area, in the n-tap or p-tap resistance class
   * - has no label in the layout
     - a port of the schematic is not a port of the .ext file
   * - is one net with
     - an equiv record, or a chain of them, joins two ports, as Magic writes for ports shorted through the substrate
   * - reaches no tap
     - the port's net holds no tap area
   * - is a port of the layout, not of the schematic
     - the .ext file has a port that the schematic lacks

The check fails with its reason when the .ext file or the schematic is missing, when the schematic has no such subcircuit or holds a device, when the .ext file holds a device, a subcell or a record it does not know, when a line is not a list of fields, and when the resistance classes are not those of sky130A. It prints a line for each port and ends with ``tap cell PASS`` or ``tap cell FAIL``.

The check reads neither the wells nor the taps' places, so a tap in the wrong well passes as long as its net is the right port. In the strap the BODY tap lies in the access strip and the ground tap on the pull-down centre line, as the section Strap of Bitcell tile describes.

Tests
-----

tests/test_tap_cell.tcl gives checks/tap_cell.tcl small .ext files written by the test. The cases are a strap with three tapped ports, which passes in either port order, ports shorted by one equiv record in either order and by a chain of two, a tap area of one unit, which passes, and of none, which fails, a tap reached through an equiv name, a port missing from either side, a device on either side, a subcell, another style's resistance classes, and a node with a missing or non-numeric area. An unbalanced line, an empty file, a missing file, a schematic without the subcircuit or without .ends all fail, and the command exits 1 on shorted ports and on a missing file.

tests/test_layout_checks.tcl runs both scripts through PYTHON_EXE on small layouts under tests/cases/ and on a copy of an earlier build of the tile in tests/fixtures/bitcell_tile/, whose core is 6.25 by 30 um with a strap column on the right only. ``tclsh tests/run.tcl`` runs it with the other unit tests.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Case
     - Expected
   * - taps_reach_limit, taps_reach_past
     - a strip whose far end lies 15.000 um from its contact passes, and one at 15.005 um fails. Magic's LU.2.1, run by the test on the same two files, flags only the second, on its last 5 nm.
   * - taps_two_strips_longer_top, taps_two_strips_longer_bottom
     - two strips of 6 and 9 um reach in both orders, reported in place and with 9 um as the worst
   * - taps_two_contacts
     - a 20.65 um strip with contacts at 0.325 and 14.325 um reports 7 um, midway between them
   * - taps_around_nwell
     - a U-shaped well around an n-well notch reports 16.77 um at the top of the far arm and fails, though that point is about 2.3 um from the contact in a straight line
   * - taps_no_tap
     - a strip with uncontacted tap diffusion fails as untapped, and its tapped neighbour passes
   * - taps_two_of_three
     - a strip of 6.25 um tapped at one end, as in the fixture, with the first of its three BODY contacts removed passes at 5.365 um
   * - ring_closed
     - a small core with all its rings passes both checks
   * - ring_ntap_gap, ring_ntap_contact_gap, ring_ptap_gap, ring_nwell_gap
     - a gap in the n-tap diffusion, in the n-tap contacts alone, in the substrate ring or in the n-well ring fails
   * - ring_no_ptap, ring_missing
     - a layout without the substrate ring, and one without any ring or deep n-well, fail
   * - ring_device_outside
     - a device outside the deep n-well fails and is located
   * - layout_empty, layout_garbled, layout_other_tech, layout_missing_subcell, taps_no_dnwell, and a path that does not exist
     - each fails with its reason
   * - fixtures/bitcell_tile
     - the strips reach 5.025 um, the distance from the strip's left end to the first BODY contact of the strap at x = 4.685 um, and the n-tap ring spans the core box grown by 1.25 um

Faults
------

Four faults of signoff/sram16x16.toml plant layout errors in a copy of the tree. The faults check of run B caught the first three. The faults check runs the fourth with ``make check_strap``, which caught it in run F1, and run F1 shows which other checks see each of the four.

.. list-table::
   :header-rows: 1
   :widths: 18 30 24 28

   * - Fault
     - Patch
     - Caught in the faults check by
     - Also seen in run F1 by
   * - strap_to_substrate
     - a via1 on a metal1 pad joins the BODY strap of the strap cell to its VSS metal2 column
     - lvs, with BODY0, BODY1 and VSS shorted
     - ``make check_strap``, with VSS one net with BODY, and pex of the tiles and of the lone strap, which find the same short. drc and the other two layout checks pass.
   * - body_tap_removed
     - the BODY tap of the strap cell is drawn with tap diffusion in place of its row of three contacts
     - ``make check_taps``, which reports both access strips with no contacted tap
     - lvs, with the strips apart from BODY0 and BODY1, drc, on Magic's LU.2.1, and ``make check_strap``, run alone on the copy, with BODY reaching no tap
   * - guard_ring_missing
     - the tile leaves out the place_cell of its guard ring
     - ``make check_guard_ring``, which reports the core outside the deep n-well
     - lvs, with bodies and diffusions of VDD and VSS on nets of their own, pex, and drc, on the via1 landings of the strap supplies whose ring metal1 is gone and on the leaf cells' pieces of deep n-well
   * - strap_dnwell_missing
     - the strap generator leaves out the strap's own piece of deep n-well
     - ``make check_strap``, which reports VSS as one net with BODY
     - pex of the lone strap, which finds BODY and VSS shorted. The tiles, which lie in the guard ring's deep n-well, pass drc, lvs, pex and both other layout checks.

The kit's DRC does not name the missing ring, so the fault names the guard-ring check. The body_tap_removed patch deletes the whole contact row of the BODY tap, because a single contact of three is out of every check's reach, as the Tap distance section explains.
