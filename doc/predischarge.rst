Predischarge sizing
===================

The reset phase returns the bit slice to its resting state after an access. The predischarge pair pulls BL and BLB to ground and the equalizer joins them, the write driver's reset NFETs pull DL and DLB to ground, and the write-assist header brings VDDC back to VDD. sizing/predischarge.tcl sizes the periphery devices of that path on the extracted load of column16 and states for each corner the reset time, after which, following a write with WA falling together with RST, every bit line and data line lies within 10 mV of ground and of its pair and every VDDC within 10 mV of VDD. It writes the widths and the five reset times into sizing/sizing.tcl. The recovery bench measures the residuals at exactly the stated time on the rc extraction of column16.

.. list-table:: Runs cited on this page
   :header-rows: 1
   :widths: 10 64 26

   * - Run
     - Command
     - Started
   * - R1
     - ``tclsh sizing/predischarge.tcl``, every setting at its default, on the build by ``make layout`` from the table that the run replaced
     - Fri Dec 25 09:05:15 UTC 2026
   * - P2
     - ``signoff run signoff/sram16x16.toml --only drc,lvs,pex -j 2`` on the build by ``make layout netlists`` from the table of R1
     - Fri Dec 25 09:08:49 UTC 2026
   * - R2
     - ``tclsh sizing/predischarge.tcl -work build/predischarge/run2`` on the build of P2
     - Fri Dec 25 09:45:36 UTC 2026
   * - R3
     - ``signoff sim CONFIG reset_trace --corner X --at temp=-40,27,100 -j 1`` for each corner, with a configuration outside the project that holds column16 with parasitics "rc" and, as its one bench, the reset deck of the script with the storage nodes named as in the schematic, on the build of P2
     - Fri Dec 25 09:09:14 UTC 2026

R1 ran ngspice-45 with the sky130A combined model library, one thread per run and two runs at a time. It made 57 ngspice runs in 191 s and wrote sizing/sizing.tcl. R2 found the same widths and the same stated times on the layout drawn at those widths, so the table is a fixed point of the script and the generators. Its extraction differs from that of R1 by at most 0.1 fF on BL0 and DL.

Sizes and reset times
---------------------

.. list-table:: Widths of R1, lengths at 0.15 um
   :header-rows: 1
   :widths: 14 12 16 58

   * - Key
     - Width (um)
     - Path
     - Devices
   * - pre_w
     - 0.82
     - reset
     - MPRE_BL and MPRE_BLB of predischarge
   * - eq_w
     - 0.42
     - reset
     - MEQ of predischarge
   * - wd_rst_w
     - 1.785
     - reset
     - MRST_DL and MRST_DLB of write_driver
   * - mux_n_w
     - 1.0
     - write
     - the four NFETs of column_mux
   * - mux_p_w
     - 2.0
     - write
     - the four PFETs of column_mux
   * - wd_n_w
     - 2.0
     - write
     - MPULL and MEN of write_driver
   * - wd_p_w
     - 4.0
     - write
     - MHDR, MEN_P and MPUSH of write_driver

Every device keeps the finger count of the starting table, so the cells keep the dimensions of the floorplan in Bit-line periphery. In run P2 the three cells and column16 passed drc in Magic and KLayout, lvs and pex at these widths, with the same areas as before. The stated reset time of each corner is the largest of its three temperatures in R1 with a margin of 50%, rounded up to 10 ps.

.. list-table:: Stated reset times, ns
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Largest of R1
     - Stated, key
     - Largest of R3
   * - tt
     - 0.285 at 100 C
     - 0.43, reset_ns_tt
     - 0.383 at 100 C
   * - ss
     - 0.339 at 100 C
     - 0.51, reset_ns_ss
     - 0.428 at 100 C
   * - ff
     - 0.270 at -40 and 100 C
     - 0.41, reset_ns_ff
     - 0.366 at 100 C
   * - sf
     - 0.339 at -40 C
     - 0.51, reset_ns_sf
     - 0.436 at -40 C
   * - fs
     - 0.295 at 100 C
     - 0.45, reset_ns_fs
     - 0.390 at 100 C

The reset time at ss 100 C is 0.339 ns, against the ceiling of 1 ns. The margin covers the difference between the load of this script and the rc extraction on which the recovery bench measures, which R3 shows to be 25 to 36%. The reasons are given under Load, below.

Scenario
--------

The deck is the one that the recovery bench shares. The cell of row 0 in column 0, whose storage nodes are the pins Q and QB of column16 and which lies farthest from the periphery, holds 0 and is written with D high through the write driver and the mux.

.. list-table:: Sources of the deck, 50% points, 50 ps edges
   :header-rows: 1
   :widths: 22 78

   * - Pin
     - Level
   * - VDD, D, A0B
     - VDD of the corner
   * - VSS, A0, WA1, WL1 to WL15, BODY1 to BODY15
     - ground
   * - RST
     - VDD, falls at 0.5 ns, rises at the reset instant
   * - WE, WA0, WL0
     - ground, rise at 0.6 ns, fall at the reset instant
   * - BODY0
     - ground, rises to VBB (size(vbb), 0.50 V) at 0.6 ns, falls at the reset instant

