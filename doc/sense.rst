Sense path
==========

A read raises one line of the selected bitline pair from ground through the access device of the cell, and the column mux passes the pair to the data lines DL and DLB. The sense amplifier sense_amp, a latch with a PFET input pair, compares the data lines when SAE rises and drives SO and SOB to the rails. SO ends high where DL lies above DLB, which is a read of 1. This page gives the sizes of the input pair and the latch, the input offset of the extracted cell, the delay from the wordline to sense enable and the split at sense enable of each corner.

.. list-table:: Runs cited on this page
   :header-rows: 1
   :widths: 10 64 26

   * - Run
     - Command
     - Started
   * - S1
     - ``tclsh sizing/sense.tcl``, every setting at its default, with the code of commit d8d07ce. Its split part is superseded by S3
     - Fri Dec 25 10:20:18 UTC 2026
   * - S2
     - ``tclsh sizing/sense.tcl -offset 0`` on commit 5371cce, on the build by ``make layout netlists`` from the table of S1, before the script confirmed its delay with the latch firing
     - Fri Dec 25 10:49:06 UTC 2026
   * - S3
     - ``tclsh sizing/sense.tcl -offset 0`` on commit 87c6a7e with the read deck's record 20 ps longer, as in commit 129c64c, on the same build
     - Fri Dec 25 11:07:11 UTC 2026
   * - O1
     - ``signoff sim signoff/sram16x16.toml offset --corner ss --samples 50 -j 1`` on commit 7cb4a5e, the row sense_offset_mc
     - Fri Dec 25 10:45:02 UTC 2026
   * - O2
     - ``signoff sim signoff/sram16x16.toml offset offset_ramp --corner ss --samples 0 -j 2`` on commit 0f62c43, and ``signoff sim signoff/sram16x16.toml offset --corner ss --samples 0 --schematic``
     - Fri Dec 25 10:25:43 UTC 2026
   * - O3
     - ngspice alone on copies of run folders of ``signoff sim signoff/sram16x16.toml offset offset_ramp --corner ss``: the sense_amp of sample 2 with fixed inputs for 10 ns, and the staircase of O2 with cycles of 15 ns
     - Fri Dec 25 2026, from 10:13 to 10:29 UTC
   * - D1
     - ``signoff sim signoff/sram16x16.toml read -j 2`` on commit 6918598, with the delay of S2, 0.15 ns
     - Fri Dec 25 10:51:59 UTC 2026
   * - D2
     - ``signoff sim signoff/sram16x16.toml read -j 2`` on commit 129c64c, with the delay of S3, 0.16 ns, the row read_split at the five corners
     - Fri Dec 25 11:14:57 UTC 2026
   * - O4
     - ``signoff sim signoff/sram16x16.toml offset --corner ss -j 4`` on the build by ``make layout netlists benches`` of commit 09c8597, whose sense_amp has the mirrored tracks, the row sense_offset_mc
     - Fri Dec 25 11:26:21 UTC 2026
   * - O5
     - ``signoff sim signoff/sram16x16.toml offset offset_ramp --corner ss --samples 0 -j 2`` on commit 26f3b18
     - Fri Dec 25 11:39:34 UTC 2026
   * - S4
     - ``tclsh sizing/sense.tcl -offset 0`` on commit 09c8597, with the sense amplifier inside column16
     - Fri Dec 25 11:31:44 UTC 2026
   * - D3
     - ``signoff sim signoff/sram16x16.toml read -j 5`` on the deck and table of commit 26f3b18, the row read_split at the five corners
     - Fri Dec 25 11:35:46 UTC 2026
   * - F4
     - ``signoff sim signoff/sram16x16.toml offset --corner ss`` on a clone of commit 7e25942 with the patch of the fault sense_pair_shortened applied, after ``make layout netlists benches``
     - Fri Dec 25 12:44:51 UTC 2026

Every run used ngspice-45 with the sky130A models, one thread per ngspice process.

Sizes
-----

sizing/sense.tcl sizes the input pair and the latch on the schematic of sense_amp, exported by xschem with trial sizes. For each candidate in turn, from the smallest input pair, it runs bench/offset.tcl on 50 mismatch samples at ss 1.62 V 100 C with the seeds 1 to 50 and takes the first candidate whose every sample lies within the limits of the row sense_offset_mc narrowed by a margin of 30%, -21 to 21 mV. The margin is for what the extracted layout adds to the mismatch of the schematic. The generator draws the input and latch devices as four fingers of at least 0.42 um, so the candidates start at 2.0 um.

