# leaf limits case
kind = "cells"

[[corner]]
name = "tt"
vdd = 1.2

# the stretch row comes first and shares the name's beginning
[[spec]]
name = "rail_balance_stretch"
max = 0.05

[[spec]]
name = "rail_balance"
figure = "rails.max_delta_ff"
max = 0.15
unit = "fF"

[[spec]]
  name="coupling_balance"   # spaced and commented
  max = 0.25   # fF

[[goal]]
figure = "fisbox_sbox4.area_um2"
max = 1240
