[library]
cells = ["fisbox_and2_1",
         "fisbox_xor2_1"]
