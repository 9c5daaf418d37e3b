Sbox-4 macro
============

``fisbox_sbox4`` is the PRIDE Sbox-4 of equation (1) of the reference study,
built from eight SABL gates of the library and one clock driver. Its inputs
``X0`` to ``X3`` and outputs ``Y0`` to ``Y3`` are dual-rail pairs that return
to zero, and ``CLK`` clocks every gate through the macro's own
``fisbox_clkbuf_4``.

===================  =========  ===================================================
Pin                  Direction  Place
===================  =========  ===================================================
``X0`` .. ``X3``     input      Metal2, top edge, with their ``_N`` rails
``Y0``, ``Y2``,      output     Metal2, right edge, with their ``_N`` rails
``Y3``
``Y1``               output     Metal2, left edge, with ``Y1_N``
``CLK``              input      Metal2, bottom edge
``VDD``, ``VSS``     supply     Metal2 lines over the whole height near the left
                                edge
===================  =========  ===================================================

The pins on the top and bottom edges sit on the platform's vertical Metal2
tracks (x a multiple of 0.42 um from the macro's origin), and each pin on a
side edge covers a horizontal Metal3 track (y a multiple of 0.48 um) with room
for a Via2, so the pins line up with the block's tracks when the macro is
placed on both grids.

The LEF view (``lef/fisbox_sbox4.lef``, CLASS BLOCK) holds each signal pin as
its Metal2 piece within 0.42 um of the edge, and everything else on Metal1
and Metal2 as one obstruction, so that a router reaches every pin at the edge
and never lands on a line or track inside (``layout/views.tcl`` writes it with
Magic's ``lef write -hide`` and ``layout/lefblock.tcl`` cuts the pins). The
supply pins are the two Metal2 lines at x = 1.26 and 1.68 um. The VDD and VSS
lines of both columns join them through the slices' rails, but only those two
are pins.

Circuit
-------

The description ``cells/fisbox_sbox4.tcl`` holds one instance for each gate of
equation (1):

==========  ===================  =======  =================
Instance    Cell                 A        B
==========  ===================  =======  =================
``UT1``     ``fisbox_and2_1``    ``X3``   ``X2``
``UT2``     ``fisbox_and2_1``    ``X2``   ``X1``
``UY3``     ``fisbox_xor2_1``    ``X1``   ``T1``
``UY2``     ``fisbox_xor2_1``    ``X0``   ``T2``
``UT3``     ``fisbox_and2_1``    ``Y3``   ``Y2``
``UY1``     ``fisbox_xor2_1``    ``X3``   ``T3``
``UT4``     ``fisbox_and2_1``    ``Y2``   ``Y1``
``UY0``     ``fisbox_xor2_1``    ``X2``   ``T4``
``UCLK``    ``fisbox_clkbuf_4``  ``CLK``  (its ``X`` is ``CLKI``)
==========  ===================  =======  =================

``gen/views.tcl`` writes the hierarchical schematic and a structural Verilog
model from it. The model includes the cells' own models, so its outputs carry
completion: an output pair stays low until every pair that it depends on has
arrived. ``signoff run`` checks the model against the extracted macro with 80
vectors of its own (``vectors`` of the macro's entry in
``signoff/fisbox.toml``): the 16 inputs, each after a precharge with every rail
low, with one pair arriving before the others.

Layout
------

``layout/fisbox_sbox4.tcl`` places the cells and draws every wire at explicit
coordinates, and writes ``layout/fisbox_sbox4.mag``. The macro is a stack of
four slices and five channels, from the bottom:

=======  ===========  ========================================================
Part     Height (um)  Contents
=======  ===========  ========================================================
C4       2.20         clock ``CLKI`` to the CLK pins of slice y0
y0       3.78         ``UT4``, tap, ``UY0``, the clock driver
C3       12.76        ``T4``, ``Y0``, ``X2``, ``Y1``, ``Y2``, ``T3``
y1       3.78         flipped: ``UY1``, tap, ``UT3``, fill
C2       11.80        ``Y3``, ``X3``, ``CLKI``, ``X2``, ``X0``, ``Y2``
y2       3.78         ``UT2``, tap, ``UY2``, fill
C1       12.76        ``T2``, ``X1``, ``X2``, ``X3``, ``T1``, ``Y3``
y3       3.78         flipped: ``UT1``, tap, ``UY3``, fill
C0       2.20         clock ``CLKI`` to the CLK pins of slice y3
=======  ===========  ========================================================

A slice is one CoreSite row of abutted cells, its AND and XOR on either side
of a tap, so that no device is farther than 12 um from a tie. Slices y3 and y1
are flipped, so that the B pins of every gate, which a gate offers on its VDD
side only, face C1 or C3. Slice y1 puts its XOR on the left and its AND on the
right, under the XORs that drive the AND, which shortens ``Y3``, ``Y2`` and
``Y1``.

Every pair between gates runs on Metal1 tracks in a channel, at the platform's
0.48 um pitch, and on Metal2 lines at 0.42 um in two columns, the inputs' on
the left and the outputs' and the clock's on the right. The two rails of a
pair are never side by side: a VSS line runs between them and between
neighbouring pairs, so each rail sees VSS on both sides. Metal2 reaches each
gate pin straight from the channel, with a Via1 on the pin's Metal1 bar or
onto the B and B_N Metal2 lines of the gate. The clock comes to every gate
from its VSS side (C4, C2, C0) and to both of its CLK bars, because on the VDD
side the CLK bar lies between the A and B_N pins and coupled to one rail of
each pair. ``layout/fisbox_sbox4.tcl`` extends the shorter rail of every pair
along its own track until both rails have the same length of wire.

Metal3 and above hold nothing, so a block can route over the macro.

``signoff run`` passes drc, lvs (148 devices, 19 ports), pex, lef and original
for the macro, and logic at tt and ss. ``signoff/pending`` lists what is open,
among it the macro's evaluation time, its rail balance and its area.

Rail balance
------------

The rails bench compares the two rails of every pair of the macro on its
extracted netlist. It takes the pairs from ``cells/fisbox_sbox4.tcl``: the
port pairs ``X0`` to ``X3`` and ``Y0`` to ``Y3``, and the pairs ``T1`` to
``T4`` between the gates. For each pair it gives the rail's capacitance, the
difference of its two rails' capacitance and the largest difference of their
coupling to any one other net, and it fails, naming the rail, when a rail of
the macro is missing from the netlist. The sign-off runs it as the bench
``rails`` (``tclsh benches/rails.tcl -macro fisbox_sbox4``) on the netlist
that it extracts; you can run it alone with ``signoff sim signoff/fisbox.toml
rails --corner tt``. On the layout of commit c60b1d1 (unchanged since) it
gives:

=======  ===========  ==============  =========================
Pair     Rail (fF)    Delta (fF)      Coupling delta (fF)
=======  ===========  ==============  =========================
``X0``   20.4         0.14            0.19 (to ``CLKI``)
``X1``   18.4         0.20            0.20 (to ``VSS``)
``X2``   37.6         0.05            0.32 (to ``X3``)
``X3``   23.5         0.09            0.27 (to ``X2_N``)
``T1``   7.8          0.29            0.22 (to ``X3``)
``T2``   7.0          0.35            0.64 (to ``VSS``)
``T3``   7.6          0.47            0.30 (to ``VSS``)
``T4``   7.1          0.24            0.69 (to ``VSS``)
``Y0``   5.5          0.19            0.22 (to ``OUT_N`` of ``UY0``)
``Y1``   9.3          0.19            0.42 (to ``VSS``)
``Y2``   24.9         0.00            0.26 (to ``Y1_N``)
``Y3``   21.9         0.03            0.22 (to ``OUT_N`` of ``UY3``)
=======  ===========  ==============  =========================

Equal wire lengths do not give equal capacitance, because the rails mix
Metal1 and Metal2 differently near the pins, and the extension that evens the
lengths runs between VSS lines on one rail only. The largest delta is 0.47 fF
on ``T3`` and the largest coupling delta 0.69 fF, ``T4`` to ``VSS``, over the
0.2 fF of the rail and coupling rows, which stay open in ``signoff/pending``.

Evaluation time
---------------

``make timing`` runs ``benches/timing.tcl`` on the extracted macro at tt and
ss and keeps the report in ``benches/timing_results.txt``. The X pairs come
from extracted ANDs clocked on the same clock, through a ``fisbox_clkbuf_4``
of their own, and every Y rail carries the A pin of an extracted AND. CLK is
4 ns high and 2 ns low.

With the inputs of commit c60b1d1 the macro evaluates in 2.278 ns at ss and
in 1.389 ns at tt, the worst of the 16 inputs being input 0, and no losing
rail passes 0.046 V. The inputs differ by 50 ps at most. This is over the
1.6 ns of the evaluation row, and over the 1.95 ns of the eight gates on the
sizing bench (see :doc:`sizing`), whose rails carried 7 fF of wire: here
``Y2`` and ``Y3`` carry 25 and 22 fF, because they run from one slice to the
next over the full width of the gates and out to their pins. The macro meets
a 5.8 ns clock with 2.9 ns high (2.278 x 1.25 = 2.85 ns).

The inputs in these runs arrive together. How closely the ports must be
aligned is for the charge bench to state, which applies each port pair 100 ps
early and late and is not built yet. Until then the ports should arrive
together: a single AND spreads 2.23 % in charge at ss with its A pair 200 ps
late (the gate charge bench, see :doc:`charge`).

The first drawn form, which was not committed, had the two rails of each
pair side by side. There 40 % of each output rail's capacitance coupled to its
partner (``benches/rails.tcl`` on its extraction), and ``tclsh
benches/timing.tcl -corner ss`` on the same netlist refused the run, because a
losing rail reached 0.124 V, more than 10 % of VDD. The VSS line between the
rails holds the losing rails under 0.05 V.

Liberty
-------

The macro's Liberty is kept apart from the library's, in
``lib/macro/fisbox_sbox4_tt_1p20V_25C.lib`` and
``lib/macro/fisbox_sbox4_ss_1p08V_125C.lib``. ``make char-macro`` extracts
the macro with ``signoff extract`` and runs ``char/macro.tcl`` at each corner;
``make`` and ``make test`` do not, since a corner takes about an hour of one
core.

* **Functions.** Each output rail's function is composed from the functions
  of the instances that drive it, by substitution, so it holds the clock and
  completion of every gate on the way, as the structural Verilog does.
* **Arcs.** 64 in all: ``CLK`` to each of the eight output rails, rise and
  fall, and each input rail to each output rail that it can complete (rise
  only, since an input rail rises while ``CLK`` is high and falls only after
  ``CLK`` falls). The energy of a cycle is shared equally by the four output
  rails that rise in it, as ``internal_power`` related to ``CLK``.
* **Side states.** Every side state of every arc is simulated once at slew
  0.2 ns and load 0.02 pF (80 runs, each measuring every output that it
  raises); each arc then keeps its slowest side state at all nine points of
  its 3 by 3 table (slews 0.05, 0.2 and 0.5 ns; loads 0.005, 0.02 and
  0.06 pF). The note above each arc names its side state.
* **Time step.** 5 ps, as for the gates. A coarser step would have been
  allowed if one arc agreed with a 5 ps run within 1 %. Two trials at tt on
  the netlist of commit 63921a9 (``tclsh char/macro.tcl -corner tt -step_ps
  20`` and ``-step_ps 10``, the code of commit b575d2c) missed it on the arc
  from ``CLK`` to ``Y0``: 9.95 % at 20 ps and 2.12 % at 10 ps, both on the
  fastest rise slew (0.0525 ns at 0.005 pF). So the tables are at 5 ps.

``make char-macro`` with the inputs of commit b575d2c, 8 workers
(``char/results_fisbox_sbox4_tt.txt`` and ``_ss.txt``):

======  ===========  ===============  ==================  ===========
Corner  Sweep runs   Side states      Core time (s)       Wall (s)
                     in the tables    sweep and tables,
                                      then pins and
                                      leakage
======  ===========  ===============  ==================  ===========
tt      80           44               3704.9 + 84.0       534.7
ss      80           46               4551.8 + 114.0      627.2
======  ===========  ===============  ==================  ===========

That is 63.2 core-minutes at tt and 77.8 at ss.

**Second computation.** ``benches/macro_sta.tcl`` times the timing bench's
circuit (``benches/macro_sta.v``: the four driving ANDs, their clock driver,
the macro and an AND's A pair on every output) in OpenSTA from the committed
Liberty of the gates and of the macro, and sets the latest output rise after
``CLK`` against ``eval_ns`` of ``benches/timing_results.txt``, which ngspice
measured on the extracted circuit. It must lie within 0.95 to 1.2 times the
bench, since each arc holds its slowest side state. With the Liberty of
commit b575d2c's inputs: 1.4767 ns against 1.389 ns at tt (1.063) and
2.4288 ns against 2.278 ns at ss (1.066), both on ``Y0_N``.
``tests/macro_sta.test`` runs it at both corners.

**Sign-off.** ``signoff/fisbox_sbox4.toml`` is a configuration of the macro
alone with its own Liberty. ``make test`` runs its ``liberty`` check
(``signoff run signoff/fisbox_sbox4.toml --only liberty``), which passes:
OpenSTA and Yosys read both files, the pins, area and functions agree with
the other views and every arc that the functions call for is present. Its
``arcs`` check, which would simulate the tables again, is not run: see the
row ``char:fisbox_sbox4:arcs`` of ``signoff/pending``.

The macro's Verilog model now has a specify block from the typical Liberty,
at 0.05 ns and 0.005 pF, beside its instances, whose models keep their own
delays. Simulators differ in how they join a module's path delays with the
delays inside it; VCS by default takes the longer of the two.

Area
----

The macro is 42.42 by 56.84 um, 2411 um\ :sup:`2`. The floorplan budget (see
:doc:`floorplan`) was about 1632 um\ :sup:`2` with the two rails of each pair
side by side, and the area goal of the specification is 1240 um\ :sup:`2`.
The VSS lines between the rails add about 22 % to the channels and the
columns, and the clock channels C0 and C4 add 187 um\ :sup:`2`. The same
S-box built from kit cells, four ``sg13g2_xor2_1`` and four ``sg13g2_and2_1``,
holds 94 um\ :sup:`2` of cells.
