magic
tech gf180mcuD
magscale 1 2
<< nwell >>
rect 0 0 100 600
<< end >>
