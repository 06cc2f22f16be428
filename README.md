# nyala-cells

nyala-cells is a library of SRAM layout primitives for SKY130 at 1.8 V, drawn with the kit's nfet_01v8 and pfet_01v8 devices by Magic Tcl generators. Its first block is sram16x16, a 256-bit single-port macro of 16 rows by 16 columns.

The cell is the dynamic-threshold 6T of A 4-Kb 667-MHz CMOS SRAM Using Dynamic Threshold Voltage Wordline Transistors. Its two access NMOS devices sit in a row-long isolated p-well inside deep n-well. That p-well is forward-biased to VBB while its row is accessed and held at ground otherwise. The bitlines rest at ground, so the pull-up is the strongest device of the cell, and each column's pull-ups run on their own supply VDDC, which a write-assist header lowers during a write.

The sizing scripts under sizing/ write the sizing table sizing/sizing.tcl, which the schematics under xschem/ and the generators under layout/ both read. They share sizing/table.tcl, which reads and writes that table, and sizing/ngspice.tcl, which writes their decks, runs ngspice on them with one thread per run and reads its logs and wrdata files. The benches under bench/ are exported from the testbenches under xschem/bench/, except the read, body settling and body current decks, which their Tcl scripts write from the sizing table and the layout. The design notes are in doc/: the tile's floorplan and pins, the body-bias and cell-ratio derivations, the benches and their figures, the bit-line periphery cells and their sizing with the reset time of each corner, the column slice column16, the row slice row16 with its body-bias drivers, the body settling and body current benches of row16 with the strip ladder and the body driver's sizing, the timing of a cycle with the recovery and write time benches of column16, the sense amplifier's sizes, offset, sense-enable delay and read split, the project's own layout checks and faults, the review findings and the CI time budget.

## Tools

The project needs Magic, netgen, KLayout with its Python module, xschem, ngspice, tclsh with tcllib, GNU make and the sky130A PDK under $PDK_ROOT. The layout checks run under the Python that PYTHON_EXE names, python3 by default, which must import klayout.db. The project also needs `signoff`, the sign-off command, which judges every layout, extraction and specification row. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failures that all stand in signoff/pending.

## Commands

| Command | What it does |
|---|---|
| `make` | builds the layouts and netlists of the tile and prints its read SNM and write margin at tt |
| `make test` | runs the unit tests, the layout checks and `signoff run signoff/sram16x16.toml` |
| `make checks` | runs the project's tap-distance and guard-ring checks on the built tile, column16 and row16 and its port check of the lone strap (`make check_taps`, `make check_guard_ring`, `make check_strap`) |
| `make sizing` | reruns the sizing scripts, outside CI, and rewrites sizing/sizing.tcl; the predischarge and body driver scripts run on the layouts built from the table that the others wrote |
| `make benches` | exports the testbenches under xschem/bench/ to the decks under bench/ |
| `make mc500` | runs the mismatch rows of the tile and of column16 with 500 samples through `signoff sim`, outside CI, and writes doc/mc500.rst |
| `make size_sweep` | builds the tile from the sizing table and from each size table under tests/cases/ and runs the layout checks on it, outside CI |

CI runs `.ci/run`, which checks the tools, prints signoff/pending and its wall time, and calls `make test`.
