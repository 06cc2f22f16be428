v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -500 0 0 {name=p1 lab=WA}
C {iopin.sym} 40 -470 0 0 {name=p2 lab=VDDC}
C {iopin.sym} 40 -440 0 0 {name=p3 lab=VDD}
C {iopin.sym} 40 -410 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MHDR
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
C {lab_pin.sym} 320 -270 0 1 {name=l1 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 280 -300 0 0 {name=l2 sig_type=std_logic lab=WA}
C {lab_pin.sym} 320 -330 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MCLAMP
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
C {lab_pin.sym} 520 -270 0 1 {name=l5 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 480 -300 0 0 {name=l6 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 520 -330 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -300 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=MPULL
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
C {lab_pin.sym} 420 -180 0 1 {name=l9 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 380 -150 0 0 {name=l10 sig_type=std_logic lab=WA}
C {lab_pin.sym} 420 -120 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -150 0 1 {name=l12 sig_type=std_logic lab=VSS}
