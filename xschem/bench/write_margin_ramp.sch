v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {write trip of cell 00 by a slow wordline ramp, VDDC0 left to the write assist of the tile} -560 -340 0 0 0.4 0.4 {}
T {a second method for the write_margin bench at one point, run with signoff sim and kept as a test fixture} -560 -260 0 0 0.3 0.3 {}
T {xone writes a one into Q from Q at 0, xzero a zero from Q at VDD} -560 -300 0 0 0.3 0.3 {}
C {bitcell_tile.sym} 0 0 0 0 {name=xone}
C {lab_pin.sym} -100 -140 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 -100 0 0 {name=l2 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 -60 0 0 {name=l3 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 -20 0 0 {name=l4 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 20 0 0 {name=l5 sig_type=std_logic lab=wl}
C {lab_pin.sym} -100 60 0 0 {name=l6 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 100 0 0 {name=l7 sig_type=std_logic lab=body}
C {lab_pin.sym} -100 140 0 0 {name=l8 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 -140 0 1 {name=l9 sig_type=std_logic lab=wa}
C {lab_pin.sym} 100 -100 0 1 {name=l10 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 -60 0 1 {name=l11 sig_type=std_logic lab=vddc_one}
C {lab_pin.sym} 100 -20 0 1 {name=l12 sig_type=std_logic lab=vddc1_one}
C {lab_pin.sym} 100 20 0 1 {name=l13 sig_type=std_logic lab=q_one}
C {lab_pin.sym} 100 60 0 1 {name=l14 sig_type=std_logic lab=qb_one}
C {lab_pin.sym} 100 100 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 140 0 1 {name=l16 sig_type=std_logic lab=0}
C {bitcell_tile.sym} 500 0 0 0 {name=xzero}
C {lab_pin.sym} 400 -140 0 0 {name=l31 sig_type=std_logic lab=0}
C {lab_pin.sym} 400 -100 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -60 0 0 {name=l33 sig_type=std_logic lab=0}
C {lab_pin.sym} 400 -20 0 0 {name=l34 sig_type=std_logic lab=0}
C {lab_pin.sym} 400 20 0 0 {name=l35 sig_type=std_logic lab=wl}
C {lab_pin.sym} 400 60 0 0 {name=l36 sig_type=std_logic lab=0}
C {lab_pin.sym} 400 100 0 0 {name=l37 sig_type=std_logic lab=body}
C {lab_pin.sym} 400 140 0 0 {name=l38 sig_type=std_logic lab=0}
C {lab_pin.sym} 600 -140 0 1 {name=l39 sig_type=std_logic lab=wa}
C {lab_pin.sym} 600 -100 0 1 {name=l40 sig_type=std_logic lab=0}
C {lab_pin.sym} 600 -60 0 1 {name=l41 sig_type=std_logic lab=vddc_zero}
C {lab_pin.sym} 600 -20 0 1 {name=l42 sig_type=std_logic lab=vddc1_zero}
C {lab_pin.sym} 600 20 0 1 {name=l43 sig_type=std_logic lab=q_zero}
C {lab_pin.sym} 600 60 0 1 {name=l44 sig_type=std_logic lab=qb_zero}
C {lab_pin.sym} 600 100 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 140 0 1 {name=l46 sig_type=std_logic lab=0}
C {vsource.sym} -500 -100 0 0 {name=Vdd value=\{vdd\}}
C {lab_pin.sym} -500 -130 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 -70 0 0 {name=l18 sig_type=std_logic lab=0}
C {vsource.sym} -400 -100 0 0 {name=Vbody value="PWL(0 0 1u 0 2u \{vbb\})"}
C {lab_pin.sym} -400 -130 0 0 {name=l19 sig_type=std_logic lab=body}
C {lab_pin.sym} -400 -70 0 0 {name=l20 sig_type=std_logic lab=0}
C {vsource.sym} -300 -100 0 0 {name=Vwa value="PWL(0 0 3u 0 4u \{vdd\})"}
C {lab_pin.sym} -300 -130 0 0 {name=l21 sig_type=std_logic lab=wa}
C {lab_pin.sym} -300 -70 0 0 {name=l22 sig_type=std_logic lab=0}
C {vsource.sym} -200 -100 0 0 {name=Vwl value="PWL(0 0 6u 0 206u \{vdd\})"}
C {lab_pin.sym} -200 -130 0 0 {name=l23 sig_type=std_logic lab=wl}
C {lab_pin.sym} -200 -70 0 0 {name=l24 sig_type=std_logic lab=0}
C {code_shown.sym} -560 260 0 0 {name=sizes only_toplevel=true
value="tcleval(* body bias from the sizing table
.param vbb=$::size(vbb)
.csparam supply=\{vdd\}

* states before the write
.nodeset v(q_one)=0 v(qb_one)=\{vdd\} v(q_zero)=\{vdd\} v(qb_zero)=0
.nodeset v(xone.xcell10.q)=0 v(xone.xcell10.qb)=\{vdd\} v(xzero.xcell10.q)=\{vdd\} v(xzero.xcell10.qb)=0
.nodeset v(xone.xcell01.q)=0 v(xone.xcell01.qb)=\{vdd\} v(xzero.xcell01.q)=0 v(xzero.xcell01.qb)=\{vdd\}
.nodeset v(xone.xcell11.q)=0 v(xone.xcell11.qb)=\{vdd\} v(xzero.xcell11.q)=0 v(xzero.xcell11.qb)=\{vdd\}
)"}
C {code_shown.sym} 0 260 0 0 {name=ramp only_toplevel=true
value="* write trip with VDDC0 left to the write assist
* The body rises to VBB and WA0 is asserted as in the write_margin bench, and
* the wordline then ramps to VDD over 200 us. VDDC0 sags below its level
* before the write as the contention current grows, which lowers the trip a
* little against the bench, where VDDC0 is held. The ramp is too fast for
* the cold corners, where the cell follows the wordline slowly near its trip.
.control
set num_threads=1
tran 100n 206u 0 20n
meas tran vddc_start_v find v(vddc_one) at=6u
meas tran trip_one_ramp_v find v(wl) when v(q_one)=v(qb_one) cross=last
meas tran trip_zero_ramp_v find v(wl) when v(q_zero)=v(qb_zero) cross=last
meas tran vddc_one_trip_v find v(vddc_one) when v(q_one)=v(qb_one) cross=last
meas tran vddc_zero_trip_v find v(vddc_zero) when v(q_zero)=v(qb_zero) cross=last
let margin_one_ramp_mv = 1000 * (supply - trip_one_ramp_v)
let margin_zero_ramp_mv = 1000 * (supply - trip_zero_ramp_v)
print margin_one_ramp_mv
print margin_zero_ramp_mv
.endc
"}
