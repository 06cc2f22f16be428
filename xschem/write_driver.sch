v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -560 0 0 {name=MINV_DP
L="tcleval($::size(wd_l))"
W="tcleval($::size(wd_inv_p_w))"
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
C {sky130_fd_pr/nfet_01v8.sym} 100 -470 0 0 {name=MINV_DN
L="tcleval($::size(wd_l))"
W="tcleval($::size(wd_inv_n_w))"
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
N 120 -590 120 -650 {lab=VDD}
N 120 -440 120 -200 {lab=VSS}
N 120 -530 120 -515 {lab=DB}
N 120 -515 120 -500 {lab=DB}
N 120 -515 180 -515 {lab=DB}
C {lab_pin.sym} 180 -515 0 1 {name=l1 sig_type=std_logic lab=DB}
N 80 -560 60 -560 {lab=D}
N 60 -560 60 -515 {lab=D}
N 60 -515 60 -470 {lab=D}
N 60 -470 80 -470 {lab=D}
N 120 -560 160 -560 {lab=VDD}
C {lab_pin.sym} 160 -560 0 1 {name=l2 sig_type=std_logic lab=VDD}
N 120 -470 160 -470 {lab=VSS}
C {lab_pin.sym} 160 -470 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 60 -515 20 -515 {lab=D}
C {iopin.sym} 20 -515 0 1 {name=p1 lab=D}
C {sky130_fd_pr/pfet_01v8.sym} 360 -560 0 0 {name=MINV_WEP
L="tcleval($::size(wd_l))"
W="tcleval($::size(wd_inv_p_w))"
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
C {sky130_fd_pr/nfet_01v8.sym} 360 -470 0 0 {name=MINV_WEN
L="tcleval($::size(wd_l))"
W="tcleval($::size(wd_inv_n_w))"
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
N 380 -590 380 -650 {lab=VDD}
N 380 -440 380 -200 {lab=VSS}
N 380 -530 380 -515 {lab=WEB}
N 380 -515 380 -500 {lab=WEB}
N 380 -515 440 -515 {lab=WEB}
C {lab_pin.sym} 440 -515 0 1 {name=l4 sig_type=std_logic lab=WEB}
N 340 -560 320 -560 {lab=WE}
N 320 -560 320 -515 {lab=WE}
N 320 -515 320 -470 {lab=WE}
N 320 -470 340 -470 {lab=WE}
N 380 -560 420 -560 {lab=VDD}
C {lab_pin.sym} 420 -560 0 1 {name=l5 sig_type=std_logic lab=VDD}
N 380 -470 420 -470 {lab=VSS}
C {lab_pin.sym} 420 -470 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 320 -515 260 -515 {lab=WE}
C {iopin.sym} 260 -515 0 1 {name=p2 lab=WE}
C {sky130_fd_pr/pfet_01v8.sym} 580 -540 0 0 {name=MEN_P_DL
L="tcleval($::size(wd_l))"
W="tcleval($::size(wd_p_w))"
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
C {sky130_fd_pr/pfet_01v8.sym} 580 -460 0 0 {name=MPUSH_DL
L="tcleval($::size(wd_l))"
W="tcleval($::size(wd_p_w))"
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
C {sky130_fd_pr/nfet_01v8.sym} 580 -370 0 0 {name=MPULL_DL
L="tcleval($::size(wd_l))"
W="tcleval($::size(wd_n_w))"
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
C {sky130_fd_pr/nfet_01v8.sym} 580 -290 0 0 {name=MEN_DL
L="tcleval($::size(wd_l))"
W="tcleval($::size(wd_n_w))"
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
N 600 -590 600 -570 {lab=VDDW}
N 600 -510 600 -490 {lab=n_l}
N 600 -430 600 -415 {lab=DL}
N 600 -415 600 -400 {lab=DL}
N 600 -340 600 -320 {lab=m_l}
N 600 -260 600 -200 {lab=VSS}
N 560 -540 520 -540 {lab=WEB}
C {lab_pin.sym} 520 -540 0 0 {name=l7 sig_type=std_logic lab=WEB}
N 560 -460 520 -460 {lab=DB}
C {lab_pin.sym} 520 -460 0 0 {name=l8 sig_type=std_logic lab=DB}
N 560 -370 520 -370 {lab=DB}
C {lab_pin.sym} 520 -370 0 0 {name=l9 sig_type=std_logic lab=DB}
N 560 -290 520 -290 {lab=WE}
C {lab_pin.sym} 520 -290 0 0 {name=l10 sig_type=std_logic lab=WE}
N 600 -540 640 -540 {lab=VDD}
C {lab_pin.sym} 640 -540 0 1 {name=l11 sig_type=std_logic lab=VDD}
N 600 -460 640 -460 {lab=VDD}
C {lab_pin.sym} 640 -460 0 1 {name=l12 sig_type=std_logic lab=VDD}
N 600 -370 640 -370 {lab=VSS}
C {lab_pin.sym} 640 -370 0 1 {name=l13 sig_type=std_logic lab=VSS}
N 600 -290 640 -290 {lab=VSS}
C {lab_pin.sym} 640 -290 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -540 0 1 {name=MEN_P_DLB
L="tcleval($::size(wd_l))"
W="tcleval($::size(wd_p_w))"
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
C {sky130_fd_pr/pfet_01v8.sym} 1220 -460 0 1 {name=MPUSH_DLB
L="tcleval($::size(wd_l))"
W="tcleval($::size(wd_p_w))"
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
C {sky130_fd_pr/nfet_01v8.sym} 1220 -370 0 1 {name=MPULL_DLB
L="tcleval($::size(wd_l))"
W="tcleval($::size(wd_n_w))"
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
C {sky130_fd_pr/nfet_01v8.sym} 1220 -290 0 1 {name=MEN_DLB
L="tcleval($::size(wd_l))"
W="tcleval($::size(wd_n_w))"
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
N 1200 -590 1200 -570 {lab=VDDW}
N 1200 -510 1200 -490 {lab=n_r}
N 1200 -430 1200 -415 {lab=DLB}
N 1200 -415 1200 -400 {lab=DLB}
N 1200 -340 1200 -320 {lab=m_r}
N 1200 -260 1200 -200 {lab=VSS}
N 1240 -540 1280 -540 {lab=WEB}
C {lab_pin.sym} 1280 -540 0 1 {name=l15 sig_type=std_logic lab=WEB}
N 1240 -460 1280 -460 {lab=D}
C {lab_pin.sym} 1280 -460 0 1 {name=l16 sig_type=std_logic lab=D}
N 1240 -370 1280 -370 {lab=D}
C {lab_pin.sym} 1280 -370 0 1 {name=l17 sig_type=std_logic lab=D}
N 1240 -290 1280 -290 {lab=WE}
C {lab_pin.sym} 1280 -290 0 1 {name=l18 sig_type=std_logic lab=WE}
N 1200 -540 1160 -540 {lab=VDD}
C {lab_pin.sym} 1160 -540 0 0 {name=l19 sig_type=std_logic lab=VDD}
N 1200 -460 1160 -460 {lab=VDD}
C {lab_pin.sym} 1160 -460 0 0 {name=l20 sig_type=std_logic lab=VDD}
N 1200 -370 1160 -370 {lab=VSS}
C {lab_pin.sym} 1160 -370 0 0 {name=l21 sig_type=std_logic lab=VSS}
N 1200 -290 1160 -290 {lab=VSS}
C {lab_pin.sym} 1160 -290 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 760 -370 0 0 {name=MRST_DL
L="tcleval($::size(wd_l))"
W="tcleval($::size(wd_rst_w))"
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
N 600 -415 780 -415 {lab=DL}
N 780 -415 780 -400 {lab=DL}
N 780 -340 780 -200 {lab=VSS}
N 740 -370 700 -370 {lab=RST}
C {lab_pin.sym} 700 -370 0 0 {name=l23 sig_type=std_logic lab=RST}
N 780 -370 820 -370 {lab=VSS}
C {lab_pin.sym} 820 -370 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 780 -415 840 -415 {lab=DL}
C {iopin.sym} 840 -415 0 0 {name=p3 lab=DL}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -370 0 1 {name=MRST_DLB
L="tcleval($::size(wd_l))"
W="tcleval($::size(wd_rst_w))"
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
N 1200 -415 1020 -415 {lab=DLB}
N 1020 -415 1020 -400 {lab=DLB}
N 1020 -340 1020 -200 {lab=VSS}
N 1060 -370 1100 -370 {lab=RST}
C {lab_pin.sym} 1100 -370 0 1 {name=l25 sig_type=std_logic lab=RST}
N 1020 -370 980 -370 {lab=VSS}
C {lab_pin.sym} 980 -370 0 0 {name=l26 sig_type=std_logic lab=VSS}
N 1020 -415 960 -415 {lab=DLB}
C {iopin.sym} 960 -415 0 1 {name=p4 lab=DLB}
C {sky130_fd_pr/pfet_01v8.sym} 880 -620 0 0 {name=MHDR
L="tcleval($::size(wd_l))"
W="tcleval($::size(wd_p_w))"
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
N 600 -590 900 -590 {lab=VDDW}
N 900 -590 1200 -590 {lab=VDDW}
N 860 -620 820 -620 {lab=RST}
C {lab_pin.sym} 820 -620 0 0 {name=l27 sig_type=std_logic lab=RST}
N 900 -620 940 -620 {lab=VDD}
C {lab_pin.sym} 940 -620 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {iopin.sym} 700 -700 0 1 {name=p5 lab=RST}
N 120 -650 380 -650 {lab=VDD}
N 380 -650 900 -650 {lab=VDD}
N 900 -650 1300 -650 {lab=VDD}
C {iopin.sym} 1300 -650 0 0 {name=p6 lab=VDD}
N 120 -200 380 -200 {lab=VSS}
N 380 -200 600 -200 {lab=VSS}
N 600 -200 780 -200 {lab=VSS}
N 780 -200 1020 -200 {lab=VSS}
N 1020 -200 1200 -200 {lab=VSS}
N 1200 -200 1300 -200 {lab=VSS}
C {iopin.sym} 1300 -200 0 0 {name=p7 lab=VSS}
