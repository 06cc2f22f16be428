magic
tech sky130A
magscale 1 2
timestamp 0
<< dnwell >>
rect -200 -200 854 2000
<< nwell >>
rect -300 -300 954 0
rect -300 1800 954 2100
rect -300 0 0 1800
rect 654 0 954 1800
rect 200 200 454 1800
<< pwell >>
rect 0 0 200 1800
rect 0 0 654 200
rect 454 0 654 1800
<< psubdiff >>
rect 60 1660 140 1740
<< psubdiffcont >>
rect 83 1683 117 1717
<< end >>
