magic
tech gf180mcuD
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 27 448 109
rect 0 714 448 778
rect 0 800 448 830
<< metal2 >>
rect 112 0 164 800
rect 284 0 336 800
<< labels >>
rlabel metal2 112 0 164 60 0 BL
port 1 nsew
rlabel metal2 284 0 336 60 0 BLB
port 2 nsew
rlabel metal1 0 714 448 778 0 RST
port 3 nsew
rlabel metal1 0 27 198 109 0 VSS
port 4 nsew
rlabel metal1 0 800 448 830 0 THIN
port 5 nsew
<< properties >>
string height 4.000
<< end >>
