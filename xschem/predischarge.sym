v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
T {@symname} -55 -85 0 0 0.3 0.3 {}
T {@name} -55 65 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=BL dir=inout}
L 4 -80 -20 -60 -20 {}
T {BL} -55 -24 0 0 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=BLB dir=inout}
L 4 80 -20 60 -20 {}
T {BLB} 55 -24 0 1 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=RST dir=inout}
L 4 -80 20 -60 20 {}
T {RST} -55 16 0 0 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=VSS dir=inout}
L 4 80 20 60 20 {}
T {VSS} 55 16 0 1 0.2 0.2 {}
