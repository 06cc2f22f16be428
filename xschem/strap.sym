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
B 5 -82.5 -22.5 -77.5 -17.5 {name=BODY dir=inout}
L 4 -80 -20 -60 -20 {}
T {BODY} -55 -24 0 0 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=VDD dir=inout}
L 4 80 -20 60 -20 {}
T {VDD} 55 -24 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=VSS dir=inout}
L 4 80 20 60 20 {}
T {VSS} 55 16 0 1 0.2 0.2 {}
T {taps only, no devices} -55 70 0 0 0.15 0.15 {}
T {BODY: tap of the row's access strip} -55 85 0 0 0.15 0.15 {}
T {VSS: taps of the shared pull-down p-well} -55 100 0 0 0.15 0.15 {}
T {VDD: n-well taps} -55 115 0 0 0.15 0.15 {}
