magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -300 -300 1565 0
rect -300 330 1565 630
rect -300 0 0 330
rect 1265 0 1565 330
<< pwell >>
rect 0 0 1265 330
<< psubdiff >>
rect 20 120 110 210
<< psubdiffcont >>
rect 48 148 82 182
<< end >>
