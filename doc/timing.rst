Timing of a cycle
=================

A cycle of sram16x16 has an access phase and a reset phase. The rising edge of CLK ends the reset phase of the previous cycle. The predischarge and equalizer turn off, and the decoder raises the wordline and the body of the selected row together. A read fires the sense amplifiers when the replica bitline crosses its threshold. A write drives the selected bitline pair through the column mux while the write assist lowers VDDC of the selected column. A self-timed signal then starts the reset phase, which lowers the wordline, returns the row p-well to ground, restores VDDC and turns the predischarge and equalizer on again. The minimum clock period of a corner is the access phase plus the reset time of that corner.

.. list-table:: Runs cited on this page
   :header-rows: 1
   :widths: 10 64 26

   * - Run
     - Command
     - Started
   * - L1
     - ``signoff sim signoff/sram16x16.toml recovery -j 2`` on the recovery deck of commit 0ac31ba with every reset time of the sizing table at 2.0 ns, so that the record runs to 4.65 ns
     - Fri Dec 25 08:20:35 UTC 2026
   * - R1
     - ``signoff sim signoff/sram16x16.toml recovery -j 2`` on commit 50cf9fe
     - Fri Dec 25 08:33:42 UTC 2026
   * - W1
     - ``signoff sim signoff/sram16x16.toml write_time -j 2`` on commit 68df957, the rows write_time and write_time_mc
     - Fri Dec 25 08:48:15 UTC 2026
   * - F1
     - ``signoff sim signoff/sram16x16.toml recovery -j 2`` in a copy of the tree of commit 68df957 with tests/faults/narrowed_predischarge.patch applied and ``make layout netlists`` run
     - Fri Dec 25 09:12:51 UTC 2026
   * - C1
     - ``signoff run signoff/sram16x16.toml -j 2`` in a clone of commit e772145 after ``make layout netlists benches``
     - Fri Dec 25 09:24:36 UTC 2026
   * - S1
     - ngspice alone on copies of run folders of ``signoff sim``, the recovery deck at tt 27 C and the write_time deck at fs 100 C with steps of at most 5, 20, 50 and 100 ps
     - Fri Dec 25 2026, from 07:52 to 08:46 UTC
   * - S2
     - ngspice alone on a copy of the tt 27 C run folder of ``signoff sim signoff/sram16x16.toml recovery --corner tt``, on the deck before commit 0ac31ba, with MPRE_BLB of both predischarge cells edited in the extracted netlist to 0.42/0.15 um and steps of at most 20 ps
     - Fri Dec 25 2026, about 08:04 UTC, from the times of its output files

Budget
------

.. list-table:: Timing budget of a cycle
   :header-rows: 1
   :widths: 16 22 30 14 18

   * - Interval
     - Starts
     - Ends
     - Budget
     - Delivered by
   * - write window
     - wordline 50%
     - start of the reset phase
     - 2.0 ns at every corner
     - the write replica
   * - reset time
     - start of the reset phase
     - every bitline and data line within 10 mV of ground and of its pair, every VDDC within 10 mV of VDD
     - one figure for each corner
     - the reset timer, from sizing/predischarge.tcl

The write window is 2.0 ns from the wordline's 50% point to the start of the reset phase, and the write replica is to deliver it at every corner. It lies within the read access limit of 3.0 ns that the specification sets at ss 1.62 V 100 C, so the access phase of a write is no longer than that of a read at the slowest corner. The rows write_time and write_time_mc hold the flip time of the written cell within the window.

The reset time of each corner is the figure size(reset_ns_CORNER) of the sizing table, and the row recovery measures the residuals at exactly that time after the start of the reset phase. The reset times of the current table are placeholders of the recovery bench until sizing/predischarge.tcl writes its own. Each is the time after which the residual of run L1 stays within 10 mV at the slowest of -40, 27 and 100 C of its corner, rounded up to 10 ps.

.. list-table:: Timing of each corner, ns
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Corner
     - Reset time, sizing table
     - Residual within 10 mV at -40, 27, 100 C (L1)
     - Flip time at -40, 27, 100 C (W1)
     - Flip time, mean plus three sigma of 20 samples (W1)
   * - tt
     - 0.39
     - 0.366, 0.368, 0.379
     - 0.614, 0.816, 1.148
     -
   * - ss
     - 0.43
     - 0.419, 0.414, 0.423
     - 0.746, 0.990, 1.384
     - 1.534
   * - ff
     - 0.37
     - 0.356, 0.352, 0.363
     - 0.589, 0.775, 1.050
     -
   * - sf
     - 0.44
     - 0.431, 0.410, 0.404
     - 0.581, 0.734, 0.961
     -
   * - fs
     - 0.39
     - 0.357, 0.366, 0.386
     - 0.793, 1.097, 1.564
     - 1.741

