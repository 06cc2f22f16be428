v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {write margin of cell 00: VDD minus the lowest wordline that flips it, body at VBB, WA0 asserted} -560 -340 0 0 0.4 0.4 {}
T {a transient raises the body to VBB and asserts WA0, then a DC sweep raises the wordline of each tile in turn with VDDC0 held at the level of the assist} -560 -260 0 0 0.3 0.3 {}
T {xone writes a one into Q from Q at 0, xzero a zero from Q at VDD} -560 -300 0 0 0.3 0.3 {}
C {bitcell_tile.sym} 0 0 0 0 {name=xone}
C {lab_pin.sym} -100 -140 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 -100 0 0 {name=l2 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 -60 0 0 {name=l3 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 -20 0 0 {name=l4 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 20 0 0 {name=l5 sig_type=std_logic lab=wl_one}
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
C {lab_pin.sym} 400 20 0 0 {name=l35 sig_type=std_logic lab=wl_zero}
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
C {vsource.sym} -400 -100 0 0 {name=Vbody value="DC \{vbb\} PWL(0 0 1u 0 2u \{vbb\})"}
C {lab_pin.sym} -400 -130 0 0 {name=l19 sig_type=std_logic lab=body}
C {lab_pin.sym} -400 -70 0 0 {name=l20 sig_type=std_logic lab=0}
C {vsource.sym} -300 -100 0 0 {name=Vwa value="DC \{vdd\} PWL(0 0 3u 0 4u \{vdd\})"}
C {lab_pin.sym} -300 -130 0 0 {name=l21 sig_type=std_logic lab=wa}
C {lab_pin.sym} -300 -70 0 0 {name=l22 sig_type=std_logic lab=0}
C {vsource.sym} -200 -100 0 0 {name=Vwl_one value=0}
C {lab_pin.sym} -200 -130 0 0 {name=l23 sig_type=std_logic lab=wl_one}
C {lab_pin.sym} -200 -70 0 0 {name=l24 sig_type=std_logic lab=0}
C {vsource.sym} -100 -100 0 0 {name=Vwl_zero value=0}
C {lab_pin.sym} -100 -130 0 0 {name=l47 sig_type=std_logic lab=wl_zero}
C {lab_pin.sym} -100 -70 0 0 {name=l48 sig_type=std_logic lab=0}
C {vsource.sym} -500 150 0 0 {name=Vhold_one value=0}
C {lab_pin.sym} -500 120 0 0 {name=l25 sig_type=std_logic lab=hold_one}
C {lab_pin.sym} -500 180 0 0 {name=l26 sig_type=std_logic lab=0}
C {vsource.sym} -400 150 0 0 {name=Vhold_zero value=0}
C {lab_pin.sym} -400 120 0 0 {name=l27 sig_type=std_logic lab=hold_zero}
C {lab_pin.sym} -400 180 0 0 {name=l28 sig_type=std_logic lab=0}
C {res.sym} 300 -300 0 0 {name=Rvddc_one value=1e12 format="@name @pinlist @value"}
C {lab_pin.sym} 300 -330 0 0 {name=l29 sig_type=std_logic lab=hold_one}
C {lab_pin.sym} 300 -270 0 0 {name=l30 sig_type=std_logic lab=vddc_one}
C {res.sym} 400 -300 0 0 {name=Rvddc_zero value=1e12 format="@name @pinlist @value"}
C {lab_pin.sym} 400 -330 0 0 {name=l31 sig_type=std_logic lab=hold_zero}
C {lab_pin.sym} 400 -270 0 0 {name=l32 sig_type=std_logic lab=vddc_zero}
C {code_shown.sym} -560 260 0 0 {name=sizes only_toplevel=true
value="tcleval(* body bias from the sizing table
.param vbb=$::size(vbb)
.csparam supply=\{vdd\}

* states before the write
* Cell 10 shares VDDC0 and the bitlines, and holds the state opposite to the
* written data, the one that its access device leaks against.
.nodeset v(q_one)=0 v(qb_one)=\{vdd\} v(q_zero)=\{vdd\} v(qb_zero)=0
.nodeset v(xone.xcell10.q)=0 v(xone.xcell10.qb)=\{vdd\} v(xzero.xcell10.q)=\{vdd\} v(xzero.xcell10.qb)=0
.nodeset v(xone.xcell01.q)=0 v(xone.xcell01.qb)=\{vdd\} v(xzero.xcell01.q)=0 v(xzero.xcell01.qb)=\{vdd\}
.nodeset v(xone.xcell11.q)=0 v(xone.xcell11.qb)=\{vdd\} v(xzero.xcell11.q)=0 v(xzero.xcell11.qb)=\{vdd\}
)"}
C {code_shown.sym} 0 260 0 0 {name=sweep only_toplevel=true
value="* body bias and write assist with the wordline at ground
* A transient raises the body to VBB and asserts WA0. write_margin_prep.dat
* shows whether any cell flips before the wordline rises, and the level of
* VDDC0 that the tile's own write assist gives at its end is kept.
.control
set num_threads=1
tran 10n 6u 0 20n
wrdata write_margin_prep.dat v(q_one) v(qb_one) v(q_zero) v(qb_zero) v(xone.xcell10.q) v(xone.xcell10.qb) v(xzero.xcell10.q) v(xzero.xcell10.qb) v(vddc_one) v(vddc_zero)
meas tran vddc_one_v find v(vddc_one) at=6u
meas tran vddc_zero_v find v(vddc_zero) at=6u

* write trip of cell 00 in both directions
* VDDC0 is held at the kept level while each tile's wordline is swept in
* turn. With VDDC0 left to the assist alone, ngspice fails to converge at
* points of a DC sweep, solves them again from scratch and lands every cell
* on its metastable point. A transient ramp keeps the state but lags the
* trip at the cold corners, by about 50 mV at sf -40 C even over 200 us.
* The point past a trip fails to converge as well, and its fresh solution
* may leave the other cells of the circuit in any state, so each tile has a
* wordline of its own and only the swept cell is read from each sweep.
* A sweep in 64 steps finds the trip roughly, and a sweep in 1 mV steps from
* two steps below its first point of the new state to one step above gives
* the trip. A point of the extracted tile takes about 16 Newton iterations,
* so one sweep in 1 mV steps over the whole range would take minutes.
alter vhold_one dc = $&vddc_one_v
alter vhold_zero dc = $&vddc_zero_v
alter rvddc_one = 1e-3
alter rvddc_zero = 1e-3

let step = supply / 64
dc vwl_one 0 $&supply $&step
wrdata write_margin_one.dat v(q_one) v(qb_one) v(vdd)
let old = mean(v(qb_one) gt v(q_one)) * length(v(q_one))
let low = (old - 2) * supply / 64
let low = (low + abs(low)) / 2
let high = low + 3 * supply / 64
let high = (high + supply - abs(high - supply)) / 2
dc vwl_one $&low $&high 1m
wrdata write_margin_one_fine.dat v(q_one) v(qb_one)
meas dc trip_one_v find v(wl_one) when v(q_one)=v(qb_one) cross=last

let step = supply / 64
dc vwl_zero 0 $&supply $&step
wrdata write_margin_zero.dat v(q_zero) v(qb_zero) v(vdd)
let old = mean(v(q_zero) gt v(qb_zero)) * length(v(q_zero))
let low = (old - 2) * supply / 64
let low = (low + abs(low)) / 2
let high = low + 3 * supply / 64
let high = (high + supply - abs(high - supply)) / 2
dc vwl_zero $&low $&high 1m
wrdata write_margin_zero_fine.dat v(q_zero) v(qb_zero)
meas dc trip_zero_v find v(wl_zero) when v(q_zero)=v(qb_zero) cross=last
.endc
"}
