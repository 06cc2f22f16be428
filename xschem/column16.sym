v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -540 100 -540 {}
L 4 -100 580 100 580 {}
L 4 -100 -540 -100 580 {}
L 4 100 -540 100 580 {}
T {@symname} -95 -565 0 0 0.3 0.3 {}
T {@name} -95 585 0 0 0.2 0.2 {}
B 5 -122.5 -522.5 -117.5 -517.5 {name=BL0 dir=inout}
L 4 -120 -520 -100 -520 {}
T {BL0} -95 -524 0 0 0.2 0.2 {}
B 5 -122.5 -482.5 -117.5 -477.5 {name=BLB0 dir=inout}
L 4 -120 -480 -100 -480 {}
T {BLB0} -95 -484 0 0 0.2 0.2 {}
B 5 -122.5 -442.5 -117.5 -437.5 {name=BL1 dir=inout}
L 4 -120 -440 -100 -440 {}
T {BL1} -95 -444 0 0 0.2 0.2 {}
B 5 -122.5 -402.5 -117.5 -397.5 {name=BLB1 dir=inout}
L 4 -120 -400 -100 -400 {}
T {BLB1} -95 -404 0 0 0.2 0.2 {}
B 5 -122.5 -362.5 -117.5 -357.5 {name=DL dir=inout}
L 4 -120 -360 -100 -360 {}
T {DL} -95 -364 0 0 0.2 0.2 {}
B 5 -122.5 -322.5 -117.5 -317.5 {name=DLB dir=inout}
L 4 -120 -320 -100 -320 {}
T {DLB} -95 -324 0 0 0.2 0.2 {}
B 5 -122.5 -282.5 -117.5 -277.5 {name=WL0 dir=inout}
L 4 -120 -280 -100 -280 {}
T {WL0} -95 -284 0 0 0.2 0.2 {}
B 5 -122.5 -242.5 -117.5 -237.5 {name=WL1 dir=inout}
L 4 -120 -240 -100 -240 {}
T {WL1} -95 -244 0 0 0.2 0.2 {}
B 5 -122.5 -202.5 -117.5 -197.5 {name=WL2 dir=inout}
L 4 -120 -200 -100 -200 {}
T {WL2} -95 -204 0 0 0.2 0.2 {}
B 5 -122.5 -162.5 -117.5 -157.5 {name=WL3 dir=inout}
L 4 -120 -160 -100 -160 {}
T {WL3} -95 -164 0 0 0.2 0.2 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=WL4 dir=inout}
L 4 -120 -120 -100 -120 {}
T {WL4} -95 -124 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=WL5 dir=inout}
L 4 -120 -80 -100 -80 {}
T {WL5} -95 -84 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=WL6 dir=inout}
L 4 -120 -40 -100 -40 {}
T {WL6} -95 -44 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=WL7 dir=inout}
L 4 -120 0 -100 0 {}
T {WL7} -95 -4 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=WL8 dir=inout}
L 4 -120 40 -100 40 {}
T {WL8} -95 36 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=WL9 dir=inout}
L 4 -120 80 -100 80 {}
T {WL9} -95 76 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=WL10 dir=inout}
L 4 -120 120 -100 120 {}
T {WL10} -95 116 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=WL11 dir=inout}
L 4 -120 160 -100 160 {}
T {WL11} -95 156 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=WL12 dir=inout}
L 4 -120 200 -100 200 {}
T {WL12} -95 196 0 0 0.2 0.2 {}
B 5 -122.5 237.5 -117.5 242.5 {name=WL13 dir=inout}
L 4 -120 240 -100 240 {}
T {WL13} -95 236 0 0 0.2 0.2 {}
B 5 -122.5 277.5 -117.5 282.5 {name=WL14 dir=inout}
L 4 -120 280 -100 280 {}
T {WL14} -95 276 0 0 0.2 0.2 {}
B 5 -122.5 317.5 -117.5 322.5 {name=WL15 dir=inout}
L 4 -120 320 -100 320 {}
T {WL15} -95 316 0 0 0.2 0.2 {}
B 5 -122.5 357.5 -117.5 362.5 {name=BODY0 dir=inout}
L 4 -120 360 -100 360 {}
T {BODY0} -95 356 0 0 0.2 0.2 {}
B 5 -122.5 397.5 -117.5 402.5 {name=BODY1 dir=inout}
L 4 -120 400 -100 400 {}
T {BODY1} -95 396 0 0 0.2 0.2 {}
B 5 -122.5 437.5 -117.5 442.5 {name=BODY2 dir=inout}
L 4 -120 440 -100 440 {}
T {BODY2} -95 436 0 0 0.2 0.2 {}
B 5 -122.5 477.5 -117.5 482.5 {name=BODY3 dir=inout}
L 4 -120 480 -100 480 {}
T {BODY3} -95 476 0 0 0.2 0.2 {}
B 5 117.5 -522.5 122.5 -517.5 {name=BODY4 dir=inout}
L 4 120 -520 100 -520 {}
T {BODY4} 95 -524 0 1 0.2 0.2 {}
B 5 117.5 -482.5 122.5 -477.5 {name=BODY5 dir=inout}
L 4 120 -480 100 -480 {}
T {BODY5} 95 -484 0 1 0.2 0.2 {}
B 5 117.5 -442.5 122.5 -437.5 {name=BODY6 dir=inout}
L 4 120 -440 100 -440 {}
T {BODY6} 95 -444 0 1 0.2 0.2 {}
B 5 117.5 -402.5 122.5 -397.5 {name=BODY7 dir=inout}
L 4 120 -400 100 -400 {}
T {BODY7} 95 -404 0 1 0.2 0.2 {}
B 5 117.5 -362.5 122.5 -357.5 {name=BODY8 dir=inout}
L 4 120 -360 100 -360 {}
T {BODY8} 95 -364 0 1 0.2 0.2 {}
B 5 117.5 -322.5 122.5 -317.5 {name=BODY9 dir=inout}
L 4 120 -320 100 -320 {}
T {BODY9} 95 -324 0 1 0.2 0.2 {}
B 5 117.5 -282.5 122.5 -277.5 {name=BODY10 dir=inout}
L 4 120 -280 100 -280 {}
T {BODY10} 95 -284 0 1 0.2 0.2 {}
B 5 117.5 -242.5 122.5 -237.5 {name=BODY11 dir=inout}
L 4 120 -240 100 -240 {}
T {BODY11} 95 -244 0 1 0.2 0.2 {}
B 5 117.5 -202.5 122.5 -197.5 {name=BODY12 dir=inout}
L 4 120 -200 100 -200 {}
T {BODY12} 95 -204 0 1 0.2 0.2 {}
B 5 117.5 -162.5 122.5 -157.5 {name=BODY13 dir=inout}
L 4 120 -160 100 -160 {}
T {BODY13} 95 -164 0 1 0.2 0.2 {}
B 5 117.5 -122.5 122.5 -117.5 {name=BODY14 dir=inout}
L 4 120 -120 100 -120 {}
T {BODY14} 95 -124 0 1 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=BODY15 dir=inout}
L 4 120 -80 100 -80 {}
T {BODY15} 95 -84 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=WA0 dir=inout}
L 4 120 -40 100 -40 {}
T {WA0} 95 -44 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=WA1 dir=inout}
L 4 120 0 100 0 {}
T {WA1} 95 -4 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=VDDC0 dir=inout}
L 4 120 40 100 40 {}
T {VDDC0} 95 36 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=VDDC1 dir=inout}
L 4 120 80 100 80 {}
T {VDDC1} 95 76 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=RST dir=inout}
L 4 120 120 100 120 {}
T {RST} 95 116 0 1 0.2 0.2 {}
B 5 117.5 157.5 122.5 162.5 {name=A0 dir=inout}
L 4 120 160 100 160 {}
T {A0} 95 156 0 1 0.2 0.2 {}
B 5 117.5 197.5 122.5 202.5 {name=A0B dir=inout}
L 4 120 200 100 200 {}
T {A0B} 95 196 0 1 0.2 0.2 {}
B 5 117.5 237.5 122.5 242.5 {name=D dir=inout}
L 4 120 240 100 240 {}
T {D} 95 236 0 1 0.2 0.2 {}
B 5 117.5 277.5 122.5 282.5 {name=WE dir=inout}
L 4 120 280 100 280 {}
T {WE} 95 276 0 1 0.2 0.2 {}
B 5 117.5 317.5 122.5 322.5 {name=SAE dir=inout}
L 4 120 320 100 320 {}
T {SAE} 95 316 0 1 0.2 0.2 {}
B 5 117.5 357.5 122.5 362.5 {name=SO dir=inout}
L 4 120 360 100 360 {}
T {SO} 95 356 0 1 0.2 0.2 {}
B 5 117.5 397.5 122.5 402.5 {name=SOB dir=inout}
L 4 120 400 100 400 {}
T {SOB} 95 396 0 1 0.2 0.2 {}
B 5 117.5 437.5 122.5 442.5 {name=Q dir=inout}
L 4 120 440 100 440 {}
T {Q} 95 436 0 1 0.2 0.2 {}
B 5 117.5 477.5 122.5 482.5 {name=QB dir=inout}
L 4 120 480 100 480 {}
T {QB} 95 476 0 1 0.2 0.2 {}
B 5 117.5 517.5 122.5 522.5 {name=VDD dir=inout}
L 4 120 520 100 520 {}
T {VDD} 95 516 0 1 0.2 0.2 {}
B 5 117.5 557.5 122.5 562.5 {name=VSS dir=inout}
L 4 120 560 100 560 {}
T {VSS} 95 556 0 1 0.2 0.2 {}
T {Q, QB: storage nodes of the cell at row 0, column 0} -95 610 0 0 0.15 0.15 {}
