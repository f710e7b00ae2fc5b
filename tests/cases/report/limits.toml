kind = "cells"

[[spec]]
name = "carry_stage"
figure = "carry.stage_ratio"
max = 0.5

[[spec]]
name = "hold_margin"
figure = "carry.margin_ps"
min = 0
