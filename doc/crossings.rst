Corner crossings of the bitcell tile
====================================

The rows of the specification hold each process corner at one supply, tt at 1.8 V and the four skewed corners at 1.62 V, and most rows of the tile add -40, 27 and 100 C. The specification's ranges also allow the other supply at each corner. This page gives the tile's benches at those crossings, on the extracted tile, outside CI.

.. list-table:: Runs
   :header-rows: 1
   :widths: 10 64 26

   * - Run
     - Command
     - Started
   * - X1
     - ``signoff sim signoff/sram16x16.toml read_snm --corner ss,ff,sf,fs,tt --at vdd=1.62,1.8 --at temp=-40,27,100 --samples 0``
     - Fri Dec 25 05:09:05 UTC 2026
   * - X2
     - ``signoff sim signoff/sram16x16.toml write_margin assist_hold --corner ss,ff,sf,fs --at vdd=1.8 --at temp=-40,27,100 --samples 0``, followed by the same benches with ``--corner tt --at vdd=1.62``
     - Fri Dec 25 05:11:02 UTC 2026
   * - X3
     - ``signoff sim signoff/sram16x16.toml read_snm --corner sf --at temp=-40``, with the 50 mismatch samples of read_snm_mc
     - Fri Dec 25 05:18:21 UTC 2026
   * - C3
     - ``bash .ci/run`` on a clean clone, whose ``signoff run signoff/sram16x16.toml`` gives the figures of the rows
     - Fri Dec 25 06:37:12 UTC 2026

All four ran on the tile of the sizing table with pull-up 2.4/0.15, header 18/0.15 and VBB 0.50 V. The read SNM bench is the tile's shortest, and X1 runs it at both supplies on every corner. X2 adds the write margin and the assist hold at the supply that their rows leave out.

Crossings
---------

The table lists only the points that no row of the specification covers. Every figure meets the limit that its row sets at the nearest corner of the specification.

.. list-table:: Figures in mV at the crossings, from X1 (read SNM) and X2 (write margin and assist hold)
   :header-rows: 1
   :widths: 10 10 10 18 18 18

   * - Corner
     - VDD (V)
     - T (C)
     - Read SNM
     - Write margin
     - Assist hold
   * - ss
     - 1.8
     - -40
     - 269.2
     - 1342.7
     - 355.0
   * - ss
     - 1.8
     - 27
     - 360.2
     - 1103.7
     - 447.7
   * - ss
     - 1.8
     - 100
     - 406.4
     - 796.4
     - 509.7
   * - ff
     - 1.8
     - -40
     - 227.5
     - 1191.1
     - 417.0
   * - ff
     - 1.8
     - 27
     - 292.5
     - 914.9
     - 491.1
   * - ff
     - 1.8
     - 100
     - 321.2
     - 604.5
     - 487.1
   * - sf
     - 1.8
     - -40
     - 165.9
     - 1487.4
     - 279.9
   * - sf
     - 1.8
     - 27
     - 268.2
     - 1258.3
     - 383.2
   * - sf
     - 1.8
     - 100
     - 334.8
     - 942.0
     - 485.1
   * - fs
     - 1.8
     - -40
     - 334.4
     - 1049.4
     - 446.6
   * - fs
     - 1.8
     - 27
     - 376.2
     - 787.4
     - 486.4
   * - fs
     - 1.8
     - 100
     - 383.3
     - 482.0
     - 483.5
   * - tt
     - 1.62
     - -40
     - 191.6
     - 1232.2
     - 317.1
   * - tt
     - 1.62
     - 27
     - 280.1
     - 1000.4
     - 399.2
   * - tt
     - 1.62
     - 100
     - 325.2
     - 699.7
     - 447.3
   * - tt
     - 1.8
     - -40
     - 260.6
     -
     -
   * - tt
     - 1.8
     - 100
     - 368.2
     -
     -

The slow and cold crossing (ss -40 C) and the fast and hot one at low supply (ff 100 C, 1.62 V) are points of read_snm_corners, write_margin and assist_hold, as are sf at 100 C and fs at -40 C. X1 repeats them with the figures of run C3, and they are not listed again here.

A higher supply raises the read SNM at every corner, by 69 mV at sf -40 C, the corner that sets the pull-up. At fs 100 C the write margin at 1.8 V is 482.0 mV, within 3 mV of the 484.2 mV that the write_margin row gives at 1.62 V in run C3. The write-assist clamp holds VDDC a diode drop below VDD, 1.340 V at 1.8 V in X2, so the wordline trip rises with the supply. The least assist hold at a crossing is 279.9 mV at sf -40 C.

Mismatch at a cold skewed corner
--------------------------------

The read SNM mismatch row read_snm_mc is given at ss 100 C and 1.4 V, below the operating range. Run X3 takes its 50 samples at sf -40 C and 1.4 V instead, a point that the specification does not ask for. Every sample keeps a positive read SNM, from 4.9 to 34.1 mV with a mean of 19.2 mV and a sigma of 6.5 mV, but sigma over mean is 0.34 against the row's 0.25. The tile therefore does not carry that row's statistic to the cold skewed corner at 1.4 V. The miss is kept on this page and not in signoff/pending, which holds only rows of the sign-off configuration, and the specification gives the row at ss alone. A wider pull-up would close it at the cost of write margin at fs 100 C.
