* four NPN instances 3% larger than the extracted diffusions
xnpn0 vdd body0 0 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=0.1233
xnpn1 vdd body0 0 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=0.1233
xnpn2 vdd body0 0 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=0.1233
xnpn3 vdd body0 vdd 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=0.1233
.end
