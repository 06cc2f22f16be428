* two access devices on BODY0 in pieces of an rc extraction, one on BODY1, and a driver NFET on VSS
.subckt row16 BL0 BLB0 WL0 WL1 BODY0 BODY1 VDD VSS
X0 xrow_q WL0__1 BL0__label0xt1 BODY0__label1xt1 sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.4
X1 xrow_qb WL0__1 BLB0__label2xt1 BODY0 sky130_fd_pr__nfet_01v8 ad=0.1197
+ pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.4
X2 xrow1_q WL1 BL0 BODY1__label3xt1 sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.4
X3 BODY0 SELB VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.2 as=0.3 ps=2.2 w=1.0 l=0.15
.ends row16
