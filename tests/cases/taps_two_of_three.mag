magic
tech sky130A
magscale 1 2
timestamp 0
<< dnwell >>
rect -206 -200 1456 530
<< nwell >>
rect -286 -300 1536 0
rect -286 330 1536 630
rect -286 0 0 330
rect 1250 0 1536 330
<< pwell >>
rect 0 0 1250 330
<< psubdiff >>
rect 964 216 1182 300
<< psubdiffcont >>
rect 1056 241 1090 275
rect 1124 241 1158 275
<< end >>