.. list-table:: Candidates of S1, 50 schematic samples each, offsets in mV
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Input pair, latch NFET, latch PFET (um)
     - Mean
     - Sigma
     - Least
     - Greatest
     - Within 21 mV
   * - 2.0/0.5, 2.0, 2.0
     - 0.23
     - 10.66
     - -19.73
     - 23.24
     - no
   * - 4.0/0.5, 2.0, 2.0
     - 0.09
     - 7.99
     - -14.65
     - 18.16
     - yes

.. list-table:: Sizes of sense_amp in the sizing table, from S1
   :header-rows: 1
   :widths: 20 16 64

   * - Key
     - Value (um)
     - Devices
   * - sa_in_w, sa_in_l
     - 4.0, 0.5
     - the input pair on DL and DLB
   * - sa_latch_n_w
     - 2.0
     - the latch NFETs
   * - sa_latch_p_w
     - 2.0
     - the latch PFETs
   * - sa_tail_w
     - 4.0
     - the tail switch
   * - sa_l
     - 0.15
     - latch, tail and reset length
   * - sa_rst_w
     - 0.42
     - the reset NFETs
   * - sa_out_n_w, sa_out_p_w
     - 0.5, 1.0
     - the output inverters

S1 kept the starting sizes of the table, so the layout of sense_amp did not change.

Offset
------

The bench offset is a command bench, bench/offset.tcl, which signoff runs once for each sample on the extracted sense_amp. It holds DL and DLB about a common mode of 50 mV, near the predischarged level of the data lines, and raises SAE at 0.2 ns with a 50 ps edge. Each step is a transient of 5.2 ns from the operating point with SAE low, in one ngspice session per sample. At the end of the allowed 5 ns after SAE one output must lie above 90% of VDD and the other below 10%, or the run fails as unresolved. The search tries -100 and +100 mV of differential input v(DL) - v(DLB), which must give opposite outputs, and then halves the bracket until it is no wider than 0.5 mV, in 11 steps. The figure offset_mv is the middle of the last bracket, signed as the input at which the output turns over. Each step is printed with its input and output.

The allowed time is long because the extracted cell is slow at ss 100 C. In O3 the falling output of sample 2 crossed 10% of VDD 1.69 ns after SAE with 100 mV of input, and 3.59 ns after SAE with about 0.5 mV of input beyond its trip point.

.. list-table:: Offset at ss 1.62 V 100 C, mV
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Netlist
     - Mean
     - Sigma
     - Least
     - Greatest
     - Within ±30 mV
   * - extracted, 50 samples (O4)
     - 4.34
     - 10.99
     - -26.37
     - 27.15
     - 50 of 50
   * - extracted, no mismatch, bisection (O5)
     - 4.49
     -
     -
     -
     -
   * - extracted, no mismatch, staircase (O5)
     - 4.5
     -
     -
     -
     -
   * - schematic, no mismatch (O2)
     - 0.20
     -
     -
     -
     -

The row sense_offset_mc is met in O4, with its worst sample 27.15 mV against 30 mV. The margin is small. The spread of the extracted samples, 10.99 mV, is larger than the 7.99 mV of the schematic in S1, since the layout splits each device into fingers that mismatch one by one while the schematic draws single devices.

The systematic part of the offset comes from the wiring capacitance of the latch. With SAEB routed next to one mid node, that node carried 2.9 fF against 1.0 fF on the other, and the extracted cell had 46.3 mV of offset without mismatch. The metal2 tracks of SO and SOB, of the mid nodes and of the latch nodes now mirror about the middle of DL and DLB, with the tail, SAEB and SAE outside them, and the offset without mismatch is 4.49 mV.

The bisection starts with inputs of -100 and 100 mV. Where both give the same decision, it doubles the range up to 800 mV, so that a broken input pair still gets a figure rather than an error. With one input device of the pair drawn at 0.15 um, the fault sense_pair_shortened, the 50 samples at ss lie from 562.7 to 647.1 mV in F4, after the range has doubled to 800 mV. That range puts one data line 350 mV below ground, which the simulation allows, so such a figure places the offset but is not an operating point of the column.

