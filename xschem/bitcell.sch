v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 380 -390 380 -320 {lab=Q}
N 380 -320 380 -300 {lab=Q}
N 380 -300 380 -290 {lab=Q}
N 170 -320 380 -320 {lab=Q}
N 380 -300 560 -300 {lab=Q}
N 580 -420 560 -420 {lab=Q}
N 560 -420 560 -300 {lab=Q}
N 560 -300 560 -260 {lab=Q}
N 560 -260 580 -260 {lab=Q}
N 620 -390 620 -340 {lab=QB}
N 620 -340 620 -320 {lab=QB}
N 620 -320 620 -290 {lab=QB}
N 830 -320 620 -320 {lab=QB}
N 620 -340 440 -340 {lab=QB}
N 420 -420 440 -420 {lab=QB}
N 440 -420 440 -340 {lab=QB}
N 440 -340 440 -260 {lab=QB}
N 440 -260 420 -260 {lab=QB}
N 110 -320 40 -320 {lab=BL}
N 40 -320 40 -620 {lab=BL}
N 890 -320 960 -320 {lab=BLB}
N 960 -320 960 -620 {lab=BLB}
N 140 -360 140 -580 {lab=WL}
N 860 -360 860 -580 {lab=WL}
N -20 -580 140 -580 {lab=WL}
N 140 -580 860 -580 {lab=WL}
N 380 -450 380 -500 {lab=VDDC}
N 620 -450 620 -500 {lab=VDDC}
N 380 -500 620 -500 {lab=VDDC}
N 620 -500 740 -500 {lab=VDDC}
N 620 -420 740 -420 {lab=VDD}
N 380 -420 300 -420 {lab=VDD}
N 380 -230 380 -180 {lab=VSS}
N 620 -230 620 -180 {lab=VSS}
N 380 -260 300 -260 {lab=VSS}
N 300 -260 300 -180 {lab=VSS}
N 620 -260 700 -260 {lab=VSS}
N 700 -260 700 -180 {lab=VSS}
N 300 -180 380 -180 {lab=VSS}
N 380 -180 620 -180 {lab=VSS}
N 620 -180 700 -180 {lab=VSS}
N 700 -180 740 -180 {lab=VSS}
N 140 -320 140 -140 {lab=BODY}
N 860 -320 860 -140 {lab=BODY}
N -20 -140 140 -140 {lab=BODY}
N 140 -140 860 -140 {lab=BODY}
C {sky130_fd_pr/pfet_01v8.sym} 400 -420 0 1 {name=MPL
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
C {sky130_fd_pr/nfet_01v8.sym} 400 -260 0 1 {name=MNL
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
C {sky130_fd_pr/pfet_01v8.sym} 600 -420 0 0 {name=MPR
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
C {sky130_fd_pr/nfet_01v8.sym} 600 -260 0 0 {name=MNR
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
C {sky130_fd_pr/nfet_01v8.sym} 140 -340 3 1 {name=MAL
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
C {sky130_fd_pr/nfet_01v8.sym} 860 -340 1 0 {name=MAR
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
C {iopin.sym} 40 -620 0 1 {name=p1 lab=BL}
C {iopin.sym} 960 -620 0 0 {name=p2 lab=BLB}
C {iopin.sym} -20 -580 0 1 {name=p3 lab=WL}
C {iopin.sym} -20 -140 0 1 {name=p4 lab=BODY}
C {iopin.sym} 740 -500 0 0 {name=p5 lab=VDDC}
C {iopin.sym} 740 -420 0 0 {name=p6 lab=VDD}
C {iopin.sym} 740 -180 0 0 {name=p7 lab=VSS}
C {lab_pin.sym} 170 -320 0 1 {name=l1 sig_type=std_logic lab=Q}
C {lab_pin.sym} 830 -320 0 0 {name=l2 sig_type=std_logic lab=QB}
C {lab_pin.sym} 300 -420 0 0 {name=l3 sig_type=std_logic lab=VDD}
