magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 973 448 1057
rect -9 199 457 643
<< pwell >>
rect 0 643 448 973
rect 0 0 448 199
<< nmos >>
rect 96 768 180 848
rect 268 768 352 848
rect 80 47 170 131
<< ndiff >>
rect 96 893 180 905
rect 96 848 180 859
rect 96 711 180 768
rect 268 848 352 905
rect 268 711 352 768
rect 27 47 80 131
<< ndiffc >>
rect 96 859 180 893
<< end >>
