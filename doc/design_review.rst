Design review findings
======================

The document Design review of the architecture gives fifteen findings in three groups and three more in its review of the bit slice and timing. The tables give each finding with the case that failed, its severity, the fix that the design carries and the run or test that covers it. A finding whose part is not built yet names the row of signoff/pending that holds it.

.. list-table:: Runs cited on this page
   :header-rows: 1
   :widths: 10 64 26

   * - Run
     - Command
     - Started
   * - C3
     - ``bash .ci/run`` on a clean clone with an empty HOME, on eight cores, whose ``signoff run signoff/sram16x16.toml`` gives the figures and the caught faults below
     - Fri Dec 25 06:37:12 UTC 2026

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - Junction current of a forward-biased body falls as temperature rises, so a bias chosen at ff 100 C flips a cold read.
     - high
     - The bias derivation sweeps every corner at -40, 27 and 100 C and takes the worst, and compares the MOS junction current with the kit's p-well diode model.
     - sizing/body_bias.tcl and its page Body bias, and the read_snm_corners row at -40 C, whose least figure on the extracted tile is 96.8 mV at sf -40 C in run C3.
   * - O2
     - The falling clock edge ends the access and opens the input latches together, so new data reaches the bitlines while the old wordline falls.
     - high
     - Rising-edge input flip-flops and a self-timed reset.
     - Not built yet, held by unbuilt:bench:pattern and unbuilt:array:sram16x16.
   * - O3
     - Write margin at ss 1.62 V 100 C is 280 mV against 300 mV with the early sizes.
     - medium
     - The column write assist of L1.
     - sizing/cell_ratio.tcl over every corner and temperature, and the write_margin row on the extracted tile, whose least figure is 484.2 mV at fs 100 C and 787.9 mV at ss 100 C in run C3.
   * - O4
     - Predischarge leaves 50 mV between the bitlines and never discharges the data lines behind the mux.
     - medium
     - An equalizing NFET and data-line discharge, sized for under 10 mV at ss.
     - sizing/predischarge.tcl sizes the predischarge, equalizer and data-line reset devices on the extracted column16 and states for each corner the time by which every bit line and data line lies within 10 mV of ground and of its pair, as Predischarge sizing gives. The access bench is not built yet, held by unbuilt:bench:access.
   * - O5
     - The extracted netlist has no parasitic NPN, so the body current of an accessed row reads near zero.
     - medium
     - npn_05v5 instances scaled to each access diffusion in the body-current and access benches.
     - The NPN current is part of the sweep in sizing/body_bias.tcl. The bench is not built yet, held by unbuilt:bench:body_current.
   * - L1
     - No cell sizing meets read SNM at sf and write margin at fs at 1.62 V.
     - high
     - A per-column supply VDDC lowered by the write_assist header during a write.
     - sizing/cell_ratio.tcl, whose test keeps the early point as a failing case, and the write_margin row on the extracted tile with the header acting.
   * - L2
     - The narrowed pull-up fault named a row that would still pass.
     - high
     - The fault names spec:read_snm_corners and is sized from the final table.
     - The fault narrowed_pullup narrows the pull-up of the sizing table from 2.4 to 2.24 um. The extracted tile with a strap column on each side then reads 78.9 mV at sf -40 C against 80 mV, so spec:read_snm_corners fails on the fault.
   * - L3
     - A signed offset against a lone max fails half the clean samples, and a sigma statistic hides the fault's systematic offset.
     - high
     - The locked limits judge the offset with min and max on every sample and the read SNM mismatch row as sigma/mean.
     - The locked limits file. The read SNM mismatch row read_snm_mc runs on the extracted tile in every sign-off run. The offset row comes with the sense amplifier, held by unbuilt:bench:offset.
   * - L4
     - The body-current bench misses the bipolar, and VBB was checked at the flattering corner.
     - medium
     - VBB is chosen with the NPN collector current counted at ss 100 C as well as the cold corners.
     - sizing/body_bias.tcl.
   * - L5
     - Reading back the word just written does not make Q toggle against the residual.
     - medium
     - The access bench writes a word and its complement to two rows of one column and reads them crosswise.
     - Not built yet, held by unbuilt:bench:access.
   * - B1
     - The stated cell fails both rows at the skewed corners and no pull-up width fixes both.
     - high
     - The write assist of L1, with the pull-up sized at sf -40 C first.
     - sizing/cell_ratio.tcl, which searches sf -40 C read and fs 100 C write first. The extracted tile meets both rows at every corner, with 96.8 mV read SNM at sf -40 C and 484.2 mV write margin at fs 100 C in run C3.
   * - B2
     - The first budget could not finish CI in 60 minutes on two cores.
     - high
     - Fewer mismatch corners, a shorter pattern and a measured budget.
     - CI time budget, which gives the measured time of each group, and the wall time that .ci/run prints. Retention runs at tt, sf and fs only, 150 runs in CI and 1,500 in ``make mc500``.
   * - B3
     - A 50 mV predischarge residual uses up the sense split.
     - high
     - The equalizer of O4 and a split budget of twice the offset limit plus the residual.
     - sizing/sense.tcl sets the sense-enable delay where the split at ss reaches 60 mV plus the measured residual of the data lines, and the own row read_split holds that split on the extracted column16 at every corner, least 68.37 mV against 62.53 mV in run D3 of the page Sense path. The access bench of the macro is not built yet, held by unbuilt:bench:access.
   * - B4
     - The stated VBB rule picks a level that fails read SNM at tt.
     - medium
     - VBB is chosen for the best worst-corner read SNM and read current within the junction and bipolar limits.
     - sizing/body_bias.tcl, whose table carries the read SNM at each level.
   * - B5
     - Liberty characterisation cannot fit in CI.
     - medium
     - make release runs it outside the landing CI.
     - Not built yet, held by unbuilt:view:liberty and unbuilt:test:liberty_against_ngspice.

