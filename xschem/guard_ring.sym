v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 20 60 20 {}
L 4 -60 -20 -60 20 {}
L 4 60 -20 60 20 {}
T {@symname} -55 -45 0 0 0.3 0.3 {}
T {@name} -55 25 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDD dir=inout}
L 4 -80 0 -60 0 {}
T {VDD} -55 -4 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=VSS dir=inout}
L 4 80 0 60 0 {}
T {VSS} 55 -4 0 1 0.2 0.2 {}
T {no devices} -55 50 0 0 0.15 0.15 {}
T {VDD: deep n-well edge ring with n-well taps} -55 65 0 0 0.15 0.15 {}
T {VSS: substrate tap ring} -55 80 0 0 0.15 0.15 {}
