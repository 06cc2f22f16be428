v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 -80 160 80 160 {}
L 4 -80 -160 -80 160 {}
L 4 80 -160 80 160 {}
T {@symname} -75 -185 0 0 0.3 0.3 {}
T {@name} -75 165 0 0 0.2 0.2 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=BL0 dir=inout}
L 4 -100 -140 -80 -140 {}
T {BL0} -75 -144 0 0 0.2 0.2 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=BLB0 dir=inout}
L 4 -100 -100 -80 -100 {}
T {BLB0} -75 -104 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=BL1 dir=inout}
L 4 -100 -60 -80 -60 {}
T {BL1} -75 -64 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=BLB1 dir=inout}
L 4 -100 -20 -80 -20 {}
T {BLB1} -75 -24 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=WL0 dir=inout}
L 4 -100 20 -80 20 {}
T {WL0} -75 16 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=WL1 dir=inout}
L 4 -100 60 -80 60 {}
T {WL1} -75 56 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=BODY0 dir=inout}
L 4 -100 100 -80 100 {}
T {BODY0} -75 96 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=BODY1 dir=inout}
L 4 -100 140 -80 140 {}
T {BODY1} -75 136 0 0 0.2 0.2 {}
B 5 97.5 -142.5 102.5 -137.5 {name=WA0 dir=inout}
L 4 100 -140 80 -140 {}
T {WA0} 75 -144 0 1 0.2 0.2 {}
B 5 97.5 -102.5 102.5 -97.5 {name=WA1 dir=inout}
L 4 100 -100 80 -100 {}
T {WA1} 75 -104 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=VDDC0 dir=inout}
L 4 100 -60 80 -60 {}
T {VDDC0} 75 -64 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VDDC1 dir=inout}
L 4 100 -20 80 -20 {}
T {VDDC1} 75 -24 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=Q dir=inout}
L 4 100 20 80 20 {}
T {Q} 75 16 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=QB dir=inout}
L 4 100 60 80 60 {}
T {QB} 75 56 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=VDD dir=inout}
L 4 100 100 80 100 {}
T {VDD} 75 96 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=VSS dir=inout}
L 4 100 140 80 140 {}
T {VSS} 75 136 0 1 0.2 0.2 {}
T {Q, QB: storage nodes of the cell at row 0, column 0} -75 190 0 0 0.15 0.15 {}
