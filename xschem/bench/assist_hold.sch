v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hold SNM of cell 00 while row 1 of its column is written: WL0 and BODY0 at ground, WA0 asserted} -560 -380 0 0 0.4 0.4 {}
T {VDDC0 comes from the write assist, and is then held at that level while one node is forced} -560 -340 0 0 0.3 0.3 {}
N -460 -200 -460 -230 {lab=vdd}
N -360 -140 -100 -140 {lab=bl}
N -260 -100 -100 -100 {lab=blb}
N -100 -60 -140 -60 {lab=0}
N -100 -20 -140 -20 {lab=0}
N -140 -60 -140 -20 {lab=0}
N -100 20 -120 20 {lab=0}
N -100 100 -120 100 {lab=0}
N -220 140 -100 140 {lab=body}
N 100 -100 120 -100 {lab=0}
N 100 140 140 140 {lab=0}
N 100 -60 200 -60 {lab=vddc0}
N 200 -120 200 -160 {lab=assist}
N 200 -160 300 -160 {lab=assist}
N 100 20 240 20 {lab=q}
N 100 60 320 60 {lab=qb}
N 240 -40 320 -40 {lab=sweep}
N 320 -40 400 -40 {lab=sweep}
N 320 0 320 -40 {lab=sweep}
C {bitcell_tile.sym} 0 0 0 0 {name=xdut}
C {vsource.sym} -460 -170 0 0 {name=Vdd value=\{vdd\}}
C {vsource.sym} -220 170 0 0 {name=Vbody value=\{vbb\}}
C {vsource.sym} -360 -110 0 0 {name=Vbl value=\{vdd\}}
C {vsource.sym} -260 -70 0 0 {name=Vblb value=0}
C {vsource.sym} 400 -10 0 0 {name=Vsweep value=0}
C {vsource.sym} 300 -130 0 0 {name=Vassist value=0}
C {res.sym} 240 -10 0 0 {name=Rq value=1e12 format="@name @pinlist @value"}
C {res.sym} 320 30 0 0 {name=Rqb value=1e12 format="@name @pinlist @value"}
C {res.sym} 200 -90 0 0 {name=Rvddc value=1e12 format="@name @pinlist @value"}
C {code_shown.sym} -560 260 0 0 {name=sizes only_toplevel=true
value="tcleval(* body bias from the sizing table
.param vbb=$::size(vbb)
.csparam supply=\{vdd\}
* a start for cell 10, which the bitlines write
.nodeset v(xdut.xcell10.q)=\{vdd\} v(xdut.xcell10.qb)=0
)"}
C {code_shown.sym} 0 260 0 0 {name=sweeps only_toplevel=true
value="* hold butterflies of cell 00 while row 1 of its column is written
* For each bitline order two operating points, with Q and then QB forced to
* ground, find the level that the tile's write assist gives VDDC0 with WA0
* asserted, in either state of cell 00. VDDC0 is then held at the lower
* level through Rvddc, since the current of the forced node would otherwise
* pull the weak assist level away, and Q and QB are forced in turn through
* Rq and Rqb as in the read bench. assist_hold.dat holds four curves, QB and
* Q of the BL order and then of the BLB order, and assist_hold_post.tcl
* takes the worse margin.
.control
set num_threads=1
alter rq = 1e-3
op
let level = v(vddc0)
set q_low = $&level
alter rq = 1e12
alter rqb = 1e-3
op
let level = v(vddc0)
let vddc_level = ($q_low + level - abs($q_low - level)) / 2
let vddc_bl_mv = 1000 * vddc_level
print vddc_bl_mv
alter vassist dc = $&vddc_level
alter rvddc = 1e-3
alter rqb = 1e12
alter rq = 1e-3
dc vsweep 0 $&supply 5m
set bl_q = $curplot
alter rq = 1e12
alter rqb = 1e-3
dc vsweep 0 $&supply 5m
set bl_qb = $curplot
alter rqb = 1e12
alter rvddc = 1e12
alter vbl dc = 0
alter vblb dc = $&supply
alter rq = 1e-3
op
let level = v(vddc0)
set q_low = $&level
alter rq = 1e12
alter rqb = 1e-3
op
let level = v(vddc0)
let vddc_level = ($q_low + level - abs($q_low - level)) / 2
let vddc_blb_mv = 1000 * vddc_level
print vddc_blb_mv
alter vassist dc = $&vddc_level
alter rvddc = 1e-3
alter rqb = 1e12
alter rq = 1e-3
dc vsweep 0 $&supply 5m
set blb_q = $curplot
alter rq = 1e12
alter rqb = 1e-3
dc vsweep 0 $&supply 5m
wrdata assist_hold.dat \{$bl_q\}.v(qb) \{$bl_qb\}.v(q) \{$blb_q\}.v(qb) v(q)
.endc
"}
C {lab_pin.sym} -460 -230 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {gnd.sym} -460 -140 0 0 {name=l2 lab=0}
C {lab_pin.sym} -100 -140 0 0 {name=l3 sig_type=std_logic lab=bl}
C {gnd.sym} -360 -80 0 0 {name=l4 lab=0}
C {lab_pin.sym} -100 -100 0 0 {name=l5 sig_type=std_logic lab=blb}
C {gnd.sym} -260 -40 0 0 {name=l6 lab=0}
C {gnd.sym} -140 -20 0 0 {name=l7 lab=0}
C {gnd.sym} -120 20 0 0 {name=l8 lab=0}
C {lab_pin.sym} -100 60 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {gnd.sym} -120 100 0 0 {name=l10 lab=0}
C {lab_pin.sym} -100 140 0 0 {name=l11 sig_type=std_logic lab=body}
C {gnd.sym} -220 200 0 0 {name=l12 lab=0}
C {lab_pin.sym} 100 -140 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {gnd.sym} 120 -100 0 0 {name=l14 lab=0}
C {lab_pin.sym} 100 -20 0 1 {name=l15 sig_type=std_logic lab=vddc1}
C {lab_pin.sym} 100 100 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {gnd.sym} 140 140 0 0 {name=l17 lab=0}
C {lab_pin.sym} 100 -60 0 1 {name=l18 sig_type=std_logic lab=vddc0}
C {lab_pin.sym} 200 -160 0 0 {name=l19 sig_type=std_logic lab=assist}
C {gnd.sym} 300 -100 0 0 {name=l20 lab=0}
C {lab_pin.sym} 100 20 0 1 {name=l21 sig_type=std_logic lab=q}
C {lab_pin.sym} 100 60 0 1 {name=l22 sig_type=std_logic lab=qb}
C {lab_pin.sym} 320 -40 0 0 {name=l23 sig_type=std_logic lab=sweep}
C {gnd.sym} 400 20 0 0 {name=l24 lab=0}
