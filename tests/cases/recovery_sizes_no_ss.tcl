# the recovery test table without a reset time for ss
set size(reset_ns_ff) 0.37
set size(reset_ns_fs) 0.39
set size(reset_ns_sf) 0.44
set size(reset_ns_tt) 0.39
set size(vbb) 0.50
