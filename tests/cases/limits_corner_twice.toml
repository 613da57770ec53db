# Test input: the corner typ is given twice.
kind = "cells"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "typ"
process = "ss"
vdd = 1.08
temp = 125
