# leaf limits case with a row that has no max
[[spec]]
name = "rail_balance"
figure = "rails.max_delta_ff"

[[spec]]
name = "coupling_balance"
max = 0.2
