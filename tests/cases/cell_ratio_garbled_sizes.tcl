# sizing case with a unit on a width, which is not a number
set size(pu_w) 3.1u
set size(pu_l) 0.15
set size(pd_w) 0.42
set size(pd_l) 0.5
set size(ax_w) 0.42
set size(ax_l) 0.15
