Timing of a cycle
=================

A cycle of sram16x16 has an access phase and a reset phase. The rising edge of CLK ends the reset phase of the previous cycle. The predischarge and equalizer turn off, and the decoder raises the wordline and the body of the selected row together. A read fires the sense amplifiers when the replica bitline crosses its threshold. A write drives the selected bitline pair through the column mux while the write assist lowers VDDC of the selected column. A self-timed signal then starts the reset phase, which lowers the wordline, returns the row p-well to ground, restores VDDC and turns the predischarge and equalizer on again. The minimum clock period of a corner is the access phase plus the reset time of that corner.

.. list-table:: Runs cited on this page
   :header-rows: 1
   :widths: 10 64 26

   * - Run
     - Command
     - Started
   * - R2
     - ``signoff sim signoff/sram16x16.toml recovery -j 4`` on commit e1673ed after ``make layout netlists benches``
     - Fri Dec 25 10:07:37 UTC 2026
   * - W2
     - ``signoff sim signoff/sram16x16.toml write_time -j 3`` on commit 03ae045, the rows write_time and write_time_mc
     - Fri Dec 25 10:09:57 UTC 2026
   * - F2
     - ``signoff sim signoff/sram16x16.toml recovery -j 2`` in a clone of commit 03ae045 with tests/faults/narrowed_predischarge.patch applied and ``make layout netlists benches`` run
     - Fri Dec 25 10:10:01 UTC 2026
   * - F3
     - ``signoff sim signoff/sram16x16.toml recovery -j 4`` in a clone of commit 03ae045 with the fault patch changed to keep MPRE_BLB at a gate length of 0.15 um, after ``make layout netlists benches``
     - Fri Dec 25 10:16:03 UTC 2026
   * - R1
     - ``signoff sim signoff/sram16x16.toml recovery -j 2`` on commit 50cf9fe, whose sizing table held earlier periphery widths and reset times of 0.37 to 0.44 ns, the source of the recovery fixture
     - Fri Dec 25 08:33:42 UTC 2026
   * - W1
     - ``signoff sim signoff/sram16x16.toml write_time -j 2`` on commit 68df957, with the same earlier widths, the source of the write time fixture
     - Fri Dec 25 08:48:15 UTC 2026
   * - B1
     - ``signoff sim signoff/sram16x16.toml body_settle body_current -j 2`` on the extracted row16 with the driver sizes of sizing/body_driver.tcl, run S2 of the page Body settling and body current
     - Fri Dec 25 13:31:56 UTC 2026
   * - S1
     - ngspice alone on copies of run folders of ``signoff sim``, the recovery deck at tt 27 C and the write_time deck at fs 100 C with steps of at most 5, 20, 50 and 100 ps
     - Fri Dec 25 2026, from 07:52 to 08:46 UTC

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
   * - sense enable
     - wordline 50%
     - SAE 50%
     - 0.17 ns at every corner
     - the read replica, from sizing/sense.tcl
   * - reset time
     - start of the reset phase
     - every bitline and data line within 10 mV of ground and of its pair, every VDDC within 10 mV of VDD, after a write with WA falling together with RST
     - one figure for each corner
     - the reset timer, from sizing/predischarge.tcl
   * - row body
     - wordline 50%, rising or falling
     - the strip point farthest from a BODY tap within 10 mV of VBB, or of ground
     - the reset time of the corner, either edge
     - the body driver, from sizing/body_driver.tcl

The write window is 2.0 ns from the wordline's 50% point to the start of the reset phase, and the write replica is to deliver it at every corner. It lies within the read access limit of 3.0 ns that the specification sets at ss 1.62 V 100 C, so the access phase of a write is no longer than that of a read at the slowest corner. The rows write_time and write_time_mc hold the flip time of the written cell within the window.

