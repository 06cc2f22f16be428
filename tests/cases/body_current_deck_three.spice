* three NPN instances, one short of the extraction
xnpn0 vdd body0 0 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=0.1197
xnpn1 vdd body0 0 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=0.1197
xnpn2 vdd body0 0 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=0.1197
.end
