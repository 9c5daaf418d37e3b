# leaf limits case without coupling_balance
[[spec]]
name = "rail_balance"
max = 0.2

[[spec]]
name = "coupling_balance_stretch"
max = 0.05