The access phase is the write window of 2.0 ns from the WL0 50% point, so the reset instant t_reset is 2.6 ns. Every cell starts in a set state. Row 0 holds 0 and the other rows alternate, so that both states load the bit lines. The transient runs 2.5 ns past t_reset with a largest step of 5 ps, and the rows from 2.5 ns on are written. The write must have flipped the cell at t_reset and the cell must still hold 1 at the end, or the run has no reset time.

The residual at a time is the largest of the magnitudes of BL0, BLB0, BL1, BLB1, DL and DLB, of the differences BL0 - BLB0, BL1 - BLB1 and DL - DLB, and of VDD - VDDC0 and VDD - VDDC1. The reset time is the least time after t_reset from which the residual stays at or below 10 mV, interpolated linearly between the last sample above 10 mV and the next. It counts only if the trace runs on for at least 1 ns below the limit, and the residual must exceed the limit at t_reset.

Load
----

The script extracts build/mag/column16.mag in Magic into its run folder. The core is flattened first, because its cells overlap in their wells, which hierarchical extraction reports as errors. The predischarge, column_mux and write_driver cells stay subcircuits, whose devices are replaced by those of their schematics, exported by xschem from a table with the trial widths.

The load holds the 32 cells of the core with their extracted devices, the straps, the write-assist row, the ring, all wires with their capacitance to ground and their coupling, and the capacitance among the ports of each periphery cell. It leaves out the wire resistance, since the extraction is C only, the capacitance of the inner nets of the periphery cells, and the coupling of the parent's wires to those nets, 15.06 fF in all in R2, mostly inside the write driver. The periphery devices sit on the port nodes of their cells.

The rc extraction that the sign-off runs holds the wire resistance, and it also holds much more capacitance. column16 holds 855 fF in the rc netlist of P2 against the 473 fF of its C extraction, the wiring_fF figure. The resistor pieces of each net carry the net's capacitance a second time, beside its coupling capacitors at the original node. Each VDDC line has 46 fF in the C extraction and 82 fF in the rc netlist, and each bit line 22 fF and 39 to 42 fF. R3 ran the deck of the script on that netlist.

.. list-table:: Reset times of R1 and R3, ns
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - -40 C, R1 and R3
     - 27 C, R1 and R3
     - 100 C, R1 and R3
   * - tt
     - 0.271, 0.370
     - 0.275, 0.371
     - 0.285, 0.383
   * - ss
     - 0.329, 0.423
     - 0.336, 0.419
     - 0.339, 0.428
   * - ff
     - 0.270, 0.359
     - 0.264, 0.355
     - 0.270, 0.366
   * - sf
     - 0.339, 0.436
     - 0.326, 0.413
     - 0.317, 0.407
   * - fs
     - 0.269, 0.361
     - 0.281, 0.370
     - 0.295, 0.390

In both runs VDDC0 sets the reset time at every point. The times of R3 are 1.25 to 1.36 times those of R1, and the margin of 50% leaves the stated time of each corner at least 11% above the largest time of R3 there.

Search
------

All sizing runs are at ss 100 C. The start has every reset-path width at its largest, two fingers of its cell (3.11 um in predischarge, 7.59 um in the others), and the write-path widths at the table's values. Its reset time, 0.323 ns, is the floor. The script then takes the keys in the order of the table below. Each key runs over seven widths in equal ratios from its least to its largest, with the others held, and keeps the least width at which the reset time stays within 5% of the floor, 0.339 ns. The least width is 0.42 um on the reset path and the table's width on the write path, since the write time depends on those devices and this script does not measure it. The mux NFETs belong to the write path. They hold the low bit line of the written pair, and at 0.42 um the cell at fs 100 C had not flipped when the window ended.

.. list-table:: Reset times of the search of R1 at ss 100 C, ns
   :header-rows: 1
   :widths: 12 74 14

   * - Key
     - Width (um): reset time
     - Kept
   * - pre_w
     - 0.42: 0.651, 0.585: 0.449, 0.82: 0.329, 1.145: 0.327, 1.595: 0.325, 2.23: 0.324, 3.11: 0.323
     - 0.82
   * - eq_w
     - 0.42: 0.330, 0.585: 0.330, 0.82: 0.329, 1.145: 0.329, 1.595: 0.329, 2.23: 0.329, 3.11: 0.329
     - 0.42
   * - wd_rst_w
     - 0.42: 0.455, 0.68: 0.373, 1.1: 0.347, 1.785: 0.339, 2.89: 0.334, 4.685: 0.331, 7.59: 0.330
     - 1.785
   * - mux_n_w
     - 1.0: 0.339, 1.4: 0.337, 1.965: 0.336, 2.755: 0.336, 3.86: 0.337, 5.415: 0.340, 7.59: 0.344
     - 1.0
   * - mux_p_w
     - 2.0: 0.339, 2.5: 0.339, 3.12: 0.340, 3.895: 0.341, 4.865: 0.342, 6.075: 0.343, 7.59: 0.345
     - 2.0
   * - wd_n_w
     - 2.0: 0.339, 2.5: 0.338, 3.12: 0.338, 3.895: 0.338, 4.865: 0.339, 6.075: 0.339, 7.59: 0.339
     - 2.0
   * - wd_p_w
     - 4.0: 0.339, 4.45: 0.339, 4.95: 0.340, 5.51: 0.341, 6.13: 0.342, 6.82: 0.344, 7.59: 0.345
     - 4.0