With these placeholders the minimum period of a corner would be the access phase plus 0.37 to 0.44 ns. The flip time is longest at 100 C at every corner, and at fs 100 C the mean plus three sigma of the mismatch samples leaves 0.26 ns of the window.

Benches
-------

The recovery and write_time benches are xschem testbenches under xschem/bench/, exported by ``make benches`` to bench/recovery.spice and bench/write_time.spice. signoff runs them on the extracted column16. Sources drive the pins of column16 with the edges below, with rise and fall times of 50 ps. The written cell is that of row 0 and column 0, whose storage nodes are the pins Q and QB of column16 and which lies farthest from the write driver. It holds a zero and is written with D high.

.. list-table:: Edges of the recovery and write_time benches
   :header-rows: 1
   :widths: 30 20 50

   * - Signal
     - 50% point
     - Edge
   * - RST
     - 0.5 ns
     - falls, ending the reset phase before the access
   * - WL0, BODY0, WA0, WE
     - 0.6 ns
     - rise, starting the access phase
   * - WL0, BODY0, WA0, WE
     - 2.6 ns
     - fall, starting the reset phase
   * - RST
     - 2.6 ns
     - rises, starting the reset phase

A0 stays low and A0B high, so that the column mux selects column 0, and D stays high. Every other wordline and body and WA1 stay at ground. BODY0 rises to VBB, 0.50 V from the sizing table, and the other edges to VDD.

Every cell of column16 holds a zero before the write. The decks hold the states by .ic in the operating point, because with .nodeset every cell of column16 settled on its metastable point at ff -40 C, 0.79 V on both storage nodes, and took until 3.4 ns to fall back.

.. list-table:: Figures of the benches
   :header-rows: 1
   :widths: 16 18 66

   * - Bench
     - Figure
     - Measurement
   * - recovery
     - residual_mv
     - the largest of the distances below at the start of the reset phase plus size(reset_ns_CORNER)
   * - recovery
     - reset_ns
     - the reset time read from the sizing table
   * - write_time
     - flip_ns
     - from the rise of WL0 through half of VDD to the crossing of Q and QB
   * - write_time
     - wordline_ns
     - the time of the rise of WL0 through half of VDD

The residual is the largest of the levels of BL0, BLB0, BL1, BLB1, DL and DLB from ground, of the distances of BL0 from BLB0, BL1 from BLB1 and DL from DLB, and of VDD less VDDC0 and VDD less VDDC1. bench/recovery_post.tcl reads the curves that the deck writes to recovery.dat, takes the start of the reset phase where RST rises through half of VDD, and fails unless WL0 falls at the same instant within 5 ps. It reads the reset time of the corner that SIGNOFF_CORNER names from sizing/sizing.tcl, and reads each level at the stated time by linear interpolation between the points of the record. It fails on a corner that the table does not state and on a record that ends before the stated time. It also prints the line that sets the residual.

The recovery deck records to 50 ps past the longest reset time of the table, with steps of at most 20 ps. In run S1 those steps kept the residuals at tt 27 C within 0.1 mV of a run in 5 ps steps, at a fifth of its time.

bench/write_time_post.tcl reads Q, QB, WL0 and VDD from write_time.dat. It fails where Q does not start below QB, where Q and QB do not cross or cross more than once, where they cross before the wordline, and where QB has not fallen below a fifth of VDD at the end of the record. The deck stops its transient once QB falls below a tenth of VDD, past the crossing, and otherwise runs to the start of the reset phase. Its steps of at most 50 ps put the crossing 7 ps earlier than 5 ps steps at fs 100 C in run S1, at a fifth of the time.

Recovery
--------

In run R1 the row recovery is met at all 15 points, as in run C1, and VDD less VDDC0 sets the residual at each of them. The bitlines and data lines fall within 10 mV 0.20 to 0.32 ns after the start of the reset phase in run L1, so the write-assist header's restore of VDDC0 sets the reset time at every corner.

