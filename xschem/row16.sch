v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -2220 0 0 {name=p1 lab=BL0}
C {iopin.sym} 40 -2190 0 0 {name=p2 lab=BLB0}
C {iopin.sym} 40 -2160 0 0 {name=p3 lab=BL1}
C {iopin.sym} 40 -2130 0 0 {name=p4 lab=BLB1}
C {iopin.sym} 40 -2100 0 0 {name=p5 lab=BL2}
C {iopin.sym} 40 -2070 0 0 {name=p6 lab=BLB2}
C {iopin.sym} 40 -2040 0 0 {name=p7 lab=BL3}
C {iopin.sym} 40 -2010 0 0 {name=p8 lab=BLB3}
C {iopin.sym} 40 -1980 0 0 {name=p9 lab=BL4}
C {iopin.sym} 40 -1950 0 0 {name=p10 lab=BLB4}
C {iopin.sym} 40 -1920 0 0 {name=p11 lab=BL5}
C {iopin.sym} 40 -1890 0 0 {name=p12 lab=BLB5}
C {iopin.sym} 40 -1860 0 0 {name=p13 lab=BL6}
C {iopin.sym} 40 -1830 0 0 {name=p14 lab=BLB6}
C {iopin.sym} 40 -1800 0 0 {name=p15 lab=BL7}
C {iopin.sym} 40 -1770 0 0 {name=p16 lab=BLB7}
C {iopin.sym} 40 -1740 0 0 {name=p17 lab=BL8}
C {iopin.sym} 40 -1710 0 0 {name=p18 lab=BLB8}
C {iopin.sym} 40 -1680 0 0 {name=p19 lab=BL9}
C {iopin.sym} 40 -1650 0 0 {name=p20 lab=BLB9}
C {iopin.sym} 40 -1620 0 0 {name=p21 lab=BL10}
C {iopin.sym} 40 -1590 0 0 {name=p22 lab=BLB10}
C {iopin.sym} 40 -1560 0 0 {name=p23 lab=BL11}
C {iopin.sym} 40 -1530 0 0 {name=p24 lab=BLB11}
C {iopin.sym} 40 -1500 0 0 {name=p25 lab=BL12}
C {iopin.sym} 40 -1470 0 0 {name=p26 lab=BLB12}
C {iopin.sym} 40 -1440 0 0 {name=p27 lab=BL13}
C {iopin.sym} 40 -1410 0 0 {name=p28 lab=BLB13}
C {iopin.sym} 40 -1380 0 0 {name=p29 lab=BL14}
C {iopin.sym} 40 -1350 0 0 {name=p30 lab=BLB14}
C {iopin.sym} 40 -1320 0 0 {name=p31 lab=BL15}
C {iopin.sym} 40 -1290 0 0 {name=p32 lab=BLB15}
C {iopin.sym} 40 -1260 0 0 {name=p33 lab=WL0}
C {iopin.sym} 40 -1230 0 0 {name=p34 lab=WL1}
C {iopin.sym} 40 -1200 0 0 {name=p35 lab=SEL0}
C {iopin.sym} 40 -1170 0 0 {name=p36 lab=SEL1}
C {iopin.sym} 40 -1140 0 0 {name=p37 lab=VBB}
C {iopin.sym} 40 -1110 0 0 {name=p38 lab=BODY0}
C {iopin.sym} 40 -1080 0 0 {name=p39 lab=BODY1}
C {iopin.sym} 40 -1050 0 0 {name=p40 lab=WA0}
C {iopin.sym} 40 -1020 0 0 {name=p41 lab=WA1}
C {iopin.sym} 40 -990 0 0 {name=p42 lab=WA2}
C {iopin.sym} 40 -960 0 0 {name=p43 lab=WA3}
C {iopin.sym} 40 -930 0 0 {name=p44 lab=WA4}
C {iopin.sym} 40 -900 0 0 {name=p45 lab=WA5}
C {iopin.sym} 40 -870 0 0 {name=p46 lab=WA6}
C {iopin.sym} 40 -840 0 0 {name=p47 lab=WA7}
C {iopin.sym} 40 -810 0 0 {name=p48 lab=WA8}
C {iopin.sym} 40 -780 0 0 {name=p49 lab=WA9}
C {iopin.sym} 40 -750 0 0 {name=p50 lab=WA10}
C {iopin.sym} 40 -720 0 0 {name=p51 lab=WA11}
C {iopin.sym} 40 -690 0 0 {name=p52 lab=WA12}
C {iopin.sym} 40 -660 0 0 {name=p53 lab=WA13}
C {iopin.sym} 40 -630 0 0 {name=p54 lab=WA14}
C {iopin.sym} 40 -600 0 0 {name=p55 lab=WA15}
C {iopin.sym} 40 -570 0 0 {name=p56 lab=VDDC0}
C {iopin.sym} 40 -540 0 0 {name=p57 lab=VDDC1}
C {iopin.sym} 40 -510 0 0 {name=p58 lab=VDDC2}
C {iopin.sym} 40 -480 0 0 {name=p59 lab=VDDC3}
C {iopin.sym} 40 -450 0 0 {name=p60 lab=VDDC4}
C {iopin.sym} 40 -420 0 0 {name=p61 lab=VDDC5}
C {iopin.sym} 40 -390 0 0 {name=p62 lab=VDDC6}
C {iopin.sym} 40 -360 0 0 {name=p63 lab=VDDC7}
C {iopin.sym} 40 -330 0 0 {name=p64 lab=VDDC8}
C {iopin.sym} 40 -300 0 0 {name=p65 lab=VDDC9}
C {iopin.sym} 40 -270 0 0 {name=p66 lab=VDDC10}
C {iopin.sym} 40 -240 0 0 {name=p67 lab=VDDC11}
C {iopin.sym} 40 -210 0 0 {name=p68 lab=VDDC12}
C {iopin.sym} 40 -180 0 0 {name=p69 lab=VDDC13}
C {iopin.sym} 40 -150 0 0 {name=p70 lab=VDDC14}
C {iopin.sym} 40 -120 0 0 {name=p71 lab=VDDC15}
C {iopin.sym} 40 -90 0 0 {name=p72 lab=Q}
C {iopin.sym} 40 -60 0 0 {name=p73 lab=QB}
C {iopin.sym} 40 -30 0 0 {name=p74 lab=VDD}
C {iopin.sym} 40 0 0 0 {name=p75 lab=VSS}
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
C {bitcell.sym} 1500 -300 0 0 {name=xrow0[15:1]}
C {lab_pin.sym} 1420 -360 0 0 {name=l70 sig_type=std_logic lab=BL15,BL14,BL13,BL12,BL11,BL10,BL9,BL8,BL7,BL6,BL5,BL4,BL3,BL2,BL1}
C {lab_pin.sym} 1420 -320 0 0 {name=l71 sig_type=std_logic lab=WL0}
C {lab_pin.sym} 1420 -280 0 0 {name=l72 sig_type=std_logic lab=BODY0}
C {lab_pin.sym} 1580 -360 0 1 {name=l73 sig_type=std_logic lab=BLB15,BLB14,BLB13,BLB12,BLB11,BLB10,BLB9,BLB8,BLB7,BLB6,BLB5,BLB4,BLB3,BLB2,BLB1}
C {lab_pin.sym} 1580 -320 0 1 {name=l74 sig_type=std_logic lab=VDDC15,VDDC14,VDDC13,VDDC12,VDDC11,VDDC10,VDDC9,VDDC8,VDDC7,VDDC6,VDDC5,VDDC4,VDDC3,VDDC2,VDDC1}
C {lab_pin.sym} 1580 -280 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -240 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {bitcell.sym} 1900 -300 0 0 {name=xrow1[15:0]}
C {lab_pin.sym} 1820 -360 0 0 {name=l77 sig_type=std_logic lab=BL15,BL14,BL13,BL12,BL11,BL10,BL9,BL8,BL7,BL6,BL5,BL4,BL3,BL2,BL1,BL0}
C {lab_pin.sym} 1820 -320 0 0 {name=l78 sig_type=std_logic lab=WL1}
C {lab_pin.sym} 1820 -280 0 0 {name=l79 sig_type=std_logic lab=BODY1}
C {lab_pin.sym} 1980 -360 0 1 {name=l80 sig_type=std_logic lab=BLB15,BLB14,BLB13,BLB12,BLB11,BLB10,BLB9,BLB8,BLB7,BLB6,BLB5,BLB4,BLB3,BLB2,BLB1,BLB0}
C {lab_pin.sym} 1980 -320 0 1 {name=l81 sig_type=std_logic lab=VDDC15,VDDC14,VDDC13,VDDC12,VDDC11,VDDC10,VDDC9,VDDC8,VDDC7,VDDC6,VDDC5,VDDC4,VDDC3,VDDC2,VDDC1,VDDC0}
C {lab_pin.sym} 1980 -280 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 -240 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {strap.sym} 1500 -50 0 0 {name=xstrap[9:0]}
C {lab_pin.sym} 1420 -70 0 0 {name=l84 sig_type=std_logic lab=BODY1,BODY0,BODY1,BODY0,BODY1,BODY0,BODY1,BODY0,BODY1,BODY0}
C {lab_pin.sym} 1580 -70 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -30 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {guard_ring.sym} 1900 -50 0 0 {name=xring}
C {lab_pin.sym} 1820 -50 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 -50 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {write_assist.sym} 1500 150 0 0 {name=xassist[15:0]}
C {lab_pin.sym} 1420 130 0 0 {name=l90 sig_type=std_logic lab=WA15,WA14,WA13,WA12,WA11,WA10,WA9,WA8,WA7,WA6,WA5,WA4,WA3,WA2,WA1,WA0}
C {lab_pin.sym} 1420 170 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 130 0 1 {name=l92 sig_type=std_logic lab=VDDC15,VDDC14,VDDC13,VDDC12,VDDC11,VDDC10,VDDC9,VDDC8,VDDC7,VDDC6,VDDC5,VDDC4,VDDC3,VDDC2,VDDC1,VDDC0}
C {lab_pin.sym} 1580 170 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {body_driver.sym} 2300 -300 0 0 {name=xdriver0}
C {lab_pin.sym} 2220 -340 0 0 {name=l94 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 2220 -300 0 0 {name=l95 sig_type=std_logic lab=VBB}
C {lab_pin.sym} 2380 -340 0 1 {name=l96 sig_type=std_logic lab=BODY0}
C {lab_pin.sym} 2380 -300 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 -260 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {body_driver.sym} 2300 -50 0 0 {name=xdriver1}
C {lab_pin.sym} 2220 -90 0 0 {name=l99 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 2220 -50 0 0 {name=l100 sig_type=std_logic lab=VBB}
C {lab_pin.sym} 2380 -90 0 1 {name=l101 sig_type=std_logic lab=BODY1}
C {lab_pin.sym} 2380 -50 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 -10 0 1 {name=l103 sig_type=std_logic lab=VSS}
