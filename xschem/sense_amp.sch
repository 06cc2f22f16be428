v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -560 0 0 {name=MSAEB_P
L="tcleval($::size(sa_l))"
W="tcleval($::size(sa_out_p_w))"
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
C {sky130_fd_pr/nfet_01v8.sym} -100 -470 0 0 {name=MSAEB_N
L="tcleval($::size(sa_l))"
W="tcleval($::size(sa_out_n_w))"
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
N -120 -560 -140 -560 {lab=SAE}
N -140 -560 -140 -515 {lab=SAE}
N -140 -515 -140 -470 {lab=SAE}
N -140 -470 -120 -470 {lab=SAE}
N -140 -515 -200 -515 {lab=SAE}
C {iopin.sym} -200 -515 0 1 {name=p1 lab=SAE}
N -80 -590 -80 -620 {lab=VDD}
C {lab_pin.sym} -80 -620 0 1 {name=l1 sig_type=std_logic lab=VDD}
N -80 -560 -50 -560 {lab=VDD}
C {lab_pin.sym} -50 -560 0 1 {name=l2 sig_type=std_logic lab=VDD}
N -80 -440 -80 -410 {lab=VSS}
C {lab_pin.sym} -80 -410 0 1 {name=l3 sig_type=std_logic lab=VSS}
N -80 -470 -50 -470 {lab=VSS}
C {lab_pin.sym} -50 -470 0 1 {name=l4 sig_type=std_logic lab=VSS}
N -80 -530 -80 -515 {lab=SAEB}
N -80 -515 -80 -500 {lab=SAEB}
N -80 -515 0 -515 {lab=SAEB}
N 0 -860 0 -515 {lab=SAEB}
N 0 -515 0 -310 {lab=SAEB}
N 0 -860 600 -860 {lab=SAEB}
C {sky130_fd_pr/pfet_01v8.sym} 620 -860 0 0 {name=MTAIL
L="tcleval($::size(sa_l))"
W="tcleval($::size(sa_tail_w))"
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
N 640 -890 640 -920 {lab=VDD}
C {lab_pin.sym} 640 -920 0 1 {name=l5 sig_type=std_logic lab=VDD}
N 640 -860 670 -860 {lab=VDD}
C {lab_pin.sym} 670 -860 0 1 {name=l6 sig_type=std_logic lab=VDD}
N 640 -830 640 -800 {lab=tail}
N 520 -800 640 -800 {lab=tail}
N 640 -800 720 -800 {lab=tail}
N 720 -800 780 -800 {lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 760 -900 0 0 {name=MDUM_IN
L="tcleval($::size(sa_in_l))"
W="tcleval($::size(sa_in_w))"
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
N 780 -870 780 -800 {lab=tail}
N 780 -930 780 -950 {lab=VDD}
C {lab_pin.sym} 780 -950 0 1 {name=l7 sig_type=std_logic lab=VDD}
N 740 -900 720 -900 {lab=VDD}
C {lab_pin.sym} 720 -900 0 0 {name=l8 sig_type=std_logic lab=VDD}
N 780 -900 810 -900 {lab=VDD}
C {lab_pin.sym} 810 -900 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -760 0 0 {name=MIN_L
L="tcleval($::size(sa_in_l))"
W="tcleval($::size(sa_in_w))"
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
C {sky130_fd_pr/pfet_01v8.sym} 740 -760 0 1 {name=MIN_R
L="tcleval($::size(sa_in_l))"
W="tcleval($::size(sa_in_w))"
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
N 520 -790 520 -800 {lab=tail}
N 720 -790 720 -800 {lab=tail}
N 520 -760 550 -760 {lab=VDD}
C {lab_pin.sym} 550 -760 0 1 {name=l10 sig_type=std_logic lab=VDD}
N 720 -760 690 -760 {lab=VDD}
C {lab_pin.sym} 690 -760 0 0 {name=l11 sig_type=std_logic lab=VDD}
N 480 -760 420 -760 {lab=DL}
C {iopin.sym} 420 -760 0 1 {name=p2 lab=DL}
N 760 -760 820 -760 {lab=DLB}
C {iopin.sym} 820 -760 0 0 {name=p3 lab=DLB}
C {sky130_fd_pr/pfet_01v8.sym} 500 -660 0 0 {name=MLATP_L
L="tcleval($::size(sa_l))"
W="tcleval($::size(sa_latch_p_w))"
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
C {sky130_fd_pr/pfet_01v8.sym} 740 -660 0 1 {name=MLATP_R
L="tcleval($::size(sa_l))"
W="tcleval($::size(sa_latch_p_w))"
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
C {sky130_fd_pr/nfet_01v8.sym} 500 -540 0 0 {name=MLATN_L
L="tcleval($::size(sa_l))"
W="tcleval($::size(sa_latch_n_w))"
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
C {sky130_fd_pr/nfet_01v8.sym} 740 -540 0 1 {name=MLATN_R
L="tcleval($::size(sa_l))"
W="tcleval($::size(sa_latch_n_w))"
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
N 520 -660 550 -660 {lab=VDD}
C {lab_pin.sym} 550 -660 0 1 {name=l12 sig_type=std_logic lab=VDD}
N 720 -660 690 -660 {lab=VDD}
C {lab_pin.sym} 690 -660 0 0 {name=l13 sig_type=std_logic lab=VDD}
N 520 -540 550 -540 {lab=VSS}
C {lab_pin.sym} 550 -540 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 720 -540 690 -540 {lab=VSS}
C {lab_pin.sym} 690 -540 0 0 {name=l15 sig_type=std_logic lab=VSS}
N 520 -510 520 -480 {lab=VSS}
C {lab_pin.sym} 520 -480 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 720 -510 720 -480 {lab=VSS}
C {lab_pin.sym} 720 -480 0 0 {name=l17 sig_type=std_logic lab=VSS}
N 520 -730 520 -710 {lab=mid_l}
N 520 -710 520 -690 {lab=mid_l}
N 720 -730 720 -710 {lab=mid_r}
N 720 -710 720 -690 {lab=mid_r}
N 520 -630 520 -590 {lab=latch_l}
N 520 -590 520 -580 {lab=latch_l}
N 520 -580 520 -570 {lab=latch_l}
N 720 -630 720 -600 {lab=latch_r}
N 720 -600 720 -580 {lab=latch_r}
N 720 -580 720 -570 {lab=latch_r}
N 480 -660 460 -660 {lab=latch_r}
N 460 -660 460 -600 {lab=latch_r}
N 460 -600 460 -560 {lab=latch_r}
N 460 -560 460 -540 {lab=latch_r}
N 460 -540 480 -540 {lab=latch_r}
N 760 -660 780 -660 {lab=latch_l}
N 780 -660 780 -590 {lab=latch_l}
N 780 -590 780 -560 {lab=latch_l}
N 780 -560 780 -540 {lab=latch_l}
N 780 -540 760 -540 {lab=latch_l}
N 520 -590 580 -590 {lab=latch_l}
N 580 -590 780 -590 {lab=latch_l}
N 720 -600 660 -600 {lab=latch_r}
N 660 -600 460 -600 {lab=latch_r}
C {sky130_fd_pr/pfet_01v8.sym} 340 -800 0 0 {name=MDUM_LATP_L
L="tcleval($::size(sa_l))"
W="tcleval($::size(sa_latch_p_w))"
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
N 360 -830 360 -850 {lab=VDD}
C {lab_pin.sym} 360 -850 0 1 {name=l18 sig_type=std_logic lab=VDD}
N 320 -800 300 -800 {lab=VDD}
C {lab_pin.sym} 300 -800 0 0 {name=l19 sig_type=std_logic lab=VDD}
N 360 -800 390 -800 {lab=VDD}
C {lab_pin.sym} 390 -800 0 1 {name=l20 sig_type=std_logic lab=VDD}
N 360 -770 360 -710 {lab=mid_l}
C {sky130_fd_pr/pfet_01v8.sym} 900 -800 0 1 {name=MDUM_LATP_R
L="tcleval($::size(sa_l))"
W="tcleval($::size(sa_latch_p_w))"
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
N 880 -830 880 -850 {lab=VDD}
C {lab_pin.sym} 880 -850 0 0 {name=l21 sig_type=std_logic lab=VDD}
N 920 -800 940 -800 {lab=VDD}
C {lab_pin.sym} 940 -800 0 1 {name=l22 sig_type=std_logic lab=VDD}
N 880 -800 850 -800 {lab=VDD}
C {lab_pin.sym} 850 -800 0 0 {name=l23 sig_type=std_logic lab=VDD}
N 880 -770 880 -710 {lab=mid_r}
C {sky130_fd_pr/nfet_01v8.sym} 560 -400 0 0 {name=MDUM_LATN_L
L="tcleval($::size(sa_l))"
W="tcleval($::size(sa_latch_n_w))"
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
N 580 -430 580 -590 {lab=latch_l}
N 580 -370 580 -350 {lab=VSS}
C {lab_pin.sym} 580 -350 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 540 -400 520 -400 {lab=VSS}
C {lab_pin.sym} 520 -400 0 0 {name=l25 sig_type=std_logic lab=VSS}
N 580 -400 610 -400 {lab=VSS}
C {lab_pin.sym} 610 -400 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 -400 0 1 {name=MDUM_LATN_R
L="tcleval($::size(sa_l))"
W="tcleval($::size(sa_latch_n_w))"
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
N 660 -430 660 -600 {lab=latch_r}
N 660 -370 660 -350 {lab=VSS}
C {lab_pin.sym} 660 -350 0 0 {name=l27 sig_type=std_logic lab=VSS}
N 700 -400 720 -400 {lab=VSS}
C {lab_pin.sym} 720 -400 0 1 {name=l28 sig_type=std_logic lab=VSS}
N 660 -400 630 -400 {lab=VSS}
C {lab_pin.sym} 630 -400 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 280 -400 0 0 {name=MRST_MID_L
L="tcleval($::size(sa_l))"
W="tcleval($::size(sa_rst_w))"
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
C {sky130_fd_pr/nfet_01v8.sym} 420 -400 0 0 {name=MRST_L
L="tcleval($::size(sa_l))"
W="tcleval($::size(sa_rst_w))"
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
C {sky130_fd_pr/nfet_01v8.sym} 820 -400 0 1 {name=MRST_R
L="tcleval($::size(sa_l))"
W="tcleval($::size(sa_rst_w))"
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
C {sky130_fd_pr/nfet_01v8.sym} 960 -400 0 1 {name=MRST_MID_R
L="tcleval($::size(sa_l))"
W="tcleval($::size(sa_rst_w))"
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
N 300 -430 300 -710 {lab=mid_l}
N 300 -710 360 -710 {lab=mid_l}
N 360 -710 520 -710 {lab=mid_l}
N 440 -430 440 -580 {lab=latch_l}
N 440 -580 520 -580 {lab=latch_l}
N 800 -430 800 -580 {lab=latch_r}
N 800 -580 720 -580 {lab=latch_r}
N 940 -430 940 -710 {lab=mid_r}
N 940 -710 880 -710 {lab=mid_r}
N 880 -710 720 -710 {lab=mid_r}
N 300 -370 300 -350 {lab=VSS}
C {lab_pin.sym} 300 -350 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 300 -400 330 -400 {lab=VSS}
C {lab_pin.sym} 330 -400 0 1 {name=l31 sig_type=std_logic lab=VSS}
N 440 -370 440 -350 {lab=VSS}
C {lab_pin.sym} 440 -350 0 1 {name=l32 sig_type=std_logic lab=VSS}
N 440 -400 470 -400 {lab=VSS}
C {lab_pin.sym} 470 -400 0 1 {name=l33 sig_type=std_logic lab=VSS}
N 800 -370 800 -350 {lab=VSS}
C {lab_pin.sym} 800 -350 0 0 {name=l34 sig_type=std_logic lab=VSS}
N 800 -400 770 -400 {lab=VSS}
C {lab_pin.sym} 770 -400 0 0 {name=l35 sig_type=std_logic lab=VSS}
N 940 -370 940 -350 {lab=VSS}
C {lab_pin.sym} 940 -350 0 0 {name=l36 sig_type=std_logic lab=VSS}
N 940 -400 910 -400 {lab=VSS}
C {lab_pin.sym} 910 -400 0 0 {name=l37 sig_type=std_logic lab=VSS}
N 260 -400 240 -400 {lab=SAEB}
N 240 -400 240 -310 {lab=SAEB}
N 400 -400 380 -400 {lab=SAEB}
N 380 -400 380 -310 {lab=SAEB}
N 840 -400 860 -400 {lab=SAEB}
N 860 -400 860 -310 {lab=SAEB}
N 980 -400 1000 -400 {lab=SAEB}
N 1000 -400 1000 -310 {lab=SAEB}
N 0 -310 240 -310 {lab=SAEB}
N 240 -310 380 -310 {lab=SAEB}
N 380 -310 860 -310 {lab=SAEB}
N 860 -310 1000 -310 {lab=SAEB}
C {sky130_fd_pr/pfet_01v8.sym} 140 -600 0 1 {name=MSOB_P
L="tcleval($::size(sa_l))"
W="tcleval($::size(sa_out_p_w))"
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
C {sky130_fd_pr/nfet_01v8.sym} 140 -500 0 1 {name=MSOB_N
L="tcleval($::size(sa_l))"
W="tcleval($::size(sa_out_n_w))"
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
N 120 -630 120 -650 {lab=VDD}
C {lab_pin.sym} 120 -650 0 0 {name=l38 sig_type=std_logic lab=VDD}
N 120 -600 90 -600 {lab=VDD}
C {lab_pin.sym} 90 -600 0 0 {name=l39 sig_type=std_logic lab=VDD}
N 120 -470 120 -450 {lab=VSS}
C {lab_pin.sym} 120 -450 0 0 {name=l40 sig_type=std_logic lab=VSS}
N 120 -500 90 -500 {lab=VSS}
C {lab_pin.sym} 90 -500 0 0 {name=l41 sig_type=std_logic lab=VSS}
N 120 -570 120 -550 {lab=SOB}
N 120 -550 120 -530 {lab=SOB}
N 120 -550 60 -550 {lab=SOB}
C {iopin.sym} 60 -550 0 1 {name=p4 lab=SOB}
N 160 -600 180 -600 {lab=latch_r}
N 180 -600 180 -560 {lab=latch_r}
N 180 -560 180 -500 {lab=latch_r}
N 180 -500 160 -500 {lab=latch_r}
N 460 -560 180 -560 {lab=latch_r}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -600 0 0 {name=MSO_P
L="tcleval($::size(sa_l))"
W="tcleval($::size(sa_out_p_w))"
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
C {sky130_fd_pr/nfet_01v8.sym} 1100 -500 0 0 {name=MSO_N
L="tcleval($::size(sa_l))"
W="tcleval($::size(sa_out_n_w))"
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
N 1120 -630 1120 -650 {lab=VDD}
C {lab_pin.sym} 1120 -650 0 1 {name=l42 sig_type=std_logic lab=VDD}
N 1120 -600 1150 -600 {lab=VDD}
C {lab_pin.sym} 1150 -600 0 1 {name=l43 sig_type=std_logic lab=VDD}
N 1120 -470 1120 -450 {lab=VSS}
C {lab_pin.sym} 1120 -450 0 1 {name=l44 sig_type=std_logic lab=VSS}
N 1120 -500 1150 -500 {lab=VSS}
C {lab_pin.sym} 1150 -500 0 1 {name=l45 sig_type=std_logic lab=VSS}
N 1120 -570 1120 -550 {lab=SO}
N 1120 -550 1120 -530 {lab=SO}
N 1120 -550 1180 -550 {lab=SO}
C {iopin.sym} 1180 -550 0 0 {name=p5 lab=SO}
N 1080 -600 1060 -600 {lab=latch_l}
N 1060 -600 1060 -560 {lab=latch_l}
N 1060 -560 1060 -500 {lab=latch_l}
N 1060 -500 1080 -500 {lab=latch_l}
N 780 -560 1060 -560 {lab=latch_l}
C {iopin.sym} 1300 -920 0 0 {name=p6 lab=VDD}
C {iopin.sym} 1300 -280 0 0 {name=p7 lab=VSS}
