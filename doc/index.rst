fisbox user guide
=================

fisbox is a dual-rail cell library in sense-amplifier based logic (SABL) for
IHP SG13G2, with sg13_lv devices at 1.2 V, and a hand-tiled PRIDE Sbox-4 macro
built from it. In the schematic an SABL gate draws nearly the same supply
charge in every evaluation, whatever its data, because exactly one rail of
every pair rises and every internal node of its pull-down network is
discharged in every cycle. After extraction the AND meets its 1 % charge row
at tt and ss and the XOR does not yet (1.9 % at ss), see :doc:`charge`.

.. toctree::
   :maxdepth: 1

   sizing
   clkbuf
   macro
   characterisation
   characterisation_checks
   cells/index
   charge
   late_arrival
   floorplan
   design_review

How the gates work
------------------

Each gate has a clocked sense amplifier on top of a differential pull-down
network (DPDN) of six transistors, 18 transistors in all. While CLK is low,
the sense-amplifier nodes ``OUT`` and ``OUT_N`` are precharged high and both
outputs are low. When CLK rises and both input pairs have arrived, one DPDN
path discharges ``N1`` or ``N2``, the sense amplifier resolves, and exactly one
of ``Q`` and ``Q_N`` rises. The always-on equaliser between ``N1`` and ``N2``
discharges both sides in every cycle.

Inputs and outputs are dual-rail and return to zero. While CLK is low both
rails of every pair must be low. While CLK is high each pair stays low until
its data arrives, then exactly one rail rises and stays high until CLK falls.
Gates cascade like domino logic on one clock.

A gate fires only when every input pair has arrived, and its function says so.
You should read ``Q_N`` of the AND as "A is false and B has arrived, or B is
false and A has arrived".

Cells
-----

===================  ========================  =================================  =====  ===
Cell                 Q while CLK is high       Q_N while CLK is high              Width  Tr.
===================  ========================  =================================  =====  ===
``fisbox_and2_1``    ``A.B``                   ``A_N.(B + B_N) + B_N.(A + A_N)``  12.48  18
``fisbox_xor2_1``    ``A.B_N + A_N.B``         ``A.B + A_N.B_N``                  12.48  18
``fisbox_clkbuf_4``  ``X = A`` (clock driver)  no ``Q_N``                         4.80   4
``fisbox_tap_1``     NWell tie to VDD          substrate tie to VSS               0.96   0
``fisbox_fill_1``    rails and NWell only      no device                          0.48   0
``fisbox_sbox4``     PRIDE Sbox-4 of (1)       macro, pairs X0..X3 to Y0..Y3      42.42  148
===================  ========================  =================================  =====  ===

Widths are in um; every cell is 3.78 um high on the kit's CoreSite. The gates
are tapless: place ``fisbox_tap_1`` so that no active area is more than 20 um
from it (SG13G2 layout rules, rules LU.a and LU.b). The clock driver
``fisbox_clkbuf_4`` has a page of its own (:doc:`clkbuf`), and so has the
macro ``fisbox_sbox4`` (:doc:`macro`), which is 56.84 um high and no row
cell. The release 2 cells are not built yet.

Pins use the kit's names. The Liberty and Verilog functions are written in the
physical pins and include the clock, for example ``Q = CLK & A & B``.

==========================  =========  ===========================================
Pin                         Direction  Use
==========================  =========  ===========================================
``A``, ``A_N``              input      first pair, at the bottom of the DPDN
``B``, ``B_N``              input      second pair, two transistors per rail
``CLK``                     input      precharge while low, evaluate while high
``Q``, ``Q_N``              output     dual-rail result, both low in precharge
``VDD``, ``VSS``            supply     rails on Metal1 at the top and bottom edge
==========================  =========  ===========================================

Layout
------

The layouts are placed by Magic Tcl scripts in ``layout/``: ``sabl.tcl`` holds
the placement that the AND and the XOR share, and each cell's script names
the nets of the three DPDN top drains, which is the only difference between
the two gates. The device widths come from the circuit descriptions in
``cells/``, and the script refuses a description whose widths it does not
draw.

