v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 80 -400 0 0 {name=MN_BL0
L="tcleval($::size(mux_l))"
W="tcleval($::size(mux_n_w))"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 260 -400 0 1 {name=MP_BL0
L="tcleval($::size(mux_l))"
W="tcleval($::size(mux_p_w))"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 100 -600 100 -430 {lab=BL0}
N 100 -430 240 -430 {lab=BL0}
N 100 -400 140 -400 {lab=VSS}
C {lab_pin.sym} 140 -400 0 1 {name=l1 sig_type=std_logic lab=VSS}
N 240 -400 200 -400 {lab=VDD}
C {lab_pin.sym} 200 -400 0 0 {name=l2 sig_type=std_logic lab=VDD}
N 60 -400 40 -400 {lab=A0B}
C {lab_pin.sym} 40 -400 0 0 {name=l3 sig_type=std_logic lab=A0B}
N 280 -400 300 -400 {lab=A0}
C {lab_pin.sym} 300 -400 0 1 {name=l4 sig_type=std_logic lab=A0}
C {sky130_fd_pr/nfet_01v8.sym} 440 -400 0 0 {name=MN_BLB0
L="tcleval($::size(mux_l))"
W="tcleval($::size(mux_n_w))"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 620 -400 0 1 {name=MP_BLB0
L="tcleval($::size(mux_l))"
W="tcleval($::size(mux_p_w))"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 460 -600 460 -430 {lab=BLB0}
N 460 -430 600 -430 {lab=BLB0}
N 460 -400 500 -400 {lab=VSS}
C {lab_pin.sym} 500 -400 0 1 {name=l5 sig_type=std_logic lab=VSS}
N 600 -400 560 -400 {lab=VDD}
C {lab_pin.sym} 560 -400 0 0 {name=l6 sig_type=std_logic lab=VDD}
N 420 -400 400 -400 {lab=A0B}
C {lab_pin.sym} 400 -400 0 0 {name=l7 sig_type=std_logic lab=A0B}
N 640 -400 660 -400 {lab=A0}
C {lab_pin.sym} 660 -400 0 1 {name=l8 sig_type=std_logic lab=A0}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=MN_BL1
L="tcleval($::size(mux_l))"
W="tcleval($::size(mux_n_w))"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 980 -400 0 1 {name=MP_BL1
L="tcleval($::size(mux_l))"
W="tcleval($::size(mux_p_w))"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 820 -600 820 -430 {lab=BL1}
N 820 -430 960 -430 {lab=BL1}
N 820 -400 860 -400 {lab=VSS}
C {lab_pin.sym} 860 -400 0 1 {name=l9 sig_type=std_logic lab=VSS}
N 960 -400 920 -400 {lab=VDD}
C {lab_pin.sym} 920 -400 0 0 {name=l10 sig_type=std_logic lab=VDD}
N 780 -400 760 -400 {lab=A0}
C {lab_pin.sym} 760 -400 0 0 {name=l11 sig_type=std_logic lab=A0}
N 1000 -400 1020 -400 {lab=A0B}
C {lab_pin.sym} 1020 -400 0 1 {name=l12 sig_type=std_logic lab=A0B}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -400 0 0 {name=MN_BLB1
L="tcleval($::size(mux_l))"
W="tcleval($::size(mux_n_w))"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -400 0 1 {name=MP_BLB1
L="tcleval($::size(mux_l))"
W="tcleval($::size(mux_p_w))"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1180 -600 1180 -430 {lab=BLB1}
N 1180 -430 1320 -430 {lab=BLB1}
N 1180 -400 1220 -400 {lab=VSS}
C {lab_pin.sym} 1220 -400 0 1 {name=l13 sig_type=std_logic lab=VSS}
N 1320 -400 1280 -400 {lab=VDD}
C {lab_pin.sym} 1280 -400 0 0 {name=l14 sig_type=std_logic lab=VDD}
N 1140 -400 1120 -400 {lab=A0}
C {lab_pin.sym} 1120 -400 0 0 {name=l15 sig_type=std_logic lab=A0}
N 1360 -400 1380 -400 {lab=A0B}
C {lab_pin.sym} 1380 -400 0 1 {name=l16 sig_type=std_logic lab=A0B}
N 100 -370 240 -370 {lab=DL}
N 460 -370 600 -370 {lab=DLB}
N 820 -370 960 -370 {lab=DL}
N 1180 -370 1320 -370 {lab=DLB}
N 100 -370 100 -250 {lab=DL}
N 100 -250 820 -250 {lab=DL}
N 820 -370 820 -250 {lab=DL}
N 820 -250 1440 -250 {lab=DL}
N 460 -370 460 -200 {lab=DLB}
N 460 -200 1180 -200 {lab=DLB}
N 1180 -370 1180 -200 {lab=DLB}
N 1180 -200 1440 -200 {lab=DLB}
C {iopin.sym} 100 -600 0 1 {name=p1 lab=BL0}
C {iopin.sym} 460 -600 0 1 {name=p2 lab=BLB0}
C {iopin.sym} 820 -600 0 1 {name=p3 lab=BL1}
C {iopin.sym} 1180 -600 0 1 {name=p4 lab=BLB1}
C {iopin.sym} 1440 -250 0 0 {name=p5 lab=DL}
C {iopin.sym} 1440 -200 0 0 {name=p6 lab=DLB}
C {iopin.sym} -100 -520 0 1 {name=p7 lab=A0}
C {iopin.sym} -100 -480 0 1 {name=p8 lab=A0B}
C {iopin.sym} -100 -440 0 1 {name=p9 lab=VDD}
C {iopin.sym} -100 -400 0 1 {name=p10 lab=VSS}
