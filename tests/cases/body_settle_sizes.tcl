# reset times and VBB of the body settling tests
set size(reset_ns_ss) 0.51
set size(reset_ns_tt) 0.43
set size(vbb) 0.50
