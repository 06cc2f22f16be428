* four NPN instances of 0.1197 um2 on body0
xnpn0 vdd body0 0 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=0.1197
xnpn1 vdd body0 0 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=0.1197
xnpn2 vdd body0 0 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=0.1197
xnpn3 vdd body0 vdd 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=0.1197
.end
