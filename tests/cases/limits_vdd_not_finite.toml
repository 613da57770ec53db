# Test input: a corner whose vdd is not finite.
kind = "cells"

[[corner]]
name = "typ"
process = "tt"
vdd = nan
temp = 25
