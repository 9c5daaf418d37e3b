# Layouts

Every `.mag` in this folder is written by the Magic Tcl script of the same name, which places each shape at explicit coordinates. Edit the script, then run `make layouts` and commit both. `tests/layout.test` fails if a committed `.mag` differs from what its script places.

| layout | script |
|---|---|
| `fisbox_and2_1.mag` | `fisbox_and2_1.tcl`, with the placement shared with the XOR in `sabl.tcl` |
| `fisbox_xor2_1.mag` | `fisbox_xor2_1.tcl`, with the placement shared with the AND in `sabl.tcl` |
| `fisbox_tap_1.mag` | `fisbox_tap_1.tcl` |
| `fisbox_fill_1.mag` | `fisbox_fill_1.tcl` |

`lib.tcl` holds the drawing procedures and the rails, NWell and port conventions that every row cell shares. `views.tcl` writes the GDS and LEF views into `build/`, and `pinspots.tcl` checks that every signal pin of a LEF view can take a Via1 on a Metal2 track. `pinaccess.tcl` is an OpenROAD script that places one gate in every orientation, Metal2 track phase and row start, runs pin access on each placement and fails on any access error.

## Timestamps

Every `.mag` is saved with `timestamp 0` by `fisbox::finish` in `lib.tcl`, so that the same script always writes the same file. Magic reads a zero timestamp as unknown, and `make build` therefore prints this pair of lines for each layout that `views.tcl` loads:

```
"fisbox_and2_1" has a zero timestamp; it should be written out
    to establish a correct timestamp.
```

The warning is expected, and the layout needs no saving, because its script is the source. A fixed nonzero timestamp would silence it, but Magic writes the timestamp into the GDS as each structure's creation date (1 January 1970 for zero), and a zero timestamp also makes Magic check the bounding box of a cell again whenever a parent cell loads it.
