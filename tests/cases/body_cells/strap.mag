magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 973 272 1141
rect 0 199 272 643
<< pwell >>
rect 0 643 272 973
rect 0 0 272 199
<< psubdiff >>
rect 27 859 245 943
rect 27 -41 245 41
<< end >>
