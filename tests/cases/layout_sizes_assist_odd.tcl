# test case for the layout generators: write assist with three header fingers of two widths, clamp fingers of the full 1.445 um, pull-down 0.42/0.5 um
set size(ax_l) 0.4
set size(ax_w) 0.42
set size(pd_l) 0.45
set size(pd_w) 0.42
set size(pu_l) 0.15
set size(pu_w) 2
set size(vbb) 0.45
set size(vddc_write) 1.248
set size(wa_clamp_l) 0.15
set size(wa_clamp_w) 14.45
set size(wa_hdr_l) 0.15
set size(wa_hdr_w) 4.3
set size(wa_pull_l) 0.5
set size(wa_pull_w) 0.42
