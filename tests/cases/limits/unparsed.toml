# leaf limits case with a line that is no key and value
[[spec]]
name = "rail_balance"
max 0.2
