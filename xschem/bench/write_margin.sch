v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {write margin of cell 00: VDD minus the lowest wordline that flips it, body at VBB, WA0 asserted} -560 -340 0 0 0.4 0.4 {}
T {a transient raises the body to VBB and asserts WA0, then a DC sweep raises the wordline of each tile in turn with VDDC0 held at the level of the assist} -560 -260 0 0 0.3 0.3 {}
T {xone writes a one into Q from Q at 0, xzero a zero from Q at VDD} -560 -300 0 0 0.3 0.3 {}
N -540 -100 -540 -130 {lab=vdd}
N -720 380 -440 380 {lab=body}
N -440 100 -440 380 {lab=body}
N -440 380 -440 660 {lab=body}
N -440 100 -100 100 {lab=body}
N -440 660 -100 660 {lab=body}
N -540 20 -100 20 {lab=wl_one}
N -300 490 -220 490 {lab=wl_zero}
N -220 490 -220 580 {lab=wl_zero}
N -220 580 -100 580 {lab=wl_zero}
N -100 -100 -140 -100 {lab=0}
N -100 -60 -140 -60 {lab=0}
N -100 -20 -140 -20 {lab=0}
N -140 -100 -140 -60 {lab=0}
N -140 -60 -140 -20 {lab=0}
N -100 60 -120 60 {lab=0}
N -100 140 -120 140 {lab=0}
N -100 420 -120 420 {lab=0}
N -100 500 -140 500 {lab=0}
N -100 540 -140 540 {lab=0}
N -140 500 -140 540 {lab=0}
N -100 620 -120 620 {lab=0}
N -100 700 -120 700 {lab=0}
N 100 -140 160 -140 {lab=wa}
N 160 -140 160 -200 {lab=wa}
N 160 -200 520 -200 {lab=wa}
N 520 -200 520 80 {lab=wa}
N 520 80 520 360 {lab=wa}
N 520 360 160 360 {lab=wa}
N 160 360 160 420 {lab=wa}
N 160 420 100 420 {lab=wa}
N 620 80 520 80 {lab=wa}
N 100 -100 120 -100 {lab=0}
N 100 -60 240 -60 {lab=vddc_one}
N 240 -120 400 -120 {lab=hold_one}
N 100 140 140 140 {lab=0}
N 100 460 120 460 {lab=0}
N 100 500 240 500 {lab=vddc_zero}
N 240 440 400 440 {lab=hold_zero}
N 100 700 140 700 {lab=0}
C {bitcell_tile.sym} 0 0 0 0 {name=xone}
C {bitcell_tile.sym} 0 560 0 0 {name=xzero}
C {vsource.sym} -540 -70 0 0 {name=Vdd value=\{vdd\}}
C {vsource.sym} -720 410 0 0 {name=Vbody value="DC \{vbb\} PWL(0 0 1u 0 2u \{vbb\})"}
C {vsource.sym} 620 110 0 0 {name=Vwa value="DC \{vdd\} PWL(0 0 3u 0 4u \{vdd\})"}
C {vsource.sym} -540 50 0 0 {name=Vwl_one value=0}
C {vsource.sym} -300 520 0 0 {name=Vwl_zero value=0}
C {vsource.sym} 400 -90 0 0 {name=Vhold_one value=0}
C {vsource.sym} 400 470 0 0 {name=Vhold_zero value=0}
C {res.sym} 240 -90 0 0 {name=Rvddc_one value=1e12 format="@name @pinlist @value"}
C {res.sym} 240 470 0 0 {name=Rvddc_zero value=1e12 format="@name @pinlist @value"}
C {code_shown.sym} -560 820 0 0 {name=sizes only_toplevel=true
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
C {code_shown.sym} -560 1080 0 0 {name=sweep only_toplevel=true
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
C {lab_pin.sym} -540 -130 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {gnd.sym} -540 -40 0 0 {name=l2 lab=0}
C {lab_pin.sym} -100 100 0 0 {name=l3 sig_type=std_logic lab=body}
C {gnd.sym} -720 440 0 0 {name=l4 lab=0}
C {lab_pin.sym} -100 20 0 0 {name=l5 sig_type=std_logic lab=wl_one}
C {gnd.sym} -540 80 0 0 {name=l6 lab=0}
C {lab_pin.sym} -100 580 0 0 {name=l7 sig_type=std_logic lab=wl_zero}
C {gnd.sym} -300 550 0 0 {name=l8 lab=0}
C {lab_pin.sym} -100 -140 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {gnd.sym} -140 -20 0 0 {name=l10 lab=0}
C {gnd.sym} -120 60 0 0 {name=l11 lab=0}
C {gnd.sym} -120 140 0 0 {name=l12 lab=0}
C {gnd.sym} -120 420 0 0 {name=l13 lab=0}
C {lab_pin.sym} -100 460 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {gnd.sym} -140 540 0 0 {name=l15 lab=0}
C {gnd.sym} -120 620 0 0 {name=l16 lab=0}
C {gnd.sym} -120 700 0 0 {name=l17 lab=0}
C {lab_pin.sym} 100 -140 0 1 {name=l18 sig_type=std_logic lab=wa}
C {gnd.sym} 620 140 0 0 {name=l19 lab=0}
C {gnd.sym} 120 -100 0 0 {name=l20 lab=0}
C {lab_pin.sym} 100 -60 0 1 {name=l21 sig_type=std_logic lab=vddc_one}
C {lab_pin.sym} 240 -120 0 0 {name=l22 sig_type=std_logic lab=hold_one}
C {gnd.sym} 400 -60 0 0 {name=l23 lab=0}
C {lab_pin.sym} 100 -20 0 1 {name=l24 sig_type=std_logic lab=vddc1_one}
C {lab_pin.sym} 100 20 0 1 {name=l25 sig_type=std_logic lab=q_one}
C {lab_pin.sym} 100 60 0 1 {name=l26 sig_type=std_logic lab=qb_one}
C {lab_pin.sym} 100 100 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {gnd.sym} 140 140 0 0 {name=l28 lab=0}
C {gnd.sym} 120 460 0 0 {name=l29 lab=0}
C {lab_pin.sym} 100 500 0 1 {name=l30 sig_type=std_logic lab=vddc_zero}
C {lab_pin.sym} 240 440 0 0 {name=l31 sig_type=std_logic lab=hold_zero}
C {gnd.sym} 400 500 0 0 {name=l32 lab=0}
C {lab_pin.sym} 100 540 0 1 {name=l33 sig_type=std_logic lab=vddc1_zero}
C {lab_pin.sym} 100 580 0 1 {name=l34 sig_type=std_logic lab=q_zero}
C {lab_pin.sym} 100 620 0 1 {name=l35 sig_type=std_logic lab=qb_zero}
C {lab_pin.sym} 100 660 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {gnd.sym} 140 700 0 0 {name=l37 lab=0}
