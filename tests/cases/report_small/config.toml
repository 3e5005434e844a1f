# test input of scripts/results_table.py: two rows, one of them a stretch row
name = "pll"
[[spec]]
name = "ring_high"
figure = "ring.f_highest_ghz"
min = 1.0
unit = "GHz"
about = "highest output frequency"

[[spec]]
name = "rj_stretch"
figure = "model.rj_ps"
max = 9
unit = "ps"
stretch = true
about = "stretch jitter"
