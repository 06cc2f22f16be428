v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
T {@symname} -55 -65 0 0 0.3 0.3 {}
T {@name} -55 45 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=WA dir=inout}
L 4 -80 -20 -60 -20 {}
T {WA} -55 -24 0 0 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=VDDC dir=inout}
L 4 80 -20 60 -20 {}
T {VDDC} 55 -24 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=VDD dir=inout}
L 4 80 20 60 20 {}
T {VDD} 55 16 0 1 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
L 4 -80 20 -60 20 {}
T {VSS} -55 16 0 0 0.2 0.2 {}
