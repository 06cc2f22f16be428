* access device of the read_current bench alone, at tt 27 C
.lib sky130.lib.spice tt
.temp 27

vgate gate 0 1.8
vbody body 0 0
vdrain drain 0 1.8
vextracted_drain extracted_drain 0 1.8

* diffusions of the kit symbol, as sizing/body_bias.tcl draws them
xsymbol drain gate 0 body sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* diffusions of the extracted tile
xextracted extracted_drain gate 0 body sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1197 as=0.1197 pd=1.41 ps=1.41

* the same with the resistances of the extracted tile between the pins Q and
* BL0 and the device of cell 00: 9.3005 and 247.12 Ohm on the Q side, whose
* first part carries no current, and 2.03415 and 239.671 Ohm on the BL0 side
vwired_drain wired_pin 0 1.8
rwired_drain wired_pin wired_drain 247.12
rwired_source wired_source 0 241.70515
xwired wired_drain gate wired_source body sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1197 as=0.1197 pd=1.41 ps=1.41

* Each row holds the body, the drain, and the currents of the symbol's
* device, the extracted one and the one with its resistances. The drain is
* first at VDD as in sizing/body_bias.tcl, then at the level of Q in the
* read_current run at tt 27 C of 04:55:25 UTC, 1.55048 V with the body at
* ground and 1.51419 V with it at 0.50 V.
.control
set num_threads=1

alter vbody dc = 0
alter vdrain dc = 1.8
alter vextracted_drain dc = 1.8
alter vwired_drain dc = 1.8
op
let symbol = -i(vdrain)
let extracted = -i(vextracted_drain)
let wired = -i(vwired_drain)
echo device_row 0 1.8 $&symbol $&extracted $&wired

alter vbody dc = 0.5
op
let symbol = -i(vdrain)
let extracted = -i(vextracted_drain)
let wired = -i(vwired_drain)
echo device_row 0.5 1.8 $&symbol $&extracted $&wired

alter vbody dc = 0
alter vdrain dc = 1.55048
alter vextracted_drain dc = 1.55048
alter vwired_drain dc = 1.55048
op
let symbol = -i(vdrain)
let extracted = -i(vextracted_drain)
let wired = -i(vwired_drain)
echo device_row 0 1.55048 $&symbol $&extracted $&wired

alter vbody dc = 0.5
alter vdrain dc = 1.51419
alter vextracted_drain dc = 1.51419
alter vwired_drain dc = 1.51419
op
let symbol = -i(vdrain)
let extracted = -i(vextracted_drain)
let wired = -i(vwired_drain)
echo device_row 0.5 1.51419 $&symbol $&extracted $&wired

echo device_done
.endc
.end
