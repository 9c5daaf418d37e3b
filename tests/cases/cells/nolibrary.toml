[[spec]]
cells = ["fisbox_and2_1"]
