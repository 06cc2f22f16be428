magic
tech sky130A
magscale 1 2
timestamp 0
<< dnwell >>
rect -200 -200 2065 1160
<< nwell >>
rect -300 -300 2165 0
rect -300 330 2165 630
rect -300 0 0 330
rect 1865 0 2165 330
rect -300 960 2165 1260
rect -300 630 0 960
rect 1265 630 2165 960
<< pwell >>
rect 0 0 1865 330
rect 0 630 1265 960
<< psubdiff >>
rect 20 120 110 210
rect 20 750 110 840
<< psubdiffcont >>
rect 48 148 82 182
rect 48 778 82 812
<< end >>
