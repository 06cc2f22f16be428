* predischarge schematic at tt 27 C: both bit lines from 1.8 V to ground while RST is high
.lib sky130.lib.spice tt
.include ../../build/xschem/predischarge.spice
.temp 27

* bit lines of 16 cells and their wire, taken as 50 fF each
xdut bl blb rst 0 predischarge
cbl bl 0 50f
cblb blb 0 50f
vrst rst 0 pulse(0 1.8 1n 50p 50p 10n 20n)
.ic v(bl)=1.8 v(blb)=1.8

.control
set num_threads=1
tran 5p 3n
meas tran bl_before find v(bl) at=0.95n
meas tran blb_before find v(blb) at=0.95n
meas tran bl_after find v(bl) at=3n
meas tran blb_after find v(blb) at=3n
.endc
.end
