# cell list case
include = "signoff/fisbox.limits.toml"

[library]
cells = ["fisbox_and2_1", "fisbox_xor2_1", "fisbox_tap_1"]
tap = "fisbox_tap_1"
