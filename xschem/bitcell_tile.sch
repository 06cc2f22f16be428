v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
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
T {cell at row 0, column 0, drawn out so that its storage nodes are the ports Q and QB} 400 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -380 0 0 {name=MPL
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
C {lab_pin.sym} 620 -350 0 1 {name=l1 sig_type=std_logic lab=Q}
C {lab_pin.sym} 580 -380 0 0 {name=l2 sig_type=std_logic lab=QB}
C {lab_pin.sym} 620 -410 0 1 {name=l3 sig_type=std_logic lab=VDDC0}
C {lab_pin.sym} 620 -380 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -230 0 0 {name=MNL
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
C {lab_pin.sym} 620 -260 0 1 {name=l5 sig_type=std_logic lab=Q}
C {lab_pin.sym} 580 -230 0 0 {name=l6 sig_type=std_logic lab=QB}
C {lab_pin.sym} 620 -200 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -230 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -380 0 1 {name=MPR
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
C {lab_pin.sym} 880 -350 0 0 {name=l9 sig_type=std_logic lab=QB}
C {lab_pin.sym} 920 -380 0 1 {name=l10 sig_type=std_logic lab=Q}
C {lab_pin.sym} 880 -410 0 0 {name=l11 sig_type=std_logic lab=VDDC0}
C {lab_pin.sym} 880 -380 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -230 0 1 {name=MNR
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
C {lab_pin.sym} 880 -260 0 0 {name=l13 sig_type=std_logic lab=QB}
C {lab_pin.sym} 920 -230 0 1 {name=l14 sig_type=std_logic lab=Q}
C {lab_pin.sym} 880 -200 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -230 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=MAL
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
C {lab_pin.sym} 420 -330 0 1 {name=l17 sig_type=std_logic lab=BL0}
C {lab_pin.sym} 380 -300 0 0 {name=l18 sig_type=std_logic lab=WL0}
C {lab_pin.sym} 420 -270 0 1 {name=l19 sig_type=std_logic lab=Q}
C {lab_pin.sym} 420 -300 0 1 {name=l20 sig_type=std_logic lab=BODY0}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -300 0 1 {name=MAR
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
C {lab_pin.sym} 1080 -330 0 0 {name=l21 sig_type=std_logic lab=BLB0}
C {lab_pin.sym} 1120 -300 0 1 {name=l22 sig_type=std_logic lab=WL0}
C {lab_pin.sym} 1080 -270 0 0 {name=l23 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1080 -300 0 0 {name=l24 sig_type=std_logic lab=BODY0}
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
C {strap.sym} 1900 -300 0 0 {name=xstrap}
C {lab_pin.sym} 1820 -320 0 0 {name=l46 sig_type=std_logic lab=BODY0}
C {lab_pin.sym} 1820 -280 0 0 {name=l47 sig_type=std_logic lab=BODY1}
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
