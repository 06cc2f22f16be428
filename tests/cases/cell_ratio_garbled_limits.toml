[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "read_snm_tt"
figure = "read_snm.snm_mv"
min = 150 mV
