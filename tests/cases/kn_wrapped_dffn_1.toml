# Characterisation settings of kn_wrapped_dffn_1, which captures at the falling edge of CLK
clock = "CLK"
edge = "falling"
data = "D"
output = "Q"
loads_pf = [0.001, 0.004, 0.012, 0.03, 0.07, 0.15]

[clock_slope_ns]
typ = 2.9
