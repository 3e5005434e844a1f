# test input of scripts/results_table.py: a drawn block's configuration, one row on its extracted layout
name = "vco"
[[spec]]
name = "vco_high"
figure = "vcoring.f_highest_ghz"
min = 1.0
unit = "GHz"
about = "highest frequency, extracted"
