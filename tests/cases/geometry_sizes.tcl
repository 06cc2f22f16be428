# test case for the geometry bench: the bitcell sizes of the sizing table of 2026-12-25 02:25 UTC
set size(ax_l) 0.4
set size(ax_w) 0.42
set size(pd_l) 0.45
set size(pd_w) 0.42
set size(pu_l) 0.15
set size(pu_w) 2.4
