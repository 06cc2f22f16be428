v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {write trip of cell 00 by a slow wordline ramp, VDDC0 left to the write assist of the tile} -560 -340 0 0 0.4 0.4 {}
T {a second method for the write_margin bench at one point, run with signoff sim and kept as a test fixture} -560 -260 0 0 0.3 0.3 {}
T {xone writes a one into Q from Q at 0, xzero a zero from Q at VDD} -560 -300 0 0 0.3 0.3 {}
N -540 -100 -540 -130 {lab=vdd}
N -720 380 -440 380 {lab=body}
N -440 100 -440 380 {lab=body}
N -440 380 -440 660 {lab=body}
N -440 100 -100 100 {lab=body}
N -440 660 -100 660 {lab=body}
N -540 20 -340 20 {lab=wl}
N -340 20 -100 20 {lab=wl}
N -340 20 -340 580 {lab=wl}
N -340 580 -100 580 {lab=wl}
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
N 100 140 140 140 {lab=0}
N 100 460 120 460 {lab=0}
N 100 700 140 700 {lab=0}
C {bitcell_tile.sym} 0 0 0 0 {name=xone}
C {bitcell_tile.sym} 0 560 0 0 {name=xzero}
C {vsource.sym} -540 -70 0 0 {name=Vdd value=\{vdd\}}
C {vsource.sym} -720 410 0 0 {name=Vbody value="PWL(0 0 1u 0 2u \{vbb\})"}
C {vsource.sym} 620 110 0 0 {name=Vwa value="PWL(0 0 3u 0 4u \{vdd\})"}
C {vsource.sym} -540 50 0 0 {name=Vwl value="PWL(0 0 6u 0 206u \{vdd\})"}
C {code_shown.sym} -560 820 0 0 {name=sizes only_toplevel=true
value="tcleval(* body bias from the sizing table
.param vbb=$::size(vbb)
.csparam supply=\{vdd\}

* states before the write
.nodeset v(q_one)=0 v(qb_one)=\{vdd\} v(q_zero)=\{vdd\} v(qb_zero)=0
.nodeset v(xone.xcell10.q)=0 v(xone.xcell10.qb)=\{vdd\} v(xzero.xcell10.q)=\{vdd\} v(xzero.xcell10.qb)=0
.nodeset v(xone.xcell01.q)=0 v(xone.xcell01.qb)=\{vdd\} v(xzero.xcell01.q)=0 v(xzero.xcell01.qb)=\{vdd\}
.nodeset v(xone.xcell11.q)=0 v(xone.xcell11.qb)=\{vdd\} v(xzero.xcell11.q)=0 v(xzero.xcell11.qb)=\{vdd\}
)"}
C {code_shown.sym} -560 1040 0 0 {name=ramp only_toplevel=true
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
C {lab_pin.sym} -540 -130 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {gnd.sym} -540 -40 0 0 {name=l2 lab=0}
C {lab_pin.sym} -100 100 0 0 {name=l3 sig_type=std_logic lab=body}
C {gnd.sym} -720 440 0 0 {name=l4 lab=0}
C {lab_pin.sym} -100 20 0 0 {name=l5 sig_type=std_logic lab=wl}
C {gnd.sym} -540 80 0 0 {name=l6 lab=0}
C {lab_pin.sym} -100 -140 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {gnd.sym} -140 -20 0 0 {name=l8 lab=0}
C {gnd.sym} -120 60 0 0 {name=l9 lab=0}
C {gnd.sym} -120 140 0 0 {name=l10 lab=0}
C {gnd.sym} -120 420 0 0 {name=l11 lab=0}
C {lab_pin.sym} -100 460 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {gnd.sym} -140 540 0 0 {name=l13 lab=0}
C {gnd.sym} -120 620 0 0 {name=l14 lab=0}
C {gnd.sym} -120 700 0 0 {name=l15 lab=0}
C {lab_pin.sym} 100 -140 0 1 {name=l16 sig_type=std_logic lab=wa}
C {gnd.sym} 620 140 0 0 {name=l17 lab=0}
C {gnd.sym} 120 -100 0 0 {name=l18 lab=0}
C {lab_pin.sym} 100 -60 0 1 {name=l19 sig_type=std_logic lab=vddc_one}
C {lab_pin.sym} 100 -20 0 1 {name=l20 sig_type=std_logic lab=vddc1_one}
C {lab_pin.sym} 100 20 0 1 {name=l21 sig_type=std_logic lab=q_one}
C {lab_pin.sym} 100 60 0 1 {name=l22 sig_type=std_logic lab=qb_one}
C {lab_pin.sym} 100 100 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {gnd.sym} 140 140 0 0 {name=l24 lab=0}
C {gnd.sym} 120 460 0 0 {name=l25 lab=0}
C {lab_pin.sym} 100 500 0 1 {name=l26 sig_type=std_logic lab=vddc_zero}
C {lab_pin.sym} 100 540 0 1 {name=l27 sig_type=std_logic lab=vddc1_zero}
C {lab_pin.sym} 100 580 0 1 {name=l28 sig_type=std_logic lab=q_zero}
C {lab_pin.sym} 100 620 0 1 {name=l29 sig_type=std_logic lab=qb_zero}
C {lab_pin.sym} 100 660 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {gnd.sym} 140 700 0 0 {name=l31 lab=0}
