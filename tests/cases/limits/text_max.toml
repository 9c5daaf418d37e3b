# leaf limits case with a max given as text
[[spec]]
name = "rail_balance"
max = "0.2"

[[spec]]
name = "coupling_balance"
max = 0.2