- VDD and VSS are 0.44 um Metal1 rails centred on the cell's top and bottom
  edges, as in the kit's cells. NWell runs from y = 1.75 to 4.17 um and
  0.24 um past each side.
- The gates are 26 sites (12.48 um) wide and mirror-symmetric about their
  centre line. The sense amplifier sits in the centre: the cross-coupled
  NMOS ``X1`` and ``X2`` with the equaliser between them, and the
  cross-coupled PMOS above. Each half holds, from the centre outwards, its
  three-transistor DPDN cluster, its A input device, one 0.94 um finger of
  the footer with the precharge transistor above it, and the output inverter
  of its rail, whose PMOS has a second 1.10 um finger outside ``Q``. ``Q`` is on the left edge and ``Q_N`` on the right.
- The A devices sit in their own strip beside the footer and share no
  diffusion with the DPDN clusters; each cluster's internal node (``xa`` or
  ``xb``) reaches its A device over a Metal1 jumper of 1.7 um, where the
  25-site layout before it crossed the whole cell. CLK reaches the footer fingers and the
  precharge transistors through a poly lane under the NMOS.
- Every NMOS gate keeps 0.30 um (rule pSD.j) from the ties under the VSS rail
  of a neighbouring row, which limits an NMOS finger to 0.94 um. The 1.88 um
  footer is drawn as two fingers, one in each half.
- Metal2 inside the gate: the ``N1`` or ``N2`` lines from the sense amplifier
  to the DPDN tops (y = 0.70 to 1.83 um, listed as obstructions in the LEF
  view) and the lines that join the two halves of ``B`` (y = 3.07 to
  3.28 um) and of ``B_N`` (y = 2.66 to 2.89 um), which belong to those pins.
  All of it lies within x = 3.7 to 8.8 um. ``make tracks``
  (``tclsh layout/m2tracks.tcl``) counts the platform's vertical Metal2
  tracks that cross a whole gate clear of it: 16 or 17 of the 29 or 30 over
  each gate, by the phase of the cell against the track grid.
