# Specification without a corner.
kind = "cells"
kit = "ihp-sg13g2"
