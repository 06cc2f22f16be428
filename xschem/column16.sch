v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -1590 0 0 {name=p1 lab=BL0}
C {iopin.sym} 40 -1560 0 0 {name=p2 lab=BLB0}
C {iopin.sym} 40 -1530 0 0 {name=p3 lab=BL1}
C {iopin.sym} 40 -1500 0 0 {name=p4 lab=BLB1}
C {iopin.sym} 40 -1470 0 0 {name=p5 lab=DL}
C {iopin.sym} 40 -1440 0 0 {name=p6 lab=DLB}
C {iopin.sym} 40 -1410 0 0 {name=p7 lab=WL0}
C {iopin.sym} 40 -1380 0 0 {name=p8 lab=WL1}
C {iopin.sym} 40 -1350 0 0 {name=p9 lab=WL2}
C {iopin.sym} 40 -1320 0 0 {name=p10 lab=WL3}
C {iopin.sym} 40 -1290 0 0 {name=p11 lab=WL4}
C {iopin.sym} 40 -1260 0 0 {name=p12 lab=WL5}
C {iopin.sym} 40 -1230 0 0 {name=p13 lab=WL6}
C {iopin.sym} 40 -1200 0 0 {name=p14 lab=WL7}
C {iopin.sym} 40 -1170 0 0 {name=p15 lab=WL8}
C {iopin.sym} 40 -1140 0 0 {name=p16 lab=WL9}
C {iopin.sym} 40 -1110 0 0 {name=p17 lab=WL10}
C {iopin.sym} 40 -1080 0 0 {name=p18 lab=WL11}
C {iopin.sym} 40 -1050 0 0 {name=p19 lab=WL12}
C {iopin.sym} 40 -1020 0 0 {name=p20 lab=WL13}
C {iopin.sym} 40 -990 0 0 {name=p21 lab=WL14}
C {iopin.sym} 40 -960 0 0 {name=p22 lab=WL15}
C {iopin.sym} 40 -930 0 0 {name=p23 lab=BODY0}
C {iopin.sym} 40 -900 0 0 {name=p24 lab=BODY1}
C {iopin.sym} 40 -870 0 0 {name=p25 lab=BODY2}
C {iopin.sym} 40 -840 0 0 {name=p26 lab=BODY3}
C {iopin.sym} 40 -810 0 0 {name=p27 lab=BODY4}
C {iopin.sym} 40 -780 0 0 {name=p28 lab=BODY5}
C {iopin.sym} 40 -750 0 0 {name=p29 lab=BODY6}
C {iopin.sym} 40 -720 0 0 {name=p30 lab=BODY7}
C {iopin.sym} 40 -690 0 0 {name=p31 lab=BODY8}
C {iopin.sym} 40 -660 0 0 {name=p32 lab=BODY9}
C {iopin.sym} 40 -630 0 0 {name=p33 lab=BODY10}
C {iopin.sym} 40 -600 0 0 {name=p34 lab=BODY11}
C {iopin.sym} 40 -570 0 0 {name=p35 lab=BODY12}
C {iopin.sym} 40 -540 0 0 {name=p36 lab=BODY13}
C {iopin.sym} 40 -510 0 0 {name=p37 lab=BODY14}
C {iopin.sym} 40 -480 0 0 {name=p38 lab=BODY15}
C {iopin.sym} 40 -450 0 0 {name=p39 lab=WA0}
C {iopin.sym} 40 -420 0 0 {name=p40 lab=WA1}
C {iopin.sym} 40 -390 0 0 {name=p41 lab=VDDC0}
C {iopin.sym} 40 -360 0 0 {name=p42 lab=VDDC1}
C {iopin.sym} 40 -330 0 0 {name=p43 lab=RST}
C {iopin.sym} 40 -300 0 0 {name=p44 lab=A0}
C {iopin.sym} 40 -270 0 0 {name=p45 lab=A0B}
C {iopin.sym} 40 -240 0 0 {name=p46 lab=D}
C {iopin.sym} 40 -210 0 0 {name=p47 lab=WE}
C {iopin.sym} 40 -180 0 0 {name=p48 lab=SAE}
C {iopin.sym} 40 -150 0 0 {name=p49 lab=SO}
C {iopin.sym} 40 -120 0 0 {name=p50 lab=SOB}
C {iopin.sym} 40 -90 0 0 {name=p51 lab=Q}
C {iopin.sym} 40 -60 0 0 {name=p52 lab=QB}
C {iopin.sym} 40 -30 0 0 {name=p53 lab=VDD}
C {iopin.sym} 40 0 0 0 {name=p54 lab=VSS}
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
C {bitcell.sym} 1500 -300 0 0 {name=xcell0[15:1]}
C {lab_pin.sym} 1420 -360 0 0 {name=l70 sig_type=std_logic lab=BL0}
C {lab_pin.sym} 1420 -320 0 0 {name=l71 sig_type=std_logic lab=WL15,WL14,WL13,WL12,WL11,WL10,WL9,WL8,WL7,WL6,WL5,WL4,WL3,WL2,WL1}
C {lab_pin.sym} 1420 -280 0 0 {name=l72 sig_type=std_logic lab=BODY15,BODY14,BODY13,BODY12,BODY11,BODY10,BODY9,BODY8,BODY7,BODY6,BODY5,BODY4,BODY3,BODY2,BODY1}
C {lab_pin.sym} 1580 -360 0 1 {name=l73 sig_type=std_logic lab=BLB0}
C {lab_pin.sym} 1580 -320 0 1 {name=l74 sig_type=std_logic lab=VDDC0}
C {lab_pin.sym} 1580 -280 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -240 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {bitcell.sym} 1900 -300 0 0 {name=xcell1[15:0]}
C {lab_pin.sym} 1820 -360 0 0 {name=l77 sig_type=std_logic lab=BL1}
C {lab_pin.sym} 1820 -320 0 0 {name=l78 sig_type=std_logic lab=WL15,WL14,WL13,WL12,WL11,WL10,WL9,WL8,WL7,WL6,WL5,WL4,WL3,WL2,WL1,WL0}
C {lab_pin.sym} 1820 -280 0 0 {name=l79 sig_type=std_logic lab=BODY15,BODY14,BODY13,BODY12,BODY11,BODY10,BODY9,BODY8,BODY7,BODY6,BODY5,BODY4,BODY3,BODY2,BODY1,BODY0}
C {lab_pin.sym} 1980 -360 0 1 {name=l80 sig_type=std_logic lab=BLB1}
C {lab_pin.sym} 1980 -320 0 1 {name=l81 sig_type=std_logic lab=VDDC1}
C {lab_pin.sym} 1980 -280 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 -240 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {strap.sym} 1500 -50 0 0 {name=xstrap_right[15:0]}
C {lab_pin.sym} 1420 -70 0 0 {name=l84 sig_type=std_logic lab=BODY15,BODY14,BODY13,BODY12,BODY11,BODY10,BODY9,BODY8,BODY7,BODY6,BODY5,BODY4,BODY3,BODY2,BODY1,BODY0}
C {lab_pin.sym} 1580 -70 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -30 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {write_assist.sym} 1500 150 0 0 {name=xassist0}
C {lab_pin.sym} 1420 130 0 0 {name=l88 sig_type=std_logic lab=WA0}
C {lab_pin.sym} 1420 170 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 130 0 1 {name=l90 sig_type=std_logic lab=VDDC0}
C {lab_pin.sym} 1580 170 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {write_assist.sym} 1900 150 0 0 {name=xassist1}
C {lab_pin.sym} 1820 130 0 0 {name=l92 sig_type=std_logic lab=WA1}
C {lab_pin.sym} 1820 170 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 130 0 1 {name=l94 sig_type=std_logic lab=VDDC1}
C {lab_pin.sym} 1980 170 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {guard_ring.sym} 1900 -50 0 0 {name=xring}
C {lab_pin.sym} 1820 -50 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 -50 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {predischarge.sym} 2300 -300 0 0 {name=xpre[1:0]}
C {lab_pin.sym} 2220 -320 0 0 {name=l98 sig_type=std_logic lab=BL1,BL0}
C {lab_pin.sym} 2220 -280 0 0 {name=l99 sig_type=std_logic lab=RST}
C {lab_pin.sym} 2380 -320 0 1 {name=l100 sig_type=std_logic lab=BLB1,BLB0}
C {lab_pin.sym} 2380 -280 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {column_mux.sym} 2300 -50 0 0 {name=xmux}
C {lab_pin.sym} 2220 -150 0 0 {name=l102 sig_type=std_logic lab=BL0}
C {lab_pin.sym} 2220 -110 0 0 {name=l103 sig_type=std_logic lab=BLB0}
C {lab_pin.sym} 2220 -70 0 0 {name=l104 sig_type=std_logic lab=BL1}
C {lab_pin.sym} 2220 -30 0 0 {name=l105 sig_type=std_logic lab=BLB1}
C {lab_pin.sym} 2220 10 0 0 {name=l106 sig_type=std_logic lab=A0}
C {lab_pin.sym} 2220 50 0 0 {name=l107 sig_type=std_logic lab=A0B}
C {lab_pin.sym} 2380 -150 0 1 {name=l108 sig_type=std_logic lab=DL}
C {lab_pin.sym} 2380 -110 0 1 {name=l109 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 2380 10 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 50 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {write_driver.sym} 2300 200 0 0 {name=xdriver}
C {lab_pin.sym} 2220 140 0 0 {name=l112 sig_type=std_logic lab=D}
C {lab_pin.sym} 2220 180 0 0 {name=l113 sig_type=std_logic lab=WE}
C {lab_pin.sym} 2220 220 0 0 {name=l114 sig_type=std_logic lab=RST}
C {lab_pin.sym} 2380 140 0 1 {name=l115 sig_type=std_logic lab=DL}
C {lab_pin.sym} 2380 180 0 1 {name=l116 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 2380 220 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 260 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sense_amp.sym} 2300 450 0 0 {name=xsense}
C {lab_pin.sym} 2220 390 0 0 {name=l119 sig_type=std_logic lab=DL}
C {lab_pin.sym} 2220 430 0 0 {name=l120 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 2220 470 0 0 {name=l121 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 2380 390 0 1 {name=l122 sig_type=std_logic lab=SO}
C {lab_pin.sym} 2380 430 0 1 {name=l123 sig_type=std_logic lab=SOB}
C {lab_pin.sym} 2380 470 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 510 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {strap.sym} 1500 350 0 0 {name=xstrap_left[15:0]}
C {lab_pin.sym} 1420 330 0 0 {name=l126 sig_type=std_logic lab=BODY15,BODY14,BODY13,BODY12,BODY11,BODY10,BODY9,BODY8,BODY7,BODY6,BODY5,BODY4,BODY3,BODY2,BODY1,BODY0}
C {lab_pin.sym} 1580 330 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 370 0 1 {name=l129 sig_type=std_logic lab=VSS}
