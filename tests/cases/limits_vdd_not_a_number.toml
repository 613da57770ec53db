# Specification whose only corner gives vdd as a word.
kind = "cells"

[[corner]]
name = "typ"
process = "tt"
vdd = "high"
temp = 25
