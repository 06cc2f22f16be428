v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 320 -430 320 -470 {lab=VDD}
N 540 -430 540 -470 {lab=VDD}
N 320 -400 440 -400 {lab=VDD}
N 440 -400 440 -470 {lab=VDD}
N 540 -400 660 -400 {lab=VDD}
N 660 -400 660 -470 {lab=VDD}
N 320 -470 440 -470 {lab=VDD}
N 440 -470 540 -470 {lab=VDD}
N 540 -470 660 -470 {lab=VDD}
N 660 -470 700 -470 {lab=VDD}
N 320 -370 320 -340 {lab=VDDC}
N 540 -370 540 -340 {lab=VDDC}
N 320 -290 320 -340 {lab=VDDC}
N 500 -400 470 -400 {lab=VDDC}
N 470 -400 470 -340 {lab=VDDC}
N 320 -340 470 -340 {lab=VDDC}
N 470 -340 540 -340 {lab=VDDC}
N 540 -340 700 -340 {lab=VDDC}
N 280 -400 240 -400 {lab=WA}
N 240 -400 240 -330 {lab=WA}
N 240 -330 240 -260 {lab=WA}
N 240 -260 280 -260 {lab=WA}
N 160 -330 240 -330 {lab=WA}
N 320 -230 320 -180 {lab=VSS}
N 320 -260 440 -260 {lab=VSS}
N 440 -260 440 -180 {lab=VSS}
N 320 -180 440 -180 {lab=VSS}
N 440 -180 700 -180 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MHDR
L="tcleval($::size(wa_hdr_l))"
W="tcleval($::size(wa_hdr_w))"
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
C {sky130_fd_pr/pfet_01v8.sym} 520 -400 0 0 {name=MCLAMP
L="tcleval($::size(wa_clamp_l))"
W="tcleval($::size(wa_clamp_w))"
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
C {sky130_fd_pr/nfet_01v8.sym} 300 -260 0 0 {name=MPULL
L="tcleval($::size(wa_pull_l))"
W="tcleval($::size(wa_pull_w))"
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
C {iopin.sym} 160 -330 0 1 {name=p1 lab=WA}
C {iopin.sym} 700 -340 0 0 {name=p2 lab=VDDC}
C {iopin.sym} 700 -470 0 0 {name=p3 lab=VDD}
C {iopin.sym} 700 -180 0 0 {name=p4 lab=VSS}
