v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {read current of cell 00: wordline at VDD, bitlines at ground, Q holding a one, body at VBB and then at ground} -560 -340 0 0 0.4 0.4 {}
T {VDDC0 comes from the header, as in a read} -560 -300 0 0 0.3 0.3 {}
N -460 -140 -100 -140 {lab=#net1}
N -380 -100 -100 -100 {lab=#net2}
N -160 -60 -100 -60 {lab=GND}
N -160 -20 -100 -20 {lab=GND}
N -160 -60 -160 -20 {lab=GND}
N -300 20 -100 20 {lab=#net3}
N -160 60 -100 60 {lab=GND}
N -220 100 -100 100 {lab=body0}
N -160 140 -100 140 {lab=GND}
N 100 -140 160 -140 {lab=GND}
N 100 -100 160 -100 {lab=GND}
N 160 -140 160 -100 {lab=GND}
N 100 100 240 100 {lab=#net4}
N 100 140 160 140 {lab=GND}
C {bitcell_tile.sym} 0 0 0 0 {name=xdut}
C {vsource.sym} -460 -110 0 0 {name=Vbl0 value=0}
C {gnd.sym} -460 -80 0 0 {name=l1 lab=GND}
C {vsource.sym} -380 -70 0 0 {name=Vblb0 value=0}
C {gnd.sym} -380 -40 0 0 {name=l2 lab=GND}
C {gnd.sym} -160 -20 0 0 {name=l3 lab=GND}
C {vsource.sym} -300 50 0 0 {name=Vwl value=\{vdd\}}
C {gnd.sym} -300 80 0 0 {name=l4 lab=GND}
C {gnd.sym} -160 60 0 0 {name=l5 lab=GND}
C {vsource.sym} -220 130 0 0 {name=Vbody value=\{vbb\}}
C {gnd.sym} -220 160 0 0 {name=l6 lab=GND}
C {lab_pin.sym} -220 100 0 0 {name=l7 sig_type=std_logic lab=body0}
C {gnd.sym} -160 140 0 0 {name=l8 lab=GND}
C {gnd.sym} 160 -100 0 0 {name=l9 lab=GND}
C {lab_pin.sym} 100 -60 0 1 {name=l10 sig_type=std_logic lab=vddc0}
C {lab_pin.sym} 100 20 0 1 {name=l11 sig_type=std_logic lab=q}
C {lab_pin.sym} 100 60 0 1 {name=l12 sig_type=std_logic lab=qb}
C {vsource.sym} 240 130 0 0 {name=Vdd value=\{vdd\}}
C {gnd.sym} 240 160 0 0 {name=l13 lab=GND}
C {gnd.sym} 160 140 0 0 {name=l14 lab=GND}
C {code_shown.sym} -560 260 0 0 {name=sizes only_toplevel=true
value="tcleval(* body bias from the sizing table
.param vbb=$::size(vbb)
.csparam supply=\{vdd\}
* the other cells hold a zero on the BL side, so that no cell but 00 drives BL0
.nodeset v(q)=\{vdd\} v(qb)=0
.nodeset v(xdut.xcell10.q)=0 v(xdut.xcell10.qb)=\{vdd\}
.nodeset v(xdut.xcell01.q)=0 v(xdut.xcell01.qb)=\{vdd\}
.nodeset v(xdut.xcell11.q)=0 v(xdut.xcell11.qb)=\{vdd\}
)"}
C {code_shown.sym} 0 260 0 0 {name=points only_toplevel=true
value="* read current at VBB and with the body at ground
* Each operating point writes one row to read_current.dat: the body level,
* the current into BL0, Q, QB, VDDC0 and VDD. read_current_post.tcl checks
* the state and takes the gain.
.control
set num_threads=1
op
let body = v(body0)
let current = i(vbl0)
let q_level = v(q)
let qb_level = v(qb)
let vddc_level = v(vddc0)
echo read_row $&body $&current $&q_level $&qb_level $&vddc_level $&supply > read_current.dat
alter vbody dc = 0
op
let body = v(body0)
let current = i(vbl0)
let q_level = v(q)
let qb_level = v(qb)
let vddc_level = v(vddc0)
echo read_row $&body $&current $&q_level $&qb_level $&vddc_level $&supply >> read_current.dat
.endc
"}
