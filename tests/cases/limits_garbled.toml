# Garbled specification: the corner table is never closed.
kind = "cells"

[[corner
name = "typ"
process = "tt"
vdd = 1.2
temp = 25
