v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cell at row 0, column 0, drawn out so that its storage nodes are the ports Q and QB} 380 -700 0 0 0.3 0.3 {}
N 780 -390 780 -320 {lab=Q}
N 780 -320 780 -300 {lab=Q}
N 780 -300 780 -290 {lab=Q}
N 570 -320 780 -320 {lab=Q}
N 780 -300 960 -300 {lab=Q}
N 980 -420 960 -420 {lab=Q}
N 960 -420 960 -300 {lab=Q}
N 960 -300 960 -260 {lab=Q}
N 960 -260 980 -260 {lab=Q}
N 1020 -390 1020 -340 {lab=QB}
N 1020 -340 1020 -320 {lab=QB}
N 1020 -320 1020 -290 {lab=QB}
N 1230 -320 1020 -320 {lab=QB}
N 1020 -340 840 -340 {lab=QB}
N 820 -420 840 -420 {lab=QB}
N 840 -420 840 -340 {lab=QB}
N 840 -340 840 -260 {lab=QB}
N 840 -260 820 -260 {lab=QB}
N 510 -320 440 -320 {lab=BL0}
N 440 -320 440 -620 {lab=BL0}
N 1290 -320 1360 -320 {lab=BLB0}
N 1360 -320 1360 -620 {lab=BLB0}
N 540 -360 540 -580 {lab=WL0}
N 1260 -360 1260 -580 {lab=WL0}
N 380 -580 540 -580 {lab=WL0}
N 540 -580 1260 -580 {lab=WL0}
N 780 -450 780 -500 {lab=VDDC0}
N 1020 -450 1020 -500 {lab=VDDC0}
N 780 -500 1020 -500 {lab=VDDC0}
N 1020 -500 1140 -500 {lab=VDDC0}
N 1020 -420 1140 -420 {lab=VDD}
N 780 -420 700 -420 {lab=VDD}
N 780 -230 780 -180 {lab=VSS}
N 1020 -230 1020 -180 {lab=VSS}
N 780 -260 700 -260 {lab=VSS}
N 700 -260 700 -180 {lab=VSS}
N 1020 -260 1100 -260 {lab=VSS}
N 1100 -260 1100 -180 {lab=VSS}
N 700 -180 780 -180 {lab=VSS}
N 780 -180 1020 -180 {lab=VSS}
N 1020 -180 1100 -180 {lab=VSS}
N 1100 -180 1140 -180 {lab=VSS}
N 540 -320 540 -140 {lab=BODY0}
N 1260 -320 1260 -140 {lab=BODY0}
N 380 -140 540 -140 {lab=BODY0}
N 540 -140 1260 -140 {lab=BODY0}
C {iopin.sym} 40 -900 0 0 {name=p1 lab=BL0}
C {iopin.sym} 40 -870 0 0 {name=p2 lab=BLB0}
C {iopin.sym} 40 -840 0 0 {name=p3 lab=BL1}
C {iopin.sym} 40 -810 0 0 {name=p4 lab=BLB1}
C {iopin.sym} 40 -780 0 0 {name=p5 lab=WL0}
C {iopin.sym} 40 -750 0 0 {name=p6 lab=WL1}
C {iopin.sym} 40 -720 0 0 {name=p7 lab=BODY0}
C {iopin.sym} 40 -690 0 0 {name=p8 lab=BODY1}
C {iopin.sym} 40 -660 0 0 {name=p9 lab=WA0}
C {iopin.sym} 40 -630 0 0 {name=p10 lab=WA1}
C {iopin.sym} 40 -600 0 0 {name=p11 lab=VDDC0}
C {iopin.sym} 40 -570 0 0 {name=p12 lab=VDDC1}
C {iopin.sym} 40 -540 0 0 {name=p13 lab=Q}
C {iopin.sym} 40 -510 0 0 {name=p14 lab=QB}
C {iopin.sym} 40 -480 0 0 {name=p15 lab=VDD}
C {iopin.sym} 40 -450 0 0 {name=p16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -420 0 1 {name=MPL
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
C {sky130_fd_pr/nfet_01v8.sym} 800 -260 0 1 {name=MNL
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
C {sky130_fd_pr/pfet_01v8.sym} 1000 -420 0 0 {name=MPR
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 -260 0 0 {name=MNR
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
C {sky130_fd_pr/nfet_01v8.sym} 540 -340 3 1 {name=MAL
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
C {sky130_fd_pr/nfet_01v8.sym} 1260 -340 1 0 {name=MAR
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
C {bitcell.sym} 1500 -300 0 0 {name=xcell01}
C {lab_pin.sym} 1420 -360 0 0 {name=l25 sig_type=std_logic lab=BL1}
C {lab_pin.sym} 1580 -360 0 1 {name=l26 sig_type=std_logic lab=BLB1}
C {lab_pin.sym} 1420 -320 0 0 {name=l27 sig_type=std_logic lab=WL0}
C {lab_pin.sym} 1420 -280 0 0 {name=l28 sig_type=std_logic lab=BODY0}
C {lab_pin.sym} 1580 -320 0 1 {name=l29 sig_type=std_logic lab=VDDC1}
C {lab_pin.sym} 1580 -280 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -240 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {bitcell.sym} 1500 -50 0 0 {name=xcell10}
C {lab_pin.sym} 1420 -110 0 0 {name=l32 sig_type=std_logic lab=BL0}
C {lab_pin.sym} 1580 -110 0 1 {name=l33 sig_type=std_logic lab=BLB0}
C {lab_pin.sym} 1420 -70 0 0 {name=l34 sig_type=std_logic lab=WL1}
C {lab_pin.sym} 1420 -30 0 0 {name=l35 sig_type=std_logic lab=BODY1}
C {lab_pin.sym} 1580 -70 0 1 {name=l36 sig_type=std_logic lab=VDDC0}
C {lab_pin.sym} 1580 -30 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 10 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {bitcell.sym} 1500 200 0 0 {name=xcell11}
C {lab_pin.sym} 1420 140 0 0 {name=l39 sig_type=std_logic lab=BL1}
C {lab_pin.sym} 1580 140 0 1 {name=l40 sig_type=std_logic lab=BLB1}
C {lab_pin.sym} 1420 180 0 0 {name=l41 sig_type=std_logic lab=WL1}
C {lab_pin.sym} 1420 220 0 0 {name=l42 sig_type=std_logic lab=BODY1}
C {lab_pin.sym} 1580 180 0 1 {name=l43 sig_type=std_logic lab=VDDC1}
C {lab_pin.sym} 1580 220 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 260 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {strap.sym} 1900 -300 0 0 {name=xstrap_right[1:0]}
C {lab_pin.sym} 1820 -320 0 0 {name=l46 sig_type=std_logic lab=BODY1,BODY0}
C {lab_pin.sym} 1980 -320 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 -280 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {write_assist.sym} 1900 -100 0 0 {name=xassist0}
C {lab_pin.sym} 1820 -120 0 0 {name=l50 sig_type=std_logic lab=WA0}
C {lab_pin.sym} 1980 -120 0 1 {name=l51 sig_type=std_logic lab=VDDC0}
C {lab_pin.sym} 1980 -80 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -80 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {write_assist.sym} 1900 50 0 0 {name=xassist1}
C {lab_pin.sym} 1820 30 0 0 {name=l54 sig_type=std_logic lab=WA1}
C {lab_pin.sym} 1980 30 0 1 {name=l55 sig_type=std_logic lab=VDDC1}
C {lab_pin.sym} 1980 70 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 70 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {guard_ring.sym} 1900 200 0 0 {name=xring}
C {lab_pin.sym} 1820 200 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 200 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 -620 0 0 {name=l60 sig_type=std_logic lab=BL0}
C {lab_pin.sym} 1360 -620 0 1 {name=l61 sig_type=std_logic lab=BLB0}
C {lab_pin.sym} 380 -580 0 0 {name=l62 sig_type=std_logic lab=WL0}
C {lab_pin.sym} 380 -140 0 0 {name=l63 sig_type=std_logic lab=BODY0}
C {lab_pin.sym} 1140 -500 0 1 {name=l64 sig_type=std_logic lab=VDDC0}
C {lab_pin.sym} 1140 -420 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 -180 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 570 -320 0 1 {name=l67 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1230 -320 0 0 {name=l68 sig_type=std_logic lab=QB}
C {lab_pin.sym} 700 -420 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {strap.sym} 2300 -300 0 0 {name=xstrap_left[1:0]}
C {lab_pin.sym} 2220 -320 0 0 {name=l70 sig_type=std_logic lab=BODY1,BODY0}
C {lab_pin.sym} 2380 -320 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 -280 0 1 {name=l73 sig_type=std_logic lab=VSS}
