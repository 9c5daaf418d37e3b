# fisbox

fisbox is a dual-rail cell library in sense-amplifier based logic (SABL) for IHP SG13G2, and a hand-tiled PRIDE Sbox-4 macro built from it. Each gate is designed to draw the same supply charge in every evaluation, whatever its data, so that the S-box resists power analysis. After extraction the AND meets its charge row (at most 1 % spread) and the XOR does not yet, and the gates are too slow for the macro's 1.6 ns evaluation row; the user guide's pages Charge balance of the gates and Gate sizing give the figures and their runs. The user guide is in `doc/` (start with `doc/index.rst`).

## Set-up

Run these two commands from the repository root on a machine with the IHP SG13G2 kit under `PDK_ROOT`:

```
make
make test
```

`make` is the main job: it places the layouts from their scripts, generates the schematic, Verilog, GDS and LEF views of every cell, characterises every row cell at tt and ss into the Liberty views in `lib/`, writes the datasheet pages, checks the AND's characterised energy and leakage a second way, and runs the sizing, rail and clock-driver benches. `make test` builds the views and the Liberty into `build/`, runs the project's unit tests and then the sign-off: the liberty check of the macro's own Liberty (`signoff run signoff/fisbox_sbox4.toml --only liberty`) and then `signoff run signoff/fisbox.toml`, whose verdict is the last line. The macro's Liberty in `lib/macro/` comes from `make char-macro`, which neither command runs, since it takes over an hour of one core at each corner.

`make unit` (part of `make test`) runs the test files `FISBOX_TEST_JOBS` at a time (default: the number of cores), the heaviest first by `tests/costs.txt`, and prints each file's output whole when it ends.

## Tools

The project needs Magic, ngspice, KLayout, Netgen, Icarus Verilog, Tcl 8.6 with tcllib, OpenSTA (`sta`, which comes with OpenROAD), and `signoff`, the sign-off command of this machine. `.ci/run` installs the Debian packages that are missing; `signoff` and the kit must already be present.

Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every check that failed is an open item of `signoff/pending`, which lists everything of the specification that is not built or not met yet.

## Budget

Measured core time of the stages that `make test` runs. The characterisation figures are the `core_s` lines of `char/results_tt.txt` and `char/results_ss.txt` (`make views`, inputs of commit 93ea673, 8 workers); they sum the user and system time of every ngspice process.

| stage | core-minutes | run |
|---|---|---|
| characterisation at tt, 25 ngspice jobs | 7.8 | `make views`, commit 93ea673 |
| characterisation at ss, 25 ngspice jobs | 8.1 | `make views`, commit 93ea673 |
| macro timing bench at tt and ss, one ngspice run each | 8.2 | `make timing`, commit c60b1d1 (227 and 267 s of ngspice) |
| macro characterisation at tt, 80 sweep runs and 44 side states at 9 points | 63.2 | `make char-macro`, commit b575d2c, quiet machine (3704.9 + 84.0 s); not part of `make test`. The committed run (commit 0dc2a71, beside other jobs) took 4918.1 + 93.9 s |
| macro characterisation at ss, 80 sweep runs and 46 side states at 9 points | 77.8 | `make char-macro`, commit b575d2c, quiet machine (4551.8 + 114.0 s); not part of `make test`. The committed run (commit 0dc2a71, beside other jobs) took 5533.2 + 101.4 s |

`.ci/run` on a clean clone of commit 82f5969, pinned to two cores (`taskset -c 0,1`), took 3827 s (64 minutes): 571 s to build the views and characterise (252 s of ngspice at tt and 317 s at ss), 1335 s for the unit tests (843 passed, 6 known misses, two test files at a time, `tests/pinaccess.test` alone 1135 s of it), and 1921 s for the sign-off, in which the planted faults took 1078 s and the spec rows 832 s, partly at the same time. That is over the 60 minutes that a CI run may take. On the CI machine the run of commit 63921a9 took 997 s, against 2574 s here on two cores.
