# Pin roles of kn_wrapped_dffn_1, which captures at the falling edge of CLK
clock = "CLK"
edge = "falling"
data = "D"
output = "Q"
