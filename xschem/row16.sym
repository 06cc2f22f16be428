v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -1520 100 -1520 {}
L 4 -100 1520 100 1520 {}
L 4 -100 -1520 -100 1520 {}
L 4 100 -1520 100 1520 {}
T {@symname} -95 -1545 0 0 0.3 0.3 {}
T {@name} -95 1525 0 0 0.2 0.2 {}
B 5 -122.5 -1482.5 -117.5 -1477.5 {name=BL0 dir=inout}
L 4 -120 -1480 -100 -1480 {}
T {BL0} -95 -1484 0 0 0.2 0.2 {}
B 5 -122.5 -1442.5 -117.5 -1437.5 {name=BLB0 dir=inout}
L 4 -120 -1440 -100 -1440 {}
T {BLB0} -95 -1444 0 0 0.2 0.2 {}
B 5 -122.5 -1402.5 -117.5 -1397.5 {name=BL1 dir=inout}
L 4 -120 -1400 -100 -1400 {}
T {BL1} -95 -1404 0 0 0.2 0.2 {}
B 5 -122.5 -1362.5 -117.5 -1357.5 {name=BLB1 dir=inout}
L 4 -120 -1360 -100 -1360 {}
T {BLB1} -95 -1364 0 0 0.2 0.2 {}
B 5 -122.5 -1322.5 -117.5 -1317.5 {name=BL2 dir=inout}
L 4 -120 -1320 -100 -1320 {}
T {BL2} -95 -1324 0 0 0.2 0.2 {}
B 5 -122.5 -1282.5 -117.5 -1277.5 {name=BLB2 dir=inout}
L 4 -120 -1280 -100 -1280 {}
T {BLB2} -95 -1284 0 0 0.2 0.2 {}
B 5 -122.5 -1242.5 -117.5 -1237.5 {name=BL3 dir=inout}
L 4 -120 -1240 -100 -1240 {}
T {BL3} -95 -1244 0 0 0.2 0.2 {}
B 5 -122.5 -1202.5 -117.5 -1197.5 {name=BLB3 dir=inout}
L 4 -120 -1200 -100 -1200 {}
T {BLB3} -95 -1204 0 0 0.2 0.2 {}
B 5 -122.5 -1162.5 -117.5 -1157.5 {name=BL4 dir=inout}
L 4 -120 -1160 -100 -1160 {}
T {BL4} -95 -1164 0 0 0.2 0.2 {}
B 5 -122.5 -1122.5 -117.5 -1117.5 {name=BLB4 dir=inout}
L 4 -120 -1120 -100 -1120 {}
T {BLB4} -95 -1124 0 0 0.2 0.2 {}
B 5 -122.5 -1082.5 -117.5 -1077.5 {name=BL5 dir=inout}
L 4 -120 -1080 -100 -1080 {}
T {BL5} -95 -1084 0 0 0.2 0.2 {}
B 5 -122.5 -1042.5 -117.5 -1037.5 {name=BLB5 dir=inout}
L 4 -120 -1040 -100 -1040 {}
T {BLB5} -95 -1044 0 0 0.2 0.2 {}
B 5 -122.5 -1002.5 -117.5 -997.5 {name=BL6 dir=inout}
L 4 -120 -1000 -100 -1000 {}
T {BL6} -95 -1004 0 0 0.2 0.2 {}
B 5 -122.5 -962.5 -117.5 -957.5 {name=BLB6 dir=inout}
L 4 -120 -960 -100 -960 {}
T {BLB6} -95 -964 0 0 0.2 0.2 {}
B 5 -122.5 -922.5 -117.5 -917.5 {name=BL7 dir=inout}
L 4 -120 -920 -100 -920 {}
T {BL7} -95 -924 0 0 0.2 0.2 {}
B 5 -122.5 -882.5 -117.5 -877.5 {name=BLB7 dir=inout}
L 4 -120 -880 -100 -880 {}
T {BLB7} -95 -884 0 0 0.2 0.2 {}
B 5 -122.5 -842.5 -117.5 -837.5 {name=BL8 dir=inout}
L 4 -120 -840 -100 -840 {}
T {BL8} -95 -844 0 0 0.2 0.2 {}
B 5 -122.5 -802.5 -117.5 -797.5 {name=BLB8 dir=inout}
L 4 -120 -800 -100 -800 {}
T {BLB8} -95 -804 0 0 0.2 0.2 {}
B 5 -122.5 -762.5 -117.5 -757.5 {name=BL9 dir=inout}
L 4 -120 -760 -100 -760 {}
T {BL9} -95 -764 0 0 0.2 0.2 {}
B 5 -122.5 -722.5 -117.5 -717.5 {name=BLB9 dir=inout}
L 4 -120 -720 -100 -720 {}
T {BLB9} -95 -724 0 0 0.2 0.2 {}
B 5 -122.5 -682.5 -117.5 -677.5 {name=BL10 dir=inout}
L 4 -120 -680 -100 -680 {}
T {BL10} -95 -684 0 0 0.2 0.2 {}
B 5 -122.5 -642.5 -117.5 -637.5 {name=BLB10 dir=inout}
L 4 -120 -640 -100 -640 {}
T {BLB10} -95 -644 0 0 0.2 0.2 {}
B 5 -122.5 -602.5 -117.5 -597.5 {name=BL11 dir=inout}
L 4 -120 -600 -100 -600 {}
T {BL11} -95 -604 0 0 0.2 0.2 {}
B 5 -122.5 -562.5 -117.5 -557.5 {name=BLB11 dir=inout}
L 4 -120 -560 -100 -560 {}
T {BLB11} -95 -564 0 0 0.2 0.2 {}
B 5 -122.5 -522.5 -117.5 -517.5 {name=BL12 dir=inout}
L 4 -120 -520 -100 -520 {}
T {BL12} -95 -524 0 0 0.2 0.2 {}
B 5 -122.5 -482.5 -117.5 -477.5 {name=BLB12 dir=inout}
L 4 -120 -480 -100 -480 {}
T {BLB12} -95 -484 0 0 0.2 0.2 {}
B 5 -122.5 -442.5 -117.5 -437.5 {name=BL13 dir=inout}
L 4 -120 -440 -100 -440 {}
T {BL13} -95 -444 0 0 0.2 0.2 {}
B 5 -122.5 -402.5 -117.5 -397.5 {name=BLB13 dir=inout}
L 4 -120 -400 -100 -400 {}
T {BLB13} -95 -404 0 0 0.2 0.2 {}
B 5 -122.5 -362.5 -117.5 -357.5 {name=BL14 dir=inout}
L 4 -120 -360 -100 -360 {}
T {BL14} -95 -364 0 0 0.2 0.2 {}
B 5 -122.5 -322.5 -117.5 -317.5 {name=BLB14 dir=inout}
L 4 -120 -320 -100 -320 {}
T {BLB14} -95 -324 0 0 0.2 0.2 {}
B 5 -122.5 -282.5 -117.5 -277.5 {name=BL15 dir=inout}
L 4 -120 -280 -100 -280 {}
T {BL15} -95 -284 0 0 0.2 0.2 {}
B 5 -122.5 -242.5 -117.5 -237.5 {name=BLB15 dir=inout}
L 4 -120 -240 -100 -240 {}
T {BLB15} -95 -244 0 0 0.2 0.2 {}
B 5 -122.5 -202.5 -117.5 -197.5 {name=WL0 dir=inout}
L 4 -120 -200 -100 -200 {}
T {WL0} -95 -204 0 0 0.2 0.2 {}
B 5 -122.5 -162.5 -117.5 -157.5 {name=WL1 dir=inout}
L 4 -120 -160 -100 -160 {}
T {WL1} -95 -164 0 0 0.2 0.2 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=SEL0 dir=inout}
L 4 -120 -120 -100 -120 {}
T {SEL0} -95 -124 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=SEL1 dir=inout}
L 4 -120 -80 -100 -80 {}
T {SEL1} -95 -84 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VBB dir=inout}
L 4 -120 -40 -100 -40 {}
T {VBB} -95 -44 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=BODY0 dir=inout}
L 4 -120 0 -100 0 {}
T {BODY0} -95 -4 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=BODY1 dir=inout}
L 4 -120 40 -100 40 {}
T {BODY1} -95 36 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=WA0 dir=inout}
L 4 -120 80 -100 80 {}
T {WA0} -95 76 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=WA1 dir=inout}
L 4 -120 120 -100 120 {}
T {WA1} -95 116 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=WA2 dir=inout}
L 4 -120 160 -100 160 {}
T {WA2} -95 156 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=WA3 dir=inout}
L 4 -120 200 -100 200 {}
T {WA3} -95 196 0 0 0.2 0.2 {}
B 5 -122.5 237.5 -117.5 242.5 {name=WA4 dir=inout}
L 4 -120 240 -100 240 {}
T {WA4} -95 236 0 0 0.2 0.2 {}
B 5 -122.5 277.5 -117.5 282.5 {name=WA5 dir=inout}
L 4 -120 280 -100 280 {}
T {WA5} -95 276 0 0 0.2 0.2 {}
B 5 -122.5 317.5 -117.5 322.5 {name=WA6 dir=inout}
L 4 -120 320 -100 320 {}
T {WA6} -95 316 0 0 0.2 0.2 {}
B 5 -122.5 357.5 -117.5 362.5 {name=WA7 dir=inout}
L 4 -120 360 -100 360 {}
T {WA7} -95 356 0 0 0.2 0.2 {}
B 5 -122.5 397.5 -117.5 402.5 {name=WA8 dir=inout}
L 4 -120 400 -100 400 {}
T {WA8} -95 396 0 0 0.2 0.2 {}
B 5 -122.5 437.5 -117.5 442.5 {name=WA9 dir=inout}
L 4 -120 440 -100 440 {}
T {WA9} -95 436 0 0 0.2 0.2 {}
B 5 -122.5 477.5 -117.5 482.5 {name=WA10 dir=inout}
L 4 -120 480 -100 480 {}
T {WA10} -95 476 0 0 0.2 0.2 {}
B 5 -122.5 517.5 -117.5 522.5 {name=WA11 dir=inout}
L 4 -120 520 -100 520 {}
T {WA11} -95 516 0 0 0.2 0.2 {}
B 5 -122.5 557.5 -117.5 562.5 {name=WA12 dir=inout}
L 4 -120 560 -100 560 {}
T {WA12} -95 556 0 0 0.2 0.2 {}
B 5 -122.5 597.5 -117.5 602.5 {name=WA13 dir=inout}
L 4 -120 600 -100 600 {}
T {WA13} -95 596 0 0 0.2 0.2 {}
B 5 -122.5 637.5 -117.5 642.5 {name=WA14 dir=inout}
L 4 -120 640 -100 640 {}
T {WA14} -95 636 0 0 0.2 0.2 {}
B 5 -122.5 677.5 -117.5 682.5 {name=WA15 dir=inout}
L 4 -120 680 -100 680 {}
T {WA15} -95 676 0 0 0.2 0.2 {}
B 5 -122.5 717.5 -117.5 722.5 {name=VDDC0 dir=inout}
L 4 -120 720 -100 720 {}
T {VDDC0} -95 716 0 0 0.2 0.2 {}
B 5 -122.5 757.5 -117.5 762.5 {name=VDDC1 dir=inout}
L 4 -120 760 -100 760 {}
T {VDDC1} -95 756 0 0 0.2 0.2 {}
B 5 -122.5 797.5 -117.5 802.5 {name=VDDC2 dir=inout}
L 4 -120 800 -100 800 {}
T {VDDC2} -95 796 0 0 0.2 0.2 {}
B 5 -122.5 837.5 -117.5 842.5 {name=VDDC3 dir=inout}
L 4 -120 840 -100 840 {}
T {VDDC3} -95 836 0 0 0.2 0.2 {}
B 5 -122.5 877.5 -117.5 882.5 {name=VDDC4 dir=inout}
L 4 -120 880 -100 880 {}
T {VDDC4} -95 876 0 0 0.2 0.2 {}
B 5 -122.5 917.5 -117.5 922.5 {name=VDDC5 dir=inout}
L 4 -120 920 -100 920 {}
T {VDDC5} -95 916 0 0 0.2 0.2 {}
B 5 -122.5 957.5 -117.5 962.5 {name=VDDC6 dir=inout}
L 4 -120 960 -100 960 {}
T {VDDC6} -95 956 0 0 0.2 0.2 {}
B 5 -122.5 997.5 -117.5 1002.5 {name=VDDC7 dir=inout}
L 4 -120 1000 -100 1000 {}
T {VDDC7} -95 996 0 0 0.2 0.2 {}
B 5 -122.5 1037.5 -117.5 1042.5 {name=VDDC8 dir=inout}
L 4 -120 1040 -100 1040 {}
T {VDDC8} -95 1036 0 0 0.2 0.2 {}
B 5 -122.5 1077.5 -117.5 1082.5 {name=VDDC9 dir=inout}
L 4 -120 1080 -100 1080 {}
T {VDDC9} -95 1076 0 0 0.2 0.2 {}
B 5 -122.5 1117.5 -117.5 1122.5 {name=VDDC10 dir=inout}
L 4 -120 1120 -100 1120 {}
T {VDDC10} -95 1116 0 0 0.2 0.2 {}
B 5 -122.5 1157.5 -117.5 1162.5 {name=VDDC11 dir=inout}
L 4 -120 1160 -100 1160 {}
T {VDDC11} -95 1156 0 0 0.2 0.2 {}
B 5 -122.5 1197.5 -117.5 1202.5 {name=VDDC12 dir=inout}
L 4 -120 1200 -100 1200 {}
T {VDDC12} -95 1196 0 0 0.2 0.2 {}
B 5 -122.5 1237.5 -117.5 1242.5 {name=VDDC13 dir=inout}
L 4 -120 1240 -100 1240 {}
T {VDDC13} -95 1236 0 0 0.2 0.2 {}
B 5 -122.5 1277.5 -117.5 1282.5 {name=VDDC14 dir=inout}
L 4 -120 1280 -100 1280 {}
T {VDDC14} -95 1276 0 0 0.2 0.2 {}
B 5 -122.5 1317.5 -117.5 1322.5 {name=VDDC15 dir=inout}
L 4 -120 1320 -100 1320 {}
T {VDDC15} -95 1316 0 0 0.2 0.2 {}
B 5 -122.5 1357.5 -117.5 1362.5 {name=Q dir=inout}
L 4 -120 1360 -100 1360 {}
T {Q} -95 1356 0 0 0.2 0.2 {}
B 5 -122.5 1397.5 -117.5 1402.5 {name=QB dir=inout}
L 4 -120 1400 -100 1400 {}
T {QB} -95 1396 0 0 0.2 0.2 {}
B 5 -122.5 1437.5 -117.5 1442.5 {name=VDD dir=inout}
L 4 -120 1440 -100 1440 {}
T {VDD} -95 1436 0 0 0.2 0.2 {}
B 5 -122.5 1477.5 -117.5 1482.5 {name=VSS dir=inout}
L 4 -120 1480 -100 1480 {}
T {VSS} -95 1476 0 0 0.2 0.2 {}
