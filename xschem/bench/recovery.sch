v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {recovery of column16 after a write of opposite data: residuals of the bitlines, data lines and VDDC at the reset time of the sizing table} -900 -700 0 0 0.4 0.4 {}
T {cell 00 holds a zero and is written with D high through the write driver and the mux, A0 low, then the reset phase starts at 2.6 ns} -900 -660 0 0 0.3 0.3 {}
N -120 -520 -200 -520 {lab=bl0}
N -120 -480 -200 -480 {lab=blb0}
N -120 -440 -200 -440 {lab=bl1}
N -120 -400 -200 -400 {lab=blb1}
N -120 -360 -200 -360 {lab=dl}
N -120 -320 -200 -320 {lab=dlb}
N -120 -280 -400 -280 {lab=wl0}
N -120 -240 -160 -240 {lab=GND}
N -120 -200 -160 -200 {lab=GND}
N -120 -160 -160 -160 {lab=GND}
N -120 -120 -160 -120 {lab=GND}
N -120 -80 -160 -80 {lab=GND}
N -120 -40 -160 -40 {lab=GND}
N -120 0 -160 0 {lab=GND}
N -120 40 -160 40 {lab=GND}
N -120 80 -160 80 {lab=GND}
N -120 120 -160 120 {lab=GND}
N -120 160 -160 160 {lab=GND}
N -120 200 -160 200 {lab=GND}
N -120 240 -160 240 {lab=GND}
N -120 280 -160 280 {lab=GND}
N -120 320 -160 320 {lab=GND}
N -160 -240 -160 320 {lab=GND}
N -120 360 -280 360 {lab=body0}
N -120 400 -160 400 {lab=GND}
N -120 440 -160 440 {lab=GND}
N -120 480 -160 480 {lab=GND}
N -160 400 -160 480 {lab=GND}
N 120 -520 160 -520 {lab=GND}
N 120 -480 160 -480 {lab=GND}
N 120 -440 160 -440 {lab=GND}
N 120 -400 160 -400 {lab=GND}
N 120 -360 160 -360 {lab=GND}
N 120 -320 160 -320 {lab=GND}
N 120 -280 160 -280 {lab=GND}
N 120 -240 160 -240 {lab=GND}
N 120 -200 160 -200 {lab=GND}
N 120 -160 160 -160 {lab=GND}
N 120 -120 160 -120 {lab=GND}
N 120 -80 160 -80 {lab=GND}
N 160 -520 160 -80 {lab=GND}
N 120 -40 320 -40 {lab=wa0}
N 120 0 200 0 {lab=GND}
N 120 40 200 40 {lab=vddc0}
N 120 80 200 80 {lab=vddc1}
N 120 120 720 120 {lab=rst}
N 120 160 160 160 {lab=GND}
N 120 200 600 200 {lab=vdd}
N 120 240 600 240 {lab=vdd}
N 120 280 400 280 {lab=we}
N 120 440 200 440 {lab=q}
N 120 480 200 480 {lab=qb}
N 120 520 600 520 {lab=vdd}
N 600 200 600 240 {lab=vdd}
N 600 240 600 520 {lab=vdd}
N 120 560 160 560 {lab=GND}
N 120 320 160 320 {lab=GND}
N 120 360 200 360 {lab=so}
N 120 400 200 400 {lab=sob}
C {column16.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -200 -520 0 0 {name=l_bl0 sig_type=std_logic lab=bl0}
C {lab_pin.sym} -200 -480 0 0 {name=l_blb0 sig_type=std_logic lab=blb0}
C {lab_pin.sym} -200 -440 0 0 {name=l_bl1 sig_type=std_logic lab=bl1}
C {lab_pin.sym} -200 -400 0 0 {name=l_blb1 sig_type=std_logic lab=blb1}
C {lab_pin.sym} -200 -360 0 0 {name=l_dl sig_type=std_logic lab=dl}
C {lab_pin.sym} -200 -320 0 0 {name=l_dlb sig_type=std_logic lab=dlb}
C {vsource.sym} -400 -250 0 0 {name=Vwl0 value="PWL(0 0 \{t_access-edge/2\} 0 \{t_access+edge/2\} \{vdd\} \{t_reset-edge/2\} \{vdd\} \{t_reset+edge/2\} 0)"}
C {gnd.sym} -400 -220 0 0 {name=l1 lab=GND}
C {lab_pin.sym} -400 -280 0 0 {name=l_wl0 sig_type=std_logic lab=wl0}
C {gnd.sym} -160 320 0 0 {name=l2 lab=GND}
C {vsource.sym} -280 390 0 0 {name=Vbody0 value="PWL(0 0 \{t_access-edge/2\} 0 \{t_access+edge/2\} \{vbb\} \{t_reset-edge/2\} \{vbb\} \{t_reset+edge/2\} 0)"}
C {gnd.sym} -280 420 0 0 {name=l3 lab=GND}
C {lab_pin.sym} -280 360 0 0 {name=l_body0 sig_type=std_logic lab=body0}
C {gnd.sym} -160 480 0 0 {name=l4 lab=GND}
C {gnd.sym} 160 -80 0 0 {name=l5 lab=GND}
C {vsource.sym} 320 -10 0 0 {name=Vwa0 value="PWL(0 0 \{t_access-edge/2\} 0 \{t_access+edge/2\} \{vdd\} \{t_reset-edge/2\} \{vdd\} \{t_reset+edge/2\} 0)"}
C {gnd.sym} 320 20 0 0 {name=l6 lab=GND}
C {lab_pin.sym} 320 -40 0 1 {name=l_wa0 sig_type=std_logic lab=wa0}
C {gnd.sym} 200 0 0 0 {name=l7 lab=GND}
C {lab_pin.sym} 200 40 0 1 {name=l_vddc0 sig_type=std_logic lab=vddc0}
C {lab_pin.sym} 200 80 0 1 {name=l_vddc1 sig_type=std_logic lab=vddc1}
C {vsource.sym} 720 150 0 0 {name=Vrst value="PWL(0 \{vdd\} \{t_release-edge/2\} \{vdd\} \{t_release+edge/2\} 0 \{t_reset-edge/2\} 0 \{t_reset+edge/2\} \{vdd\})"}
C {gnd.sym} 720 180 0 0 {name=l8 lab=GND}
C {lab_pin.sym} 720 120 0 1 {name=l_rst sig_type=std_logic lab=rst}
C {gnd.sym} 160 160 0 0 {name=l9 lab=GND}
C {vsource.sym} 400 310 0 0 {name=Vwe value="PWL(0 0 \{t_access-edge/2\} 0 \{t_access+edge/2\} \{vdd\} \{t_reset-edge/2\} \{vdd\} \{t_reset+edge/2\} 0)"}
C {gnd.sym} 400 340 0 0 {name=l10 lab=GND}
C {lab_pin.sym} 400 280 0 1 {name=l_we sig_type=std_logic lab=we}
C {lab_pin.sym} 200 440 0 1 {name=l_q sig_type=std_logic lab=q}
C {lab_pin.sym} 200 480 0 1 {name=l_qb sig_type=std_logic lab=qb}
C {lab_pin.sym} 200 360 0 1 {name=l_so sig_type=std_logic lab=so}
C {lab_pin.sym} 200 400 0 1 {name=l_sob sig_type=std_logic lab=sob}
C {vsource.sym} 600 550 0 0 {name=Vdd value=\{vdd\}}
C {gnd.sym} 600 580 0 0 {name=l11 lab=GND}
C {lab_pin.sym} 600 200 0 1 {name=l_vdd sig_type=std_logic lab=vdd}
C {gnd.sym} 160 560 0 0 {name=l12 lab=GND}
C {gnd.sym} 160 320 0 0 {name=l13 lab=GND}
C {code_shown.sym} -900 620 0 0 {name=sizes only_toplevel=true
value="tcleval(* body bias from the sizing table, and the edges of the access and reset phases
.param vbb=$::size(vbb)
.param t_release=0.5n t_access=0.6n window=2n edge=50p
.param t_reset=\{t_access+window\}

* the record ends 50 ps after the longest reset time of the sizing table
.param reset_longest=[expr \{max($::size(reset_ns_tt), $::size(reset_ns_ss), $::size(reset_ns_ff), $::size(reset_ns_sf), $::size(reset_ns_fs))\}]n
.csparam t_stop=\{t_reset+reset_longest+50p\}
)"}
C {code_shown.sym} -900 860 0 0 {name=states only_toplevel=true
value="* every cell holds a zero before the write
* .ic holds the states in the operating point, since with .nodeset every
* cell settled on its metastable point at ff -40 C.
.ic v(q)=0 v(qb)=\{vdd\}
.ic v(xdut.xcell0[1].q)=0 v(xdut.xcell0[1].qb)=\{vdd\}
.ic v(xdut.xcell0[2].q)=0 v(xdut.xcell0[2].qb)=\{vdd\}
.ic v(xdut.xcell0[3].q)=0 v(xdut.xcell0[3].qb)=\{vdd\}
.ic v(xdut.xcell0[4].q)=0 v(xdut.xcell0[4].qb)=\{vdd\}
.ic v(xdut.xcell0[5].q)=0 v(xdut.xcell0[5].qb)=\{vdd\}
.ic v(xdut.xcell0[6].q)=0 v(xdut.xcell0[6].qb)=\{vdd\}
.ic v(xdut.xcell0[7].q)=0 v(xdut.xcell0[7].qb)=\{vdd\}
.ic v(xdut.xcell0[8].q)=0 v(xdut.xcell0[8].qb)=\{vdd\}
.ic v(xdut.xcell0[9].q)=0 v(xdut.xcell0[9].qb)=\{vdd\}
.ic v(xdut.xcell0[10].q)=0 v(xdut.xcell0[10].qb)=\{vdd\}
.ic v(xdut.xcell0[11].q)=0 v(xdut.xcell0[11].qb)=\{vdd\}
.ic v(xdut.xcell0[12].q)=0 v(xdut.xcell0[12].qb)=\{vdd\}
.ic v(xdut.xcell0[13].q)=0 v(xdut.xcell0[13].qb)=\{vdd\}
.ic v(xdut.xcell0[14].q)=0 v(xdut.xcell0[14].qb)=\{vdd\}
.ic v(xdut.xcell0[15].q)=0 v(xdut.xcell0[15].qb)=\{vdd\}
.ic v(xdut.xcell1[0].q)=0 v(xdut.xcell1[0].qb)=\{vdd\}
.ic v(xdut.xcell1[1].q)=0 v(xdut.xcell1[1].qb)=\{vdd\}
.ic v(xdut.xcell1[2].q)=0 v(xdut.xcell1[2].qb)=\{vdd\}
.ic v(xdut.xcell1[3].q)=0 v(xdut.xcell1[3].qb)=\{vdd\}
.ic v(xdut.xcell1[4].q)=0 v(xdut.xcell1[4].qb)=\{vdd\}
.ic v(xdut.xcell1[5].q)=0 v(xdut.xcell1[5].qb)=\{vdd\}
.ic v(xdut.xcell1[6].q)=0 v(xdut.xcell1[6].qb)=\{vdd\}
.ic v(xdut.xcell1[7].q)=0 v(xdut.xcell1[7].qb)=\{vdd\}
.ic v(xdut.xcell1[8].q)=0 v(xdut.xcell1[8].qb)=\{vdd\}
.ic v(xdut.xcell1[9].q)=0 v(xdut.xcell1[9].qb)=\{vdd\}
.ic v(xdut.xcell1[10].q)=0 v(xdut.xcell1[10].qb)=\{vdd\}
.ic v(xdut.xcell1[11].q)=0 v(xdut.xcell1[11].qb)=\{vdd\}
.ic v(xdut.xcell1[12].q)=0 v(xdut.xcell1[12].qb)=\{vdd\}
.ic v(xdut.xcell1[13].q)=0 v(xdut.xcell1[13].qb)=\{vdd\}
.ic v(xdut.xcell1[14].q)=0 v(xdut.xcell1[14].qb)=\{vdd\}
.ic v(xdut.xcell1[15].q)=0 v(xdut.xcell1[15].qb)=\{vdd\}
"}
C {code_shown.sym} -900 1900 0 0 {name=control only_toplevel=true
value="* access and reset phases
* recovery_post.tcl reads the residuals at the reset time of the corner from
* recovery.dat, and the start of the reset phase from the rise of RST. Steps
* of at most 20 ps keep the residuals within 0.1 mV of a run in 5 ps steps at
* tt 27 C, and take a fifth of its time.
.control
set num_threads=1
tran 10p $&t_stop 0 20p
wrdata recovery.dat v(bl0) v(blb0) v(bl1) v(blb1) v(dl) v(dlb) v(vddc0) v(vddc1) v(vdd) v(rst) v(wl0)
.endc
"}
