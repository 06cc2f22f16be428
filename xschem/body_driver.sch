v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -560 0 0 {name=MINV_P
L="tcleval($::size(bd_l))"
W="tcleval($::size(bd_inv_p_w))"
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
C {sky130_fd_pr/nfet_01v8.sym} 200 -440 0 0 {name=MINV_N
L="tcleval($::size(bd_l))"
W="tcleval($::size(bd_inv_n_w))"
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
N 220 -590 220 -660 {lab=VDD}
N 220 -530 220 -500 {lab=SELB}
N 220 -500 220 -470 {lab=SELB}
N 220 -410 220 -300 {lab=VSS}
N 180 -560 140 -560 {lab=SEL}
N 140 -560 140 -500 {lab=SEL}
N 140 -500 140 -440 {lab=SEL}
N 140 -440 180 -440 {lab=SEL}
N 60 -500 140 -500 {lab=SEL}
N 220 -560 260 -560 {lab=VDD}
C {lab_pin.sym} 260 -560 0 1 {name=l1 sig_type=std_logic lab=VDD}
N 220 -440 260 -440 {lab=VSS}
C {lab_pin.sym} 260 -440 0 1 {name=l2 sig_type=std_logic lab=VSS}
N 220 -500 300 -500 {lab=SELB}
N 300 -500 380 -500 {lab=SELB}
C {lab_pin.sym} 300 -500 3 0 {name=l6 sig_type=std_logic lab=SELB}
N 380 -500 380 -410 {lab=SELB}
N 380 -410 460 -410 {lab=SELB}
C {sky130_fd_pr/nfet_01v8.sym} 480 -560 0 0 {name=MPASS
L="tcleval($::size(bd_l))"
W="tcleval($::size(bd_pass_w))"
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
C {sky130_fd_pr/nfet_01v8.sym} 480 -410 0 0 {name=MCLAMP
L="tcleval($::size(bd_l))"
W="tcleval($::size(bd_clamp_w))"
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
N 500 -590 500 -720 {lab=VBB}
N 500 -530 500 -485 {lab=BODY}
N 500 -485 500 -440 {lab=BODY}
N 500 -485 620 -485 {lab=BODY}
N 500 -380 500 -300 {lab=VSS}
N 460 -560 420 -560 {lab=SEL}
C {lab_pin.sym} 420 -560 0 0 {name=l3 sig_type=std_logic lab=SEL}
N 500 -560 540 -560 {lab=VSS}
C {lab_pin.sym} 540 -560 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 500 -410 540 -410 {lab=VSS}
C {lab_pin.sym} 540 -410 0 1 {name=l5 sig_type=std_logic lab=VSS}
N 60 -660 220 -660 {lab=VDD}
N 60 -720 500 -720 {lab=VBB}
N 60 -300 220 -300 {lab=VSS}
N 220 -300 500 -300 {lab=VSS}
C {iopin.sym} 60 -500 0 1 {name=p1 lab=SEL}
C {iopin.sym} 620 -485 0 0 {name=p2 lab=BODY}
C {iopin.sym} 60 -720 0 1 {name=p3 lab=VBB}
C {iopin.sym} 60 -660 0 1 {name=p4 lab=VDD}
C {iopin.sym} 60 -300 0 1 {name=p5 lab=VSS}