Second review of the architecture
---------------------------------

A second reading of the architecture and the specification gives five more cases. Each is entered below with the run that shows it or the pending row that holds it until its part is built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 28

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - R1
     - The assist level had no lower bound. A write lowers VDDC for the whole column, so the unselected cells of that column hold their data at the assist level with the n-well at VDD and one bitline at VDD.
     - sizing/cell_ratio.tcl requires a positive hold SNM of an unselected cell at the assist level, bitlines at write levels in both orders, at every corner and temperature, and checks it over fixed-seed mismatch samples.
     - The project's own row assist_hold on the extracted tile at every corner and temperature, least 212.6 mV at sf -40 C, and its row assist_hold_mc over 20 mismatch samples at sf -40 C, least 185.4 mV, both in run C3.
   * - R2
     - The bitline split at sense enable is sized before the layout and never measured on the extracted macro, so a late sense enable with a nominal amplifier passes every row.
     - The access bench prints the split at sense enable at all five corners on the extracted macro and fails below twice the offset limit plus the measured residual.
     - On the extracted column16 the row read_split does this at all five corners, as B3 gives. The macro's access bench and the replica that delivers the delay are not built yet, held by unbuilt:bench:access and unbuilt:sizing:sense.
   * - R3
     - The corner words use only two codes of each predecoder, so a miswired row of the decoder passes LVS and every bench.
     - A bench on the extracted row decoder steps through all sixteen row addresses and checks that exactly the expected wordline rises, and none while disabled.
     - Not built yet, held by unbuilt:primitive:row_decoder.
   * - R4
     - No minimum clock period is stated, so recovery of the bitlines and of VDDC after a write is bounded by nothing.
     - A minimum CLK period for each corner, predischarge and VDDC recovery sized for it, the access and pattern benches run at it, and the period published in the datasheet and Liberty files.
     - sizing/predischarge.tcl states the reset time of each corner, bit lines and VDDC included, as Predischarge sizing gives. The period, the benches at it and the datasheet are not built yet, held by unbuilt:bench:access and unbuilt:view:datasheet.
   * - R5
     - Nothing ties the length of the write pulse to the time a write needs, and the static write margin allows unlimited time.
     - A write timing reference covering the VDDC fall and the cell flip with margin, and macro writes checked at fs and ss 100 C with a mismatched slow-writing cell.
     - The rows write_time and write_time_mc hold the flip of the cell farthest from the write driver in extracted column16 within the write window of 2.0 ns that the page Timing of a cycle sets, at most 1.565 ns at fs 100 C and 1.726 ns for the mean plus three sigma of 20 samples at fs 100 C, in run W2 of that page. The replica that delivers the window and the macro writes are not built yet, held by unbuilt:primitive:replica and unbuilt:bench:pattern.

.. list-table:: Findings of the review of the bit slice and timing
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The CI budget had no line for the slices and their benches, and 50 write samples at two corners would use up a two-core budget.
     - medium
     - 20 write samples at each of fs and ss 100 C in CI, 500 in ``make mc500``, and each part's time measured when it is added.
     - The row write_time_mc takes 20 samples at each corner, and ``make mc500`` runs the write_time bench with 500. The measured times of the recovery and write time benches and of their fault are in CI time budget.
   * - S2
     - Body settling was read at a fast node near a strap and never reached the macro.
     - medium
     - body_settle reads the point of the strip farthest from any BODY tap, found from the strap placements of the generated row16, with the strip's pw2dn diodes and p-well ladder added. The core puts a strap column before column 0 as well, so that no strip point lies more than two columns from a tap.
     - The row body_settle, met at all 15 points with a least slack of 0.0698 ns at fs 100 C in run S2 of the page Body settling and body current. The macro's decks are not built yet and stay in signoff/pending as unbuilt:bench:access, unbuilt:bench:pattern and unbuilt:bench:body_current.
   * - S3
     - The recovery row could not fail, since the reset phase ended where the residuals fell within 10 mV.
     - medium
     - sizing/predischarge.tcl states a reset time for each corner, and recovery measures the residuals at exactly that time on the extracted column16.
     - The row recovery, met with 6.447 mV at most in run R2 of the page Timing of a cycle, and the fault narrowed_predischarge, which the row catches with 16.0 to 134.0 mV in run F2 of that page.

The review's checks that were not counted as faults give a retention voltage of 0.4 V or less without mismatch. On the extracted tile the nominal retention voltage is 0.43 V at fs 100 C, as Benches of bitcell_tile gives in its section Figures of the extracted tile. The row retention_mc allows 0.9 V, and its worst sample in run C3 is 0.48 V at fs.

Findings of the project's own issues
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 28

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - P1
     - bitcell and strap had no port labels and were never compared alone.
     - Both generators label each port that has a shape. Both are sign-off cells.
     - Run L1 of Bitcell tile. The lone cells' failures stay in signoff/pending.
   * - P2
     - The write-assist level, split at sense enable, reset time after a read and row body settling were stated beyond their benches.
     - The pages state each figure's conditions and the failing cases.
     - Documents only. No bench runs the failing cases yet.
   * - P3
     - Lone bitcell and strap did not keep BODY apart from VSS, and the strap's schematic held two rows.
     - Each draws its own deep n-well, and the strap's schematic holds one row.
     - Run L2 of Bitcell tile and make check_strap.
