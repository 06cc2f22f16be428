v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {read SNM of cell 00: wordline at VDD, body at VBB, bitlines at the predischarge level} -560 -340 0 0 0.4 0.4 {}
T {VDDC0 comes from the header, and is then held at that level while one node is forced} -560 -300 0 0 0.3 0.3 {}
N -400 -60 -400 -90 {lab=vdd}
N -300 20 -100 20 {lab=wl}
N -220 100 -100 100 {lab=body}
N -100 -140 -140 -140 {lab=0}
N -100 -100 -140 -100 {lab=0}
N -100 -60 -140 -60 {lab=0}
N -100 -20 -140 -20 {lab=0}
N -140 -140 -140 -100 {lab=0}
N -140 -100 -140 -60 {lab=0}
N -140 -60 -140 -20 {lab=0}
N -100 60 -120 60 {lab=0}
N -100 140 -120 140 {lab=0}
N 100 -140 140 -140 {lab=0}
N 140 -140 140 -100 {lab=0}
N 100 -100 140 -100 {lab=0}
N 100 140 140 140 {lab=0}
N 100 -60 200 -60 {lab=vddc0}
N 200 -120 200 -160 {lab=hold}
N 200 -160 300 -160 {lab=hold}
N 100 20 240 20 {lab=q}
N 100 60 320 60 {lab=qb}
N 240 -40 320 -40 {lab=sweep}
N 320 -40 400 -40 {lab=sweep}
N 320 0 320 -40 {lab=sweep}
C {bitcell_tile.sym} 0 0 0 0 {name=xdut}
C {vsource.sym} -400 -30 0 0 {name=Vdd value=\{vdd\}}
C {vsource.sym} -300 50 0 0 {name=Vwl value=\{vdd\}}
C {vsource.sym} -220 130 0 0 {name=Vbody value=\{vbb\}}
C {vsource.sym} 400 -10 0 0 {name=Vsweep value=0}
C {res.sym} 240 -10 0 0 {name=Rq value=1e12 format="@name @pinlist @value"}
C {res.sym} 320 30 0 0 {name=Rqb value=1e12 format="@name @pinlist @value"}
C {vsource.sym} 300 -130 0 0 {name=Vhold value=0}
C {res.sym} 200 -90 0 0 {name=Rvddc value=1e12 format="@name @pinlist @value"}
C {code_shown.sym} -560 260 0 0 {name=sizes only_toplevel=true
value="tcleval(* body bias from the sizing table
.param vbb=$::size(vbb)
.csparam supply=\{vdd\}
* cell 10 shares VDDC0, and must not rest at its metastable point
.nodeset v(xdut.xcell10.q)=0 v(xdut.xcell10.qb)=\{vdd\}
)"}
C {code_shown.sym} 0 260 0 0 {name=sweeps only_toplevel=true
value="* read butterfly of cell 00 through its pins Q and QB
* Two operating points, with Q and then QB forced to ground, give the level
* of VDDC0 while the cell drives its read current through the header in
* either state. VDDC0 is then held at the lower level through Rvddc, since
* the forced node's pull-up would otherwise draw far more than a read
* through the header. The first sweep forces Q through Rq and records QB,
* the transfer curve of the QB half-cell. The second forces QB through Rqb
* and records Q. Both run on the one tile, so that a mismatch sample gives
* both halves of the same cell. read_snm_post.tcl takes the margin from
* read_snm.dat.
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
let vddc_read_mv = 1000 * vddc_level
print vddc_read_mv
alter vhold dc = $&vddc_level
alter rvddc = 1e-3
alter rqb = 1e12
alter rq = 1e-3
dc vsweep 0 $&supply 5m
set forced_q = $curplot
alter rq = 1e12
alter rqb = 1e-3
dc vsweep 0 $&supply 5m
wrdata read_snm.dat \{$forced_q\}.v(qb) v(q)
.endc
"}
C {lab_pin.sym} -400 -90 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {gnd.sym} -400 0 0 0 {name=l2 lab=0}
C {lab_pin.sym} -100 20 0 0 {name=l3 sig_type=std_logic lab=wl}
C {gnd.sym} -300 80 0 0 {name=l4 lab=0}
C {lab_pin.sym} -100 100 0 0 {name=l5 sig_type=std_logic lab=body}
C {gnd.sym} -220 160 0 0 {name=l6 lab=0}
C {gnd.sym} -140 -20 0 0 {name=l7 lab=0}
C {gnd.sym} -120 60 0 0 {name=l8 lab=0}
C {gnd.sym} -120 140 0 0 {name=l9 lab=0}
C {gnd.sym} 140 -100 0 0 {name=l10 lab=0}
C {lab_pin.sym} 100 -20 0 1 {name=l11 sig_type=std_logic lab=vddc1}
C {lab_pin.sym} 100 100 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {gnd.sym} 140 140 0 0 {name=l13 lab=0}
C {lab_pin.sym} 100 -60 0 1 {name=l14 sig_type=std_logic lab=vddc0}
C {lab_pin.sym} 200 -160 0 0 {name=l15 sig_type=std_logic lab=hold}
C {gnd.sym} 300 -100 0 0 {name=l16 lab=0}
C {lab_pin.sym} 100 20 0 1 {name=l17 sig_type=std_logic lab=q}
C {lab_pin.sym} 100 60 0 1 {name=l18 sig_type=std_logic lab=qb}
C {lab_pin.sym} 320 -40 0 0 {name=l19 sig_type=std_logic lab=sweep}
C {gnd.sym} 400 20 0 0 {name=l20 lab=0}
