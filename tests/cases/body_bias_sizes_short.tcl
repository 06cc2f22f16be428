set size(ax_l) 0.15
set size(ax_w) 0.42
set size(pd_w) 0.42
set size(pu_l) 0.15
set size(pu_w) 3.1
set size(vddc_write) 1.3
