* bitcell_tile as the geometry bench reads it: eight access devices on WL0 and WL1
.subckt bitcell_tile BL0 BLB0 BL1 BLB1 WL0 WL1 BODY0 BODY1 WA0 WA1 VDDC0 VDDC1 Q QB VDD VSS
X0 VSS WA0 VDDC0 VSS sky130_fd_pr__nfet_01v8 ad=0.2226 pd=2.21 as=0.2226 ps=2.21 w=0.84 l=4
X1 VDD WA0 VDDC0 VDD sky130_fd_pr__pfet_01v8 ad=0.1939 pd=1.665 as=0.1939 ps=1.665 w=1.385 l=0.15
X2 VSS QB Q VSS sky130_fd_pr__nfet_01v8 ad=0.1134 pd=0.96 as=0.1113 ps=1.37 w=0.42 l=0.45
X3 VDDC0 QB Q VDD sky130_fd_pr__pfet_01v8 ad=0.168 pd=1.48 as=0.318 ps=2.93 w=1.2 l=0.15
X4 BL0__label8xt1
+ WL0__label0xt3 Q__label4xt0 BODY0__label1xt0 sky130_fd_pr__nfet_01v8
+ ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.4
X5 BLB0 WL0 QB BODY0 sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.4
X6 BL1 WL0 xcell01_q BODY0 sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.4
X7 BLB1 WL0 xcell01_qb BODY0 sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.4
X8 BL0 WL1 xcell10_q BODY1 sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.4
X9 BLB0 WL1 xcell10_qb BODY1 sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.4
X10 BL1 WL1__label2xt1 xcell11_q BODY1 sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.4
X11 BLB1 WL1 xcell11_qb BODY1 sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.4
Rw1 BL0 BL0__label8xt1 239.671
.ends bitcell_tile
