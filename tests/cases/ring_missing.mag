magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 0 1000 200
rect 0 400 1000 600
<< pwell >>
rect 0 200 1000 400
<< nmos >>
rect 200 250 230 350
<< ndiff >>
rect 100 250 200 350
rect 230 250 330 350
<< psubdiff >>
rect 800 250 900 350
<< nsubdiff >>
rect 800 50 900 150
<< psubdiffcont >>
rect 833 283 867 317
<< nsubdiffcont >>
rect 833 83 867 117
<< end >>
