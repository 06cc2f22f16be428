v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=MPRE_BL
L="tcleval($::size(pre_l))"
W="tcleval($::size(pre_w))"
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
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 1 {name=MPRE_BLB
L="tcleval($::size(pre_l))"
W="tcleval($::size(pre_w))"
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
C {sky130_fd_pr/nfet_01v8.sym} 420 -490 0 1 {name=MEQ
L="tcleval($::size(eq_l))"
W="tcleval($::size(eq_w))"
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
N 220 -640 220 -520 {lab=BL}
N 220 -520 220 -330 {lab=BL}
N 220 -520 400 -520 {lab=BL}
N 580 -640 580 -460 {lab=BLB}
N 580 -460 580 -330 {lab=BLB}
N 400 -460 580 -460 {lab=BLB}
N 60 -580 140 -580 {lab=RST}
N 140 -580 480 -580 {lab=RST}
N 480 -580 660 -580 {lab=RST}
N 180 -300 140 -300 {lab=RST}
N 140 -300 140 -580 {lab=RST}
N 440 -490 480 -490 {lab=RST}
N 480 -490 480 -580 {lab=RST}
N 620 -300 660 -300 {lab=RST}
N 660 -300 660 -580 {lab=RST}
N 220 -270 220 -200 {lab=VSS}
N 580 -270 580 -200 {lab=VSS}
N 220 -300 260 -300 {lab=VSS}
N 260 -300 260 -200 {lab=VSS}
N 580 -300 540 -300 {lab=VSS}
N 540 -300 540 -200 {lab=VSS}
N 400 -490 340 -490 {lab=VSS}
N 340 -490 340 -200 {lab=VSS}
N 220 -200 260 -200 {lab=VSS}
N 260 -200 340 -200 {lab=VSS}
N 340 -200 540 -200 {lab=VSS}
N 540 -200 580 -200 {lab=VSS}
N 580 -200 700 -200 {lab=VSS}
C {iopin.sym} 220 -640 0 1 {name=p1 lab=BL}
C {iopin.sym} 580 -640 0 0 {name=p2 lab=BLB}
C {iopin.sym} 60 -580 0 1 {name=p3 lab=RST}
C {iopin.sym} 700 -200 0 0 {name=p4 lab=VSS}
