magic
tech sky130A
magscale 1 2
timestamp 0
<< dnwell >>
rect -200 -200 3266 530
<< nwell >>
rect -300 -300 3366 0
rect -300 330 3366 630
rect -300 0 0 330
rect 3066 0 3366 330
<< pwell >>
rect 0 0 3066 330
<< ndiff >>
rect 3001 100 3066 230
<< psubdiff >>
rect 20 120 110 210
<< psubdiffcont >>
rect 48 148 82 182
<< end >>
