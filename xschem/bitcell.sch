v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -600 0 0 {name=p1 lab=BL}
C {iopin.sym} 40 -570 0 0 {name=p2 lab=BLB}
C {iopin.sym} 40 -540 0 0 {name=p3 lab=WL}
C {iopin.sym} 40 -510 0 0 {name=p4 lab=BODY}
C {iopin.sym} 40 -480 0 0 {name=p5 lab=VDDC}
C {iopin.sym} 40 -450 0 0 {name=p6 lab=VDD}
C {iopin.sym} 40 -420 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -380 0 0 {name=MPL
L="tcleval($::size(pu_l))"
W="tcleval($::size(pu_w))"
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
C {lab_pin.sym} 420 -350 0 1 {name=l1 sig_type=std_logic lab=Q}
C {lab_pin.sym} 380 -380 0 0 {name=l2 sig_type=std_logic lab=QB}
C {lab_pin.sym} 420 -410 0 1 {name=l3 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 420 -380 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -230 0 0 {name=MNL
L="tcleval($::size(pd_l))"
W="tcleval($::size(pd_w))"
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
C {lab_pin.sym} 420 -260 0 1 {name=l5 sig_type=std_logic lab=Q}
C {lab_pin.sym} 380 -230 0 0 {name=l6 sig_type=std_logic lab=QB}
C {lab_pin.sym} 420 -200 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -230 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -380 0 1 {name=MPR
L="tcleval($::size(pu_l))"
W="tcleval($::size(pu_w))"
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
C {lab_pin.sym} 680 -350 0 0 {name=l9 sig_type=std_logic lab=QB}
C {lab_pin.sym} 720 -380 0 1 {name=l10 sig_type=std_logic lab=Q}
C {lab_pin.sym} 680 -410 0 0 {name=l11 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 680 -380 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -230 0 1 {name=MNR
L="tcleval($::size(pd_l))"
W="tcleval($::size(pd_w))"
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
C {lab_pin.sym} 680 -260 0 0 {name=l13 sig_type=std_logic lab=QB}
C {lab_pin.sym} 720 -230 0 1 {name=l14 sig_type=std_logic lab=Q}
C {lab_pin.sym} 680 -200 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 -230 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=MAL
L="tcleval($::size(ax_l))"
W="tcleval($::size(ax_w))"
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
C {lab_pin.sym} 220 -330 0 1 {name=l17 sig_type=std_logic lab=BL}
C {lab_pin.sym} 180 -300 0 0 {name=l18 sig_type=std_logic lab=WL}
C {lab_pin.sym} 220 -270 0 1 {name=l19 sig_type=std_logic lab=Q}
C {lab_pin.sym} 220 -300 0 1 {name=l20 sig_type=std_logic lab=BODY}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 1 {name=MAR
L="tcleval($::size(ax_l))"
W="tcleval($::size(ax_w))"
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
C {lab_pin.sym} 880 -330 0 0 {name=l21 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 920 -300 0 1 {name=l22 sig_type=std_logic lab=WL}
C {lab_pin.sym} 880 -270 0 0 {name=l23 sig_type=std_logic lab=QB}
C {lab_pin.sym} 880 -300 0 0 {name=l24 sig_type=std_logic lab=BODY}
