magic
tech sky130A
magscale 1 2
timestamp 0
<< dnwell >>
rect -200 -200 4330 530
<< nwell >>
rect -300 -300 4430 0
rect -300 330 4430 630
rect -300 0 0 330
rect 4130 0 4430 330
<< pwell >>
rect 0 0 4130 330
<< psubdiff >>
rect 20 120 110 210
rect 2820 120 2910 210
<< psubdiffcont >>
rect 48 148 82 182
rect 2848 148 2882 182
<< end >>
