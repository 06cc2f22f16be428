v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {write margin of cell 00: VDD minus the lowest wordline that flips it, body at VBB, WA0 asserted} -560 -340 0 0 0.4 0.4 {}
T {a slow transient raises WA first and then the wordline, with the body following the wordline up to VBB} -560 -260 0 0 0.3 0.3 {}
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
C {vsource_arith.sym} -400 -100 0 0 {name=Ewl VOL="max(v(sweep), 0)"}
C {lab_pin.sym} -400 -130 0 0 {name=l19 sig_type=std_logic lab=wl}
C {lab_pin.sym} -400 -70 0 0 {name=l20 sig_type=std_logic lab=0}
C {vsource_arith.sym} -300 -100 0 0 {name=Ebody VOL="min(max(v(sweep), 0), vbb)"}
C {lab_pin.sym} -300 -130 0 0 {name=l21 sig_type=std_logic lab=body}
C {lab_pin.sym} -300 -70 0 0 {name=l22 sig_type=std_logic lab=0}
C {vsource_arith.sym} -200 -100 0 0 {name=Ewa VOL="min(v(sweep) + vdd, vdd)"}
C {lab_pin.sym} -200 -130 0 0 {name=l23 sig_type=std_logic lab=wa}
C {lab_pin.sym} -200 -70 0 0 {name=l24 sig_type=std_logic lab=0}
C {vsource.sym} -500 150 0 0 {name=Vsweep value="PWL(0 \{-vdd\} 1u 0 2u 0 202u \{vdd\})"}
C {lab_pin.sym} -500 120 0 0 {name=l25 sig_type=std_logic lab=sweep}
C {lab_pin.sym} -500 180 0 0 {name=l26 sig_type=std_logic lab=0}
C {code_shown.sym} -560 260 0 0 {name=sizes only_toplevel=true
value="tcleval(* body bias from the sizing table
.param vbb=$::size(vbb)
.nodeset v(q_one)=0 v(qb_one)=\{vdd\} v(q_zero)=\{vdd\} v(qb_zero)=0
* cell 10 of each tile shares its VDDC0, and must not rest at its metastable point
.nodeset v(xone.xcell10.q)=0 v(xone.xcell10.qb)=\{vdd\} v(xzero.xcell10.q)=0 v(xzero.xcell10.qb)=\{vdd\}
)"}
C {code_shown.sym} 0 260 0 0 {name=sweep only_toplevel=true
value="* write trip of cell 00 in both directions
* xone writes a one into Q from a zero, xzero a zero from a one, each with
* WA0 asserted so that the tile's own write assist sets VDDC0. A transient
* raises WA with the wordline at ground and then ramps the wordline over
* 200 us, and the crossing of Q and QB in each tile gives the lowest wordline
* that flips it. write_margin_post.tcl finds both trip points in
* write_margin.dat, and ngspice's own reading of them is printed beside as
* trip_one_v and trip_zero_v, with the level of VDDC0 there.
* A DC sweep loses the old state once the assist drives VDDC0 only weakly,
* since a point that fails to converge is solved again from scratch and
* lands on the metastable point or the new state. The slow ramp follows the
* old state instead, and a ramp ten times slower gives nearly the same trip
* point. Steps over 20 ns while WA rises flip the assisted cell in the solver
* alone. The nodesets hold only while WA is low and VDDC0 at VDD.
* The body rises with the wordline up to VBB, as the row's body driver does,
* because the access leakage at VBB flips the assisted cell with the
* wordline still at ground at some corners. A trip below VBB is thus read
* with less body bias than VBB.
.control
set num_threads=1
tran 100n 202u 0 20n
linearize v(wl) v(q_one) v(qb_one) v(q_zero) v(qb_zero) v(vdd) v(vddc_one) v(vddc_zero)
wrdata write_margin.dat v(wl) v(q_one) v(qb_one) v(q_zero) v(qb_zero) v(vdd)
meas tran trip_one_v find v(wl) when v(q_one)=v(qb_one) cross=last
meas tran trip_zero_v find v(wl) when v(q_zero)=v(qb_zero) cross=last
meas tran vddc_one_v find v(vddc_one) when v(q_one)=v(qb_one) cross=last
meas tran vddc_zero_v find v(vddc_zero) when v(q_zero)=v(qb_zero) cross=last
.endc
"}
