v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 -60 100 60 100 {}
L 4 -60 -100 -60 100 {}
L 4 60 -100 60 100 {}
T {@symname} -55 -125 0 0 0.3 0.3 {}
T {@name} -55 105 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=DL dir=inout}
L 4 -80 -60 -60 -60 {}
T {DL} -55 -64 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=DLB dir=inout}
L 4 -80 -20 -60 -20 {}
T {DLB} -55 -24 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=SAE dir=inout}
L 4 -80 20 -60 20 {}
T {SAE} -55 16 0 0 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=SO dir=inout}
L 4 80 -60 60 -60 {}
T {SO} 55 -64 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=SOB dir=inout}
L 4 80 -20 60 -20 {}
T {SOB} 55 -24 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=VDD dir=inout}
L 4 80 20 60 20 {}
T {VDD} 55 16 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=VSS dir=inout}
L 4 80 60 60 60 {}
T {VSS} 55 56 0 1 0.2 0.2 {}