.. list-table:: Residual in mV at the reset time of the sizing table, from run R1
   :header-rows: 1
   :widths: 16 16 22 22 24

   * - Corner
     - Reset time (ns)
     - -40 C
     - 27 C
     - 100 C
   * - tt
     - 0.39
     - 7.733
     - 7.969
     - 9.053
   * - ss
     - 0.43
     - 9.033
     - 8.773
     - 9.495
   * - ff
     - 0.37
     - 8.559
     - 8.291
     - 9.401
   * - sf
     - 0.44
     - 9.261
     - 7.651
     - 7.335
   * - fs
     - 0.39
     - 7.044
     - 7.884
     - 9.697

The worst point is fs 100 C, 9.697 mV against the limit of 10 mV. A figure so close to its limit follows from placeholders that round the settling time of run L1 up to the next 10 ps.

During the write, the cell of row 0 in column 1 is read, and its access device raises BLB1 to between 0.76 and 1.0 V by the end of the window in run R1. Column 1 is not selected by the mux, so in the reset phase BLB1 drains through the predischarge cell of column 1 alone. The write assist lowers VDDC0 to between 1.29 and 1.45 V during the write.

Fault narrowed_predischarge
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fault narrowed_predischarge patches the generator and the schematic of the predischarge cell so that its BLB pull-down MPRE_BLB is 0.42/2.0 um in place of 1.0/0.15 um. It is a [[fault]] entry of signoff/sram16x16.toml with fails = "spec:recovery". In run F1, BLB1 then drains through the equalizer and MPRE_BL alone and sets the residual at 11 of the 15 points, up to 46.6 mV at fs 100 C, and the row recovery is missed. The faults check of run C1 caught it by spec:recovery, also with 46.6 mV at fs 100 C. The four points within 10 mV are tt, ff and sf at -40 C and sf at 27 C. With MPRE_BLB narrowed to 0.42/0.15 um alone, the residual at the stated time at tt 27 C stayed at 8.2 mV in run S2, set by VDDC0, and BLB1 read 1.7 mV.

Write time
----------

In run W1 the row write_time is met at all 15 points, with the same figures as in run C1, at most 1.564 ns at fs 100 C against the window of 2.0 ns. The row write_time_mc takes 20 mismatch samples at fs and at ss, both at 100 C, with the statistic 3sigma, which signoff sim judges as the mean plus three sigma against the limit. It is met with 1.741 ns at fs.

.. list-table:: Flip time of 20 mismatch samples, ns, from run W1
   :header-rows: 1
   :widths: 16 14 14 14 14 28

   * - Corner
     - Mean
     - Sigma
     - Least
     - Greatest
     - Mean plus three sigma
   * - fs 100 C
     - 1.549
     - 0.064
     - 1.407
     - 1.671
     - 1.741
   * - ss 100 C
     - 1.370
     - 0.055
     - 1.247
     - 1.477
     - 1.534

The nominal flip time at fs 100 C, 1.564 ns, lies above the mean of its samples, 1.549 ns. ``make mc500`` runs the same bench with 500 samples outside CI.

Checks of the measurements
--------------------------

tests/test_slice_benches.tcl holds the tests of both post scripts. Records drawn from straight lines put a residual just past and just within 10 mV at the stated time, a line that crosses 10 mV only at that time and one that falls within it just before, a bitline and VDDC0 in both orders, and a data-line pair apart while each lies near ground. A table without the corner's key, a garbled reset time, an unknown corner, a missing, empty, garbled or short record and a record that ends before the stated time must fail, as must edges of WL0 and RST that part. The write time tests put the flip just within and just past 2.0 ns, and a cell that never flips, flips before the wordline, flips back, starts written or has not settled, a wordline that only falls and a missing, empty or garbled record must fail.

The fixtures are the records of run R1 at tt 27 C and of run W1 at fs 100 C. Each deck was run again by ngspice alone in a copy of its run folder, which gave the same curves within a few microvolts, with meas lines that read each vector at 2.99 ns, the stated time at tt, and the times of the wordline's rise and of the crossing of Q and QB. The post scripts' readings of the fixtures agree with those of ngspice within 20 uV and 0.2 ps, and the start of the reset phase reads 2.600 ns. At fs 100 C ngspice finds the wordline at 0.600 ns and the crossing at 2.164 ns, so flip_ns is 1.564 ns, 0.2 ns before the deck stops on the fall of QB.
