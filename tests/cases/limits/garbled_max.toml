# leaf limits case with a max that is no number
[[spec]]
name = "rail_balance"
max = 0.2.1

[[spec]]
name = "coupling_balance"
max = 0.2
