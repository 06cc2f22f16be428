* npn subcircuit whose model card has lost its saturation current
.subckt sky130_fd_pr__npn_05v5_W1p00L1p00 c b e s
.param dkisnpn1x1 = 1.0 dkbfnpn1x1 = 1.0
q1 c b e s npn_model
.model npn_model npn level = 1 bf = 40 ise = 1e-16 nf = 1.0 ne = 1.8 vaf = 100
+ xti = 1.0 eg = 1.2 tref = 30 tbf1 = 0 tbf2 = 0 tnf1 = 0 tnf2 = 0
.ends
