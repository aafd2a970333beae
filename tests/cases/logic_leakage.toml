# Sleep leakage of the sequencer's cells, en = 0 and blank = 1.
# Bounds are plausibility limits for a few tens of cells, not the sleep budget.

[[case]]
name = "ff_70c_clk_low"
corner = "mos_ff"
vdd = 1.35
temp = 70
clk = "low"
min_ua = 0.001
max_ua = 20.0

[[case]]
name = "ff_70c_clk_high"
corner = "mos_ff"
vdd = 1.35
temp = 70
clk = "high"
min_ua = 0.001
max_ua = 20.0

[[case]]
name = "tt_27c_clk_low"
corner = "mos_tt"
vdd = 1.35
temp = 27
clk = "low"
min_ua = 0.0001
max_ua = 5.0

[[case]]
name = "tt_27c_clk_high"
corner = "mos_tt"
vdd = 1.35
temp = 27
clk = "high"
min_ua = 0.0001
max_ua = 5.0
