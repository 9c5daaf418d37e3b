# leaf limits case with the row's name outside its [[spec]] table
name = "rail_balance"
max = 0.2

[[spec]]
max = 0.3
