# Limits with no corner
kind = "cells"
kit = "nokit"

[[spec]]
name = "low_level"
figure = "levels.low_pct"
max = 10