The deck bench/offset_ramp.spice is a second method, a [[bench]] with no row. It steps the differential input from -100 mV in 1 mV steps, one a cycle of 7 ns, with SAE high for 5 ns and low for 2 ns, and reads SO before SAE falls. At ss without mismatch it turns over at 4.5 mV in O5, against the 4.49 mV of the bisection, with the same polarity.

Delay to sense enable
---------------------

sizing/sense.tcl finds the delay from the wordline's 50% point to sense enable at which the split of the data lines reaches twice the offset limit plus the residual at ss 1.62 V 100 C. It runs the read bench's deck on the netlists of column16 and sense_amp that ``signoff extract`` writes, which are those that the sign-off simulates, with SAE held low so that the latch does not disturb the data lines. The sizing table's size(sae_delay_ns) is the later of the two reads, rounded up to 10 ps.

The deck first writes the value opposite to the one read into row 1 of column 0, through the write driver and the mux, in a write window of 2.0 ns from 0.6 ns. The reset phase of the corner's reset time, size(reset_ns_CORNER), follows. RST falls at its end, and WL0 and BODY0 rise 0.1 ns later, reading the cell of row 0 and column 0, which lies farthest from the sense amplifier. Every other cell holds the value opposite to the one read, so that the leakage of the off access devices works against the split, and the write leaves its residual against it as well. The residual is the largest of the magnitudes of BL0, BLB0, BL1, BLB1, DL and DLB and of the differences within each pair, 25 ps before RST falls.

.. list-table:: Split on the sign-off netlists at ss 100 C with SAE held low, S3
   :header-rows: 1
   :widths: 16 20 22 22

   * - Read of
     - Residual (mV)
     - Split needed (mV)
     - Reached after (ns)
   * - 0
     - 1.8, on DL
     - 61.8
     - 0.100
   * - 1
     - 2.4, on DLB
     - 62.4
     - 0.149

S2 and S3 agree on these figures. The search with SAE held low puts the crossing at 0.149 ns. The edge of SAE couples into the data lines through the gates of the input pair, which that search does not see, so the script then runs the deck with the latch firing at that delay rounded up to 10 ps and at the next delay, and steps on by 10 ps until both reads reach the need at the SAE 50% point. In S3 the split of the read of 1 fell 2.8 mV short of the need with SAE at 0.15 ns and passed it by 5.0 mV at 0.16 ns, which was the delay while the sense amplifier stood beside column16.

With the sense amplifier inside column16 and its mirrored tracks, S4 found the read of 1 at ss 1.7 mV short of the need at 0.16 ns and 5.8 mV past it at 0.17 ns, and wrote 0.17 ns to the sizing table as size(sae_delay_ns).

The recovery bench's residual at the stated reset time is set by VDDC, which does not reach the data lines, so the script measures the residual of the lines itself. The rc netlists matter here. The C extraction of column16 without the sense amplifier put the crossing at 0.111 ns at ss, and run D1 at 0.15 ns saw 59.65 mV against the need of 62.41 mV in the read of 1 at ss.

Read split
----------

The read bench, bench/read.spice with the post script bench/read.tcl, runs the same scenario on the extracted column16, with its sense amplifier, at every corner, with SAE rising at size(sae_delay_ns) after the wordline's 50% point. ``tclsh bench/read.tcl deck`` writes the deck from the sizing table, and ``make benches`` runs it. The deck holds two copies of column16, one for each value read, driven by the same sources. It takes the longest reset time of the table, that of ss and sf, at every corner, because a deck cannot choose its edges by corner. The post script fails where the deck's delay or VBB differs from the table.

For each value the post script prints split_mv, the split at the SAE 50% point in the direction of the value, need_mv, 60 mV plus the residual, output, 1 where SO ends high, and split_ok, 1 where the split reaches the need and the output is the value read. The outputs must reach the rails within 2.5 ns after SAE, or the run fails as unresolved. The row read_split holds split_ok at least 1 for both values at every corner.

The row read_split is met at all five corners in D3. The least margin is that of the read of 1 at ss, 68.37 mV against 62.53 mV. The corners run at their own supply and temperature, ss at 100 C, ff and sf at -40 C, fs at 100 C and tt at 27 C.

