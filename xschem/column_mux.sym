v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -140 60 -140 {}
L 4 -60 140 60 140 {}
L 4 -60 -140 -60 140 {}
L 4 60 -140 60 140 {}
T {@symname} -55 -165 0 0 0.3 0.3 {}
T {@name} -55 145 0 0 0.2 0.2 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=BL0 dir=inout}
L 4 -80 -100 -60 -100 {}
T {BL0} -55 -104 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=BLB0 dir=inout}
L 4 -80 -60 -60 -60 {}
T {BLB0} -55 -64 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=BL1 dir=inout}
L 4 -80 -20 -60 -20 {}
T {BL1} -55 -24 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=BLB1 dir=inout}
L 4 -80 20 -60 20 {}
T {BLB1} -55 16 0 0 0.2 0.2 {}
B 5 77.5 -102.5 82.5 -97.5 {name=DL dir=inout}
L 4 80 -100 60 -100 {}
T {DL} 55 -104 0 1 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=DLB dir=inout}
L 4 80 -60 60 -60 {}
T {DLB} 55 -64 0 1 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=A0 dir=inout}
L 4 -80 60 -60 60 {}
T {A0} -55 56 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=A0B dir=inout}
L 4 -80 100 -60 100 {}
T {A0B} -55 96 0 0 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=VDD dir=inout}
L 4 80 60 60 60 {}
T {VDD} 55 56 0 1 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=VSS dir=inout}
L 4 80 100 60 100 {}
T {VSS} 55 96 0 1 0.2 0.2 {}
