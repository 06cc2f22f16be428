# reset times of the recovery tests, those of the placeholders under which the fixtures ran
set size(reset_ns_ff) 0.37
set size(reset_ns_fs) 0.39
set size(reset_ns_sf) 0.44
set size(reset_ns_ss) 0.43
set size(reset_ns_tt) 0.39
set size(vbb) 0.50
