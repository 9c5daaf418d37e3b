# leaf limits case with rail_balance given twice
[[spec]]
name = "rail_balance"
max = 0.2

[[spec]]
name = "rail_balance"
max = 0.3
