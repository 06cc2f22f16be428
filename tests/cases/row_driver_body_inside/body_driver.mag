magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 27 448 109
rect 0 794 448 858
rect 0 1083 448 1165
<< metal2 >>
rect 254 300 306 1328
rect 374 0 426 500
<< labels >>
rlabel metal1 0 794 448 858 0 SEL
port 1 nsew
rlabel metal2 254 1200 306 1260 0 BODY
port 2 nsew
rlabel metal2 374 0 426 60 0 VBB
port 3 nsew
rlabel metal1 0 1083 374 1165 0 VDD
port 4 nsew
rlabel metal1 0 27 134 109 0 VSS
port 5 nsew
<< properties >>
string height 6.640
string width 2.240
<< end >>
