# test case for the layout generators: size sweep point pu_w 3.1, pd_l 0.5
set size(ax_l) 0.15
set size(ax_w) 0.42
set size(pd_l) 0.5
set size(pd_w) 0.42
set size(pu_l) 0.15
set size(pu_w) 3.1
set size(vbb) 0.45
set size(vddc_write) 1.3
set size(wa_clamp_l) 0.15
set size(wa_clamp_w) 1.0
set size(wa_hdr_l) 0.15
set size(wa_hdr_w) 2.0
set size(wa_pull_l) 0.5
set size(wa_pull_w) 0.42
