# Limits whose corner lacks its temperature
kind = "cells"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.40