The sense-enable delay is the figure size(sae_delay_ns) of the sizing table. sizing/sense.tcl sets it at ss 100 C, the slowest read, where the split of the data lines must reach twice the offset limit of 30 mV plus the residual of the lines. The read bench of the page Sense path holds it at every corner, and in its run D3 the least split at sense enable is 68.37 mV against a need of 62.53 mV, in the read of 1 at ss. The other corners split from 77.39 mV (fs) to 245.95 mV (ff). These splits are those of column16 alone with ideal edges. The section Read split of that page gives the case of a row's wordline, in which the read of 1 at ss 100 C falls short of the need, and the lead of RST that the split requires.

The reset time of each corner is the figure size(reset_ns_CORNER) of the sizing table, and the row recovery measures the residuals at exactly that time after the start of the reset phase. sizing/predischarge.tcl writes it as the slowest settling time of the corner's three temperatures on its own load with a margin of 50%, which the page Predischarge sizing describes. The row then measures on the rc extraction, whose settling times are longer than those of the script's load.

The body of the selected row rises with the wordline and falls with it. The fall must be over within the reset phase, whose end finds every released row at ground, and the rise is held to the same bound, so that the row body_settle on the extracted row16 requires both edges within the reset time of the corner. sizing/body_driver.tcl sizes the driver for that bound less 35% at ss and fs 100 C and at ss -40 C. In run B1 the least slack is 0.0698 ns at fs 100 C, where the farthest node of the bench's strip ladder takes 0.380 ns to rise and 0.372 ns to fall, and at ss 100 C the two edges take 0.393 and 0.398 ns against 0.51 ns. The bound is met at that node, which carries no access junction. The nodes of the extracted BODY0 net that carry the access devices' bulks do not settle within the reset time at fs 100 C, on either edge, as the page Body settling and body current sets out in its section Limits of the benches.

.. list-table:: Timing of each corner, ns
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Corner
     - Reset time, sizing table
     - Largest residual at the reset time, mV (R2)
     - Flip time at -40, 27, 100 C (W2)
     - Flip time, mean plus three sigma of 20 samples (W2)
   * - tt
     - 0.43
     - 6.159
     - 0.614, 0.817, 1.148
     -
   * - ss
     - 0.51
     - 5.024
     - 0.745, 0.990, 1.383
     - 1.522
   * - ff
     - 0.41
     - 6.447
     - 0.588, 0.776, 1.049
     -
   * - sf
     - 0.51
     - 4.978
     - 0.580, 0.733, 0.961
     -
   * - fs
     - 0.45
     - 5.691
     - 0.793, 1.097, 1.565
     - 1.726

The minimum period of a corner is the access phase plus 0.41 to 0.51 ns of reset. The flip time is longest at 100 C at every corner, and at fs 100 C the mean plus three sigma of the mismatch samples leaves 0.27 ns of the window.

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

In run R2 the row recovery is met at all 15 points, and VDD less VDDC0 sets the residual at each of them. The bitlines and data lines settle well before VDDC0, so the write-assist header's restore of VDDC0 sets the reset time at every corner, as the page Predischarge sizing finds on its own load.

.. list-table:: Residual in mV at the reset time of the sizing table, from run R2
   :header-rows: 1
   :widths: 16 16 22 22 24

   * - Corner
     - Reset time (ns)
     - -40 C
     - 27 C
     - 100 C
   * - tt
     - 0.43
     - 5.021
     - 5.281
     - 6.159
   * - ss
     - 0.51
     - 4.505
     - 4.500
     - 5.024
   * - ff
     - 0.41
     - 5.549
     - 5.462
     - 6.447
   * - sf
     - 0.51
     - 4.978
     - 4.147
     - 4.054
   * - fs
     - 0.45
     - 3.803
     - 4.392
     - 5.691

The worst point is ff 100 C, 6.447 mV against the limit of 10 mV.

