* write_driver schematic at tt 27 C: reset, both data values, reset with WE still high, and release
.lib sky130.lib.spice tt
.include ../../build/xschem/write_driver.spice
.temp 27

* Phases of 2 ns: RST alone, WE with D high, WE with D low, RST and WE with
* D high, then neither for 20 ns. The second driver's data lines carry a
* 100 kOhm pull to 0.9 V each, which they reach only while it releases them.
vdd vdd 0 1.8
vrst rst 0 pwl(0 1.8 1.95n 1.8 2n 0 5.95n 0 6n 1.8 7.95n 1.8 8n 0)
vwe we 0 pwl(0 0 1.95n 0 2n 1.8 7.95n 1.8 8n 0)
vd d 0 pwl(0 0 1.95n 0 2n 1.8 3.95n 1.8 4n 0 5.95n 0 6n 1.8 7.95n 1.8 8n 0)
xdut d we rst dl dlb vdd 0 write_driver
cdl dl 0 20f
cdlb dlb 0 20f
xpulled d we rst pdl pdlb vdd 0 write_driver
cpdl pdl 0 20f
cpdlb pdlb 0 20f
vmid mid 0 0.9
rpdl pdl mid 100k
rpdlb pdlb mid 100k
.ic v(dl)=1.8 v(dlb)=1.8

.control
set num_threads=1
tran 5p 28n
meas tran reset_dl find v(dl) at=1.9n
meas tran reset_dlb find v(dlb) at=1.9n
meas tran one_dl find v(dl) at=3.9n
meas tran one_dlb find v(dlb) at=3.9n
meas tran zero_dl find v(dl) at=5.9n
meas tran zero_dlb find v(dlb) at=5.9n
meas tran both_dl find v(dl) at=7.9n
meas tran both_dlb find v(dlb) at=7.9n
meas tran released_dl find v(pdl) at=27.9n
meas tran released_dlb find v(pdlb) at=27.9n
.endc
.end
