v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {standby hold of cell 00: wordlines, bodies and bitlines at ground, WA0 and WA1 low, VDDC0 and VDDC1 tied to VDD} -560 -340 0 0 0.4 0.4 {}
T {bench/retention.tcl lowers VDD level by level and forces Q and then QB through Rq and Rqb} -560 -300 0 0 0.3 0.3 {}
N -100 -140 -160 -140 {lab=GND}
N -100 -100 -160 -100 {lab=GND}
N -100 -60 -160 -60 {lab=GND}
N -100 -20 -160 -20 {lab=GND}
N -100 20 -160 20 {lab=GND}
N -100 60 -160 60 {lab=GND}
N -100 100 -160 100 {lab=GND}
N -100 140 -160 140 {lab=GND}
N -160 -140 -160 -100 {lab=GND}
N -160 -100 -160 -60 {lab=GND}
N -160 -60 -160 -20 {lab=GND}
N -160 -20 -160 20 {lab=GND}
N -160 20 -160 60 {lab=GND}
N -160 60 -160 100 {lab=GND}
N -160 100 -160 140 {lab=GND}
N -160 140 -160 200 {lab=GND}
N 100 -140 140 -140 {lab=GND}
N 100 -100 140 -100 {lab=GND}
N 140 -140 140 -100 {lab=GND}
N 100 140 120 140 {lab=GND}
N 100 -60 200 -60 {lab=#net1}
N 100 -20 200 -20 {lab=#net1}
N 200 -60 200 -20 {lab=#net1}
N 200 -200 200 -60 {lab=#net1}
N -220 -200 200 -200 {lab=#net1}
N -220 -200 -220 260 {lab=#net1}
N -220 260 40 260 {lab=#net1}
N 40 260 180 260 {lab=#net1}
N 100 100 180 100 {lab=#net1}
N 180 100 180 260 {lab=#net1}
N 100 20 200 20 {lab=q}
N 200 20 240 20 {lab=q}
N 240 -90 240 20 {lab=q}
N 100 60 200 60 {lab=qb}
N 200 60 340 60 {lab=qb}
N 340 -90 340 60 {lab=qb}
N 240 -150 340 -150 {lab=sweep}
N 340 -150 440 -150 {lab=sweep}
C {bitcell_tile.sym} 0 0 0 0 {name=xdut}
C {gnd.sym} -160 200 0 0 {name=l1 lab=GND}
C {gnd.sym} 140 -100 0 0 {name=l2 lab=GND}
C {gnd.sym} 120 140 0 0 {name=l3 lab=GND}
C {gnd.sym} 40 320 0 0 {name=l4 lab=GND}
C {gnd.sym} 440 -90 0 0 {name=l5 lab=GND}
C {lab_pin.sym} 200 20 0 1 {name=l6 sig_type=std_logic lab=q}
C {lab_pin.sym} 200 60 0 1 {name=l7 sig_type=std_logic lab=qb}
C {res.sym} 240 -120 0 0 {name=Rq value=1e18 format="@name @pinlist @value"}
C {res.sym} 340 -120 0 0 {name=Rqb value=1e18 format="@name @pinlist @value"}
C {vsource.sym} 440 -120 0 0 {name=Vsweep value=0}
C {vsource.sym} 40 290 0 0 {name=Vdd value=\{vdd\}}
C {code_shown.sym} -560 380 0 0 {name=options only_toplevel=true
value="* KLU solves the extracted tile about twice as fast as the default solver
.options klu
* ngspice's default gmin of 1e-12 S across every junction carries more
* current than the cell near its retention voltage at sf -40 C
.options gmin=1e-15
"}
