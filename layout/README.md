# Layouts

Every `.mag` in this folder is written by the Magic Tcl script of the same name, which places each shape at explicit coordinates. Edit the script, then run `make layouts` and commit both. `tests/layout.test` fails if a committed `.mag` differs from what its script places.

| layout | script |
|---|---|
| `fisbox_and2_1.mag` | `fisbox_and2_1.tcl`, with the placement shared with the XOR in `sabl.tcl` |
| `fisbox_xor2_1.mag` | `fisbox_xor2_1.tcl`, with the placement shared with the AND in `sabl.tcl` |
| `fisbox_tap_1.mag` | `fisbox_tap_1.tcl` |
| `fisbox_fill_1.mag` | `fisbox_fill_1.tcl` |

`lib.tcl` holds the drawing procedures and the rails, NWell and port conventions that every row cell shares. `views.tcl` writes the GDS and LEF views into `build/`, and `pinspots.tcl` checks that every signal pin of a LEF view can take a Via1 on a Metal2 track. `pinaccess.tcl` is an OpenROAD script that places one gate in every orientation, Metal2 track phase and row start, runs pin access on each placement and fails on any access error.
