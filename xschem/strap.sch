v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -300 0 0 {name=p1 lab=BODY}
C {iopin.sym} 40 -270 0 0 {name=p2 lab=VDD}
C {iopin.sym} 40 -240 0 0 {name=p3 lab=VSS}
