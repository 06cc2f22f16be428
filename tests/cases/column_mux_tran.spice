* column_mux schematic at tt 27 C: levels near ground and VDD passed from the bit lines to the data lines and back
.lib sky130.lib.spice tt
.include ../../build/xschem/column_mux.spice
.temp 27

* A0 selects column 0 until 6 ns and column 1 after
va0 a0 0 pulse(0 1.8 6n 50p 50p 10n 20n)
va0b a0b 0 pulse(1.8 0 6n 50p 50p 10n 20n)
vdd vdd 0 1.8

* read: column 0 steps from 0 to 1.8 V and back, column 1 holds 1.8 V on BL1
vbl0 bl0 0 pulse(0 1.8 2n 50p 50p 2n 20n)
vblb0 blb0 0 pulse(1.8 0 2n 50p 50p 2n 20n)
vbl1 bl1 0 1.8
vblb1 blb1 0 0
xread bl0 blb0 bl1 blb1 dl dlb a0 a0b vdd 0 column_mux
cdl dl 0 20f
cdlb dlb 0 20f

* write: the data lines step twice, once for each column, into 50 fF bit lines
vwdl wdl 0 pulse(0 1.8 2n 50p 50p 2n 5n)
vwdlb wdlb 0 pulse(1.8 0 2n 50p 50p 2n 5n)
xwrite wbl0 wblb0 wbl1 wblb1 wdl wdlb a0 a0b vdd 0 column_mux
cwbl0 wbl0 0 50f
cwblb0 wblb0 0 50f
cwbl1 wbl1 0 50f
cwblb1 wblb1 0 50f
.ic v(dl)=0 v(dlb)=0 v(wbl0)=0 v(wblb0)=0 v(wbl1)=0 v(wblb1)=0

.control
set num_threads=1
tran 5p 10n
meas tran read_low find v(dl) at=1.95n
meas tran read_high find v(dl) at=3.95n
meas tran read_low_after find v(dl) at=5.95n
meas tran read_column1 find v(dl) at=9.95n
meas tran readb_high find v(dlb) at=1.95n
meas tran readb_low find v(dlb) at=3.95n
meas tran write_low find v(wbl0) at=1.95n
meas tran write_high find v(wbl0) at=3.95n
meas tran writeb_high find v(wblb0) at=5.95n
meas tran write_unselected find v(wbl1) at=3.95n
meas tran write_column1 find v(wbl1) at=8.95n
meas tran write_column0_held find v(wbl0) at=8.95n
.endc
.end
