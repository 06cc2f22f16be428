# early point of the architecture, a cell without write assist, which fails
# read_snm_corners and write_margin
set size(pu_w) 2.0
set size(pu_l) 0.15
set size(pd_w) 0.42
set size(pd_l) 0.5
set size(ax_w) 0.42
set size(ax_l) 0.15