These splits hold for column16 as the read bench drives it, alone, with ideal edges of 50 ps, RST falling 0.1 ns before the wordline and BODY0 stepping with the wordline. A row's wordline is slower. With the whole extracted row16 on the same wordline, driven through sky130_fd_sc_hd__buf_8, and the body from row16's own body_driver, the read of 1 at ss 1.62 V 100 C falls short of the need at 0.17 ns, although the output still comes out right. No bench of the project runs that case yet. The access bench of the macro, which unbuilt:bench:access holds in signoff/pending, is to cover it. RST's 50% point must lead the wordline's by at least 0.1 ns. A later fall of RST lowers the split further, and the fall itself leaves DL below DLB as the wordline rises while D is high, which the residual, taken before RST falls, leaves out.

.. list-table:: Split at sense enable, 0.17 ns after the wordline's 50% point, from D3
   :header-rows: 1
   :widths: 12 12 16 16 16 14 14

   * - Corner
     - Read of
     - Residual (mV)
     - Need (mV)
     - Split (mV)
     - Output
     - split_ok
   * - tt
     - 0
     - 0.802
     - 60.80
     - 226.94
     - SO low
     - 1
   * - tt
     - 1
     - 0.954
     - 60.95
     - 166.40
     - SO high
     - 1
   * - ss
     - 0
     - 1.896
     - 61.90
     - 124.79
     - SO low
     - 1
   * - ss
     - 1
     - 2.530
     - 62.53
     - 68.37
     - SO high
     - 1
   * - ff
     - 0
     - 0.578
     - 60.58
     - 245.95
     - SO low
     - 1
   * - ff
     - 1
     - 0.724
     - 60.72
     - 191.19
     - SO high
     - 1
   * - sf
     - 0
     - 0.908
     - 60.91
     - 237.64
     - SO low
     - 1
   * - sf
     - 1
     - 1.364
     - 61.36
     - 182.12
     - SO high
     - 1
   * - fs
     - 0
     - 1.503
     - 61.50
     - 132.22
     - SO low
     - 1
   * - fs
     - 1
     - 1.857
     - 61.86
     - 77.39
     - SO high
     - 1

Checks of the measurements
--------------------------

tests/test_offset.tcl holds the tests of the bisection: model latches whose trip points lie just past and just within 30 mV on either side, offsets of both signs with either output polarity, trip points past the first range, near the offset of the fault and just within and just past the widest range on either side, the doubling of the range, an output that never changes, an unresolved step, a decision that is not 0 or 1, a search that runs out of steps, outputs just past and just within the full swing, missing, repeated and garbled values, and whole runs against a stand-in for ngspice, which must resolve at small offsets and at that of the fault, fail unresolved, fail on a garbled value and fail on an unknown subcircuit. It also holds the bisection of O2 against the staircase of O2 within 10%, and each step of that bisection against its figure. tests/test_sense_sizing.tcl holds the tests of the split search, the stated delay, the limits reader and the candidate search, and tests/test_read_split.tcl those of the read bench's post script: splits just past and just short of the need for both values, a wrong output, outputs that do not resolve, the worst residual in both orders, records that end early, are missing or are garbled, a stale deck and a garbled sizing table.

Cost
----

.. list-table:: Time of the new benches and the script
   :header-rows: 1
   :widths: 34 30 36

   * - Item
     - Runs
     - Time
   * - offset, row sense_offset_mc (O1)
     - 50 samples at ss, one at a time
     - 5.0 CPU-minutes, 5.2 minutes of wall time, on the earlier tracks
   * - read, row read_split (D2)
     - 5 corners, two at a time
     - 14.5 CPU-minutes, 8.6 minutes of wall time
   * - offset_ramp, no row (O2)
     - 1 at ss
     - about 1 CPU-minute
   * - sizing/sense.tcl, offset part (S1)
     - 100 samples of the schematic
     - about 1.1 CPU-minutes, at the 0.65 CPU-seconds per sample of a run of 150 samples
   * - sizing/sense.tcl, split part (S3)
     - 1 with SAE held low, then 2 with the latch firing, two at a time
     - 132 s and 192 s of wall time, 324 s in all