The floor is set by VDDC0, which the write-assist header restores, and no width of this script shortens it. The bit lines need a predischarge NFET of 0.82 um and a reset NFET of 1.785 um to settle before VDDC0 does. The equalizer changes nothing measurable, because both bit lines of a pair reach ground through their own predischarge NFETs within the VDDC0 time. Wider write-path devices only add capacitance to the data lines and bit lines. The header width wa_hdr_w belongs to sizing/cell_ratio.tcl, which sizes it for the read and write of the cell, so a shorter reset phase would have to come from there.

Corners
-------

Reset times of R1. VDDC0 sets the reset time at every point.

======  =======  ========  ==========  ================  ===================
Corner  VDD (V)  Temp (C)  Reset (ns)  Lines alone (ns)  Supplies alone (ns)
======  =======  ========  ==========  ================  ===================
tt      1.8      -40       0.271       0.166             0.271
tt      1.8      27        0.275       0.189             0.275
tt      1.8      100       0.285       0.221             0.285
ss      1.62     -40       0.329       0.203             0.329
ss      1.62     27        0.336       0.236             0.336
ss      1.62     100       0.339       0.272             0.339
ff      1.62     -40       0.270       0.161             0.270
ff      1.62     27        0.264       0.180             0.264
ff      1.62     100       0.270       0.204             0.270
sf      1.62     -40       0.339       0.167             0.339
sf      1.62     27        0.326       0.190             0.326
sf      1.62     100       0.317       0.215             0.317
fs      1.62     -40       0.269       0.195             0.269
fs      1.62     27        0.281       0.225             0.281
fs      1.62     100       0.295       0.258             0.295
======  =======  ========  ==========  ================  ===================

The lines alone are the bit lines, the data lines and their pairs, and the supplies alone are VDDC0 and VDDC1. The lines settle 0.04 to 0.17 ns before VDDC0. The slowest line is BL0, and BLB1 at tt and ss 100 C. The half-selected cell of row 0 in column 1 charges BLB1 to about 0.8 V through its access device during the write.

Hand calculation
----------------

At tt 27 C the lines settle 0.189 ns after t_reset in R1, and a hand calculation gives 0.186 ns. BL0 and DL both start at VDD and fall together through the mux while the devices are far from their linear range. Below 0.2 V, BL0 settles through its predischarge NFET alone, because the mux then separates it from the reset NFET behind DL. The script runs an operating point at tt 27 C for the inputs and prints the calculation.

.. list-table:: Hand calculation at tt 27 C, inputs from R1
   :header-rows: 1
   :widths: 50 50

   * - Quantity
     - Value
   * - BL0 wires, from the extraction
     - 21.92 fF
   * - BL0 device junctions and overlaps at VDD/2, 16 access devices, predischarge, equalizer and mux
     - 7.59 fF
   * - DL wires, from the extraction
     - 4.89 fF
   * - DL device junctions and overlaps at VDD/2, mux and write driver
     - 7.97 fF
   * - Predischarge plus reset NFET current at 1.8, 1.0 and 0.2 V
     - 1197.8, 1086.3 and 482.3 uA
   * - Predischarge NFET on-resistance, 20 mV over 15.9 uA
     - 1257 ohm

From VDD to 0.2 V the joint node of 42.37 fF takes C (1.6 V / 6) (1/I(1.8) + 4/I(1.0) + 1/I(0.2)) = 74 ps by Simpson's rule. From 0.2 V to 10 mV BL0 of 29.51 fF takes 1257 ohm x 29.51 fF x ln 20 = 111 ps. The sum is 186 ps, 0.98 of the simulated time. The calculation leaves out the equalizer, the mux resistance in the upper range and the 25 ps over which RST rises past its 50% point. tests/test_predischarge.tcl repeats it from the operating point's log and the tt 27 C trace of R1, and fails where the ratio leaves the range from 1/1.4 to 1.4, which a doubled or halved capacitance does.

Tests
-----

tests/test_predischarge.tcl holds the measurement's own tests. The cases under tests/cases/ are traces of a bit line that crosses 10 mV between two samples, that ends just past 10 mV, that stays at exactly 10 mV, and that dips below 10 mV and comes back above it. Two traces settle a bit line and a column supply in both orders, one keeps DL and DLB each within 10 mV of ground but 16 mV apart, and one keeps VDDC1 15 mV short of VDD. Others end too soon after the crossing, show no residual at t_reset, leave the cell at 0, or are missing, empty, garbled, cut short or named in another column order, and each of them fails. tests/fixtures/ holds the real ngspice output of a failed run, the operating point of the hand calculation and the tt 27 C trace of R1.
