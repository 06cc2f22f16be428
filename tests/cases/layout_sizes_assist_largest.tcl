# test case for the layout generators: write assist at the largest sizes of the cell-ratio search, header 40, clamp 24, pull-down 0.84/12 um
set size(ax_l) 0.4
set size(ax_w) 0.42
set size(pd_l) 0.45
set size(pd_w) 0.42
set size(pu_l) 0.15
set size(pu_w) 2
set size(vbb) 0.45
set size(vddc_write) 1.248
set size(wa_clamp_l) 0.15
set size(wa_clamp_w) 24
set size(wa_hdr_l) 0.15
set size(wa_hdr_w) 40
set size(wa_pull_l) 12
set size(wa_pull_w) 0.84
