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
B 5 -82.5 -42.5 -77.5 -37.5 {name=SEL dir=inout}
L 4 -80 -40 -60 -40 {}
T {SEL} -55 -44 0 0 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=BODY dir=inout}
L 4 80 -40 60 -40 {}
T {BODY} 55 -44 0 1 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VBB dir=inout}
L 4 -80 0 -60 0 {}
T {VBB} -55 -4 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=VDD dir=inout}
L 4 80 0 60 0 {}
T {VDD} 55 -4 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=VSS dir=inout}
L 4 80 40 60 40 {}
T {VSS} 55 36 0 1 0.2 0.2 {}
