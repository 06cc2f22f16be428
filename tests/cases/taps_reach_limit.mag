magic
tech sky130A
magscale 1 2
timestamp 0
<< dnwell >>
rect -200 -200 3265 530
<< nwell >>
rect -300 -300 3365 0
rect -300 330 3365 630
rect -300 0 0 330
rect 3065 0 3365 330
<< pwell >>
rect 0 0 3065 330
<< ndiff >>
rect 3000 100 3065 230
<< psubdiff >>
rect 20 120 110 210
<< psubdiffcont >>
rect 48 148 82 182
<< end >>
