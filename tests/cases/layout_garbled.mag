magic
tech sky130A
magscale 1 2
<< nwell >>
rect 0 0 1O0 600
<< end >>
