# limits without a coupling_balance row
kind = "cells"
kit = "ihp-sg13g2"

[[spec]]
name = "rail_balance"
figure = "rails.max_delta_ff"
max = 0.2
unit = "fF"