The bench shows the reset time after a write, with SAE never raised and WA falling together with RST. It holds for that case alone. After a read, with SAE falling at the start of the reset phase, the extracted sense amplifier has not reset by the reset time, and its reset pulls DL, DLB and the selected bitlines below ground late in the reset phase. At the reset time of every corner they then lie more than 10 mV below ground, although the two lines of each pair stay within 10 mV of each other. After a write whose WA falls about 50 ps after RST's 50% point, VDDC stays more than 10 mV below VDD at the reset time at ss, ff, sf and fs. No bench of the project runs either case yet.

During the write, the cell of row 0 in column 1 is read, and its access device raises BLB1 to between 0.76 and 1.0 V by the end of the window in run R1, on the earlier widths. Column 1 is not selected by the mux, so in the reset phase BLB1 drains through the predischarge cell of column 1 alone. The write assist lowers VDDC0 to between 1.29 and 1.45 V during the write.

Fault narrowed_predischarge
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fault narrowed_predischarge patches the generator and the schematic of the predischarge cell so that its BLB pull-down MPRE_BLB is 0.42/2.0 um in place of 0.82/0.15 um. It is a [[fault]] entry of signoff/sram16x16.toml with fails = "spec:recovery". In run F2, BLB1 then drains through the equalizer and MPRE_BL alone and sets the residual at all 15 points, from 16.0 mV at sf -40 C to 134.0 mV at fs 100 C, and the row recovery is missed. With MPRE_BLB narrowed to the kit's least width of 0.42 um at 0.15 um alone, in run F3, the row is also missed, with 10.94 mV at fs 100 C and every other point within 10 mV. The fault keeps the longer gate, so that it is caught with a wide margin.

Write time
----------

In run W2 the row write_time is met at all 15 points, at most 1.565 ns at fs 100 C against the window of 2.0 ns. The row write_time_mc takes 20 mismatch samples at fs and at ss, both at 100 C, with the statistic 3sigma, which signoff sim judges as the mean plus three sigma against the limit. It is met with 1.726 ns at fs.

.. list-table:: Flip time of 20 mismatch samples, ns, from run W2
   :header-rows: 1
   :widths: 16 14 14 14 14 28

   * - Corner
     - Mean
     - Sigma
     - Least
     - Greatest
     - Mean plus three sigma
   * - fs 100 C
     - 1.563
     - 0.054
     - 1.481
     - 1.656
     - 1.726
   * - ss 100 C
     - 1.381
     - 0.047
     - 1.304
     - 1.467
     - 1.522

``make mc500`` runs the same bench with 500 samples outside CI.

Checks of the measurements
--------------------------

tests/test_slice_benches.tcl holds the tests of both post scripts. Records drawn from straight lines put a residual just past and just within 10 mV at the stated time, a line that crosses 10 mV only at that time and one that falls within it just before, a bitline and VDDC0 in both orders, and a data-line pair apart while each lies near ground. A table without the corner's key, a garbled reset time, an unknown corner, a missing, empty, garbled or short record and a record that ends before the stated time must fail, as must edges of WL0 and RST that part. The write time tests put the flip just within and just past 2.0 ns, and a cell that never flips, flips before the wordline, flips back, starts written or has not settled, a wordline that only falls and a missing, empty or garbled record must fail.

The fixtures are the records of run R1 at tt 27 C and of run W1 at fs 100 C, on the earlier widths. Each deck was run again by ngspice alone in a copy of its run folder, which gave the same curves within a few microvolts, with meas lines that read each vector at 2.99 ns, the reset time that run R1 used at tt, and the times of the wordline's rise and of the crossing of Q and QB. The post scripts' readings of the fixtures agree with those of ngspice within 20 uV and 0.2 ps, and the start of the reset phase reads 2.600 ns. At fs 100 C ngspice finds the wordline at 0.600 ns and the crossing at 2.164 ns, so flip_ns is 1.564 ns, 0.2 ns before the deck stops on the fall of QB.
