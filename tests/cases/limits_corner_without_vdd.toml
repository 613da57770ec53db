# Specification whose only corner gives no vdd.
kind = "cells"

[[corner]]
name = "typ"
process = "tt"
temp = 25
