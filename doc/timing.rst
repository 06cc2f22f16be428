Timing of a cycle
=================

A cycle of sram16x16 has an access phase and a reset phase. The rising edge of CLK ends the reset phase of the previous cycle. The predischarge and equalizer turn off, and the decoder raises the wordline and the body of the selected row together. A read fires the sense amplifiers when the replica bitline crosses its threshold. A write drives the selected bitline pair through the column mux while the write assist lowers VDDC of the selected column. A self-timed signal then starts the reset phase, which lowers the wordline, returns the row p-well to ground, restores VDDC and turns the predischarge and equalizer on again. The minimum clock period of a corner is the access phase plus the reset time of that corner.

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

The reset time of each corner is the figure size(reset_ns_CORNER) of the sizing table, and the row recovery measures the residuals at exactly that time after the start of the reset phase.

Benches
-------

The recovery and write_time benches drive the extracted column16 with the edges below, from ideal sources with rise and fall times of 50 ps. The written cell is that of row 0 and column 0, the one farthest from the write driver, which holds a zero and is written with D high.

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

A0 stays low and A0B high, so that the column mux selects column 0, and D stays high. Every other wordline and body and WA1 stay at ground.