- Every signal pin holds a Metal1 bar at least 0.71 um long and 0.21 um high,
  so a Via1 on a Metal2 track of the ORFS platform (0.42 um pitch) lands
  inside it wherever the cell is placed on the site grid.
  ``tclsh layout/pinspots.tcl lef/*.lef`` checks this on the LEF views, and
  ``make test`` runs it.
- The A and A_N bars lie on level D above a CLK bar on level C on each side.
  The CLK bar shields A from ``OUT`` and is 1.10 um long, so CLK always has a
  Metal2 track that A does not need. ``tests/pinaccess.test`` runs OpenROAD's
  pin access (``layout/pinaccess.tcl``) on each gate in all four
  orientations, at all seven Metal2 track phases and on the four rows that
  each orientation can start on (112 placements), and fails on any access
  error. The routed block, not built yet, is what proves routing in a real
  block.

Rail balance
------------

Both rails of every pair must load their driver and couple to every other net
alike, or the charge of a cycle depends on the data. ``benches/rails.tcl``
reads a netlist extracted by ``signoff extract`` and prints, for each pair,
the difference of the two rails' total capacitance and the largest difference
of their capacitance to any one other net. ``make rails`` runs it on both
gates and keeps the output in ``benches/rails_cells.txt``, whose header names
the last commit of its inputs. The figures below are from that run, with the
inputs of commit 52337f2.

=================  ==============  ===================  ===============
Gate               Worst total     Worst coupling       To net
                   delta (fF)      delta (fF)
=================  ==============  ===================  ===============
``fisbox_and2_1``  0.0916 (B/B_N)  0.1995 (Q/Q_N)       ``OUT``
``fisbox_xor2_1``  0.1310 (B/B_N)  0.1995 (Q/Q_N)       ``OUT``
=================  ==============  ===================  ===============

The worst coupling is each output rail to the input of its own inverter:
``Q`` lies beside ``OUT`` and ``Q_N`` beside ``OUT_N``, so their coupling to
``OUT`` differs although the halves are mirror images. It is 0.0005 fF under
the 0.2 fF of the macro's rows, and the second inverter PMOS finger is joined
to the first above the PMOS for that reason: joined on level B in a trial layout
that was not kept, its poly ran under ``Q``'s wire and ``tests/leaf.test``
read 0.208 fF.

The same command on the internal pairs, with the layout of commit 52337f2
(``tclsh benches/rails.tcl build/extracted/fisbox_and2_1.spice xa/xb n1/n2
out/out_n`` after ``signoff extract``, and the same for the XOR), gives:

=================  ===============  ===============  ===============
Gate               ``xa``, ``xb``   ``N1``, ``N2``   ``OUT``, ``OUT_N``
                   (fF)             (fF)             (fF)
=================  ===============  ===============  ===============
``fisbox_and2_1``  0.747, 0.736     0.617, 1.252     2.230, 2.336
``fisbox_xor2_1``  0.748, 0.723     1.189, 1.617     2.252, 2.411
=================  ===============  ===============  ===============

``N1`` and ``N2`` differ by design: ``N1`` of the AND drains one DPDN
cluster top and ``N2`` three, and the XOR joins two to each but reaches them
over wires of unequal length.

``tests/leaf.test`` holds both gates to the 0.2 fF of the macro's spec rows,
so that a gate cannot break the macro's rail balance on its own, and each
input pin pair to 0.05 fF in total (the B pair is a listed miss, see
:doc:`charge`).

Views
-----

==============  ============  ======================================================
View            Folder        Made by
==============  ============  ======================================================
description     ``cells/``    source, not generated
layout          ``layout/``   ``layout/CELL.tcl`` in Magic, committed as ``.mag``
schematic       ``spice/``    ``gen/views.tcl`` from ``cells/``, never from layout
Verilog         ``verilog/``  ``gen/views.tcl`` from ``cells/``, with path delays
                              from the typical Liberty
LEF             ``lef/``      ``layout/views.tcl`` (Magic ``lef write``)
Liberty         ``lib/``      ``char/char.tcl`` at tt and ss (:doc:`characterisation`);
                              the macro's in ``lib/macro/``, ``char/macro.tcl``
                              (``make char-macro``, :doc:`macro`)
GDS             ``build/``    ``layout/views.tcl``, never committed
==============  ============  ======================================================

The macro's description ``cells/fisbox_sbox4.tcl`` holds instances of the
library's cells instead of devices, one line for each gate of equation (1) and
one for the clock driver, with every port of each cell connected by name. Its
schematic is a subcircuit of ``X`` lines that call the cells' subcircuits, and
its Verilog model is a structural module, so that completion and the clock
come from the cells' own models. Its specify block comes from the macro's own
typical Liberty, ``lib/macro/fisbox_sbox4_tt_1p20V_25C.lib`` (:doc:`macro`). In ``spice/fisbox.spice`` and
``verilog/fisbox.v`` the macro follows the row cells (``gen/library.tcl
-macro fisbox_sbox4``), and ``lef/fisbox.lef`` holds the row cells only.

``make`` places the layouts, builds every view into ``build/``, characterises
every cell, refreshes the committed ``spice/``, ``verilog/``, ``lef/`` and
``lib/`` and runs the benches.

Magic writes every shape of a pin's net into the pin, poly included.
``layout/views.tcl`` moves the poly of each pin into the macro's OBS
(``layout/lefpoly.tcl``), so a router reaches every pin on metal, as on the
kit's cells. ``tests/lefpoly.test`` checks the committed LEF views for it.
``make test`` builds into ``build/`` only, runs the unit tests and then
``signoff run signoff/fisbox.toml``, whose ``rebuilt`` check compares the
committed views with the ones just built.

Sign-off
--------

Only a run whose last line is ``SIGNOFF PASS`` is signed off. Today the run
ends in ``SIGNOFF OPEN``: ``drc``, ``lvs``, ``pex``, ``lef``, ``original``,
``abutment``, ``logic``, ``liberty``, ``arcs``, ``rebuilt`` and ``lock`` pass
for the five cells, and every other check is an open item of
``signoff/pending``, which lists everything of the specification that is not
built or not met yet.
