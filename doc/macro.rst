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

Metal3 and above hold nothing, and the LEF leaves them open. The VSS Metal3
shield that would keep a block wire from loading one rail of a pair is not
built yet, so a block that routes over the macro unbalances its rails. You
must put a Metal3 routing blockage over it.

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
next over the full width of the gates and out to their pins. With the bench's
loads the macro meets a 5.8 ns clock with 2.9 ns high (2.278 x 1.25 =
2.85 ns). At ss with the largest load of its Liberty (0.06 pF on each Y rail)
2.9 ns high is not enough, because the ss Liberty (``make char-macro``, inputs
of commit 0dc2a71) gives 2.79 ns from CLK to ``Y0`` there at the fastest clock
slew. The macro's Liberty gives the time for other loads.

The inputs in these runs arrive together. How closely the ports must be
aligned is given under Charge balance below.

The first drawn form, which was not committed, had the two rails of each
pair side by side. There 40 % of each output rail's capacitance coupled to its
partner (``benches/rails.tcl`` on its extraction), and ``tclsh
benches/timing.tcl -corner ss`` on the same netlist refused the run, because a
losing rail reached 0.124 V, more than 10 % of VDD. The VSS line between the
rails holds the losing rails under 0.05 V.

Charge balance
--------------

The charge bench (``benches/charge.tcl``) measures the supply charge that the
extracted macro draws in each cycle. It runs the timing bench's circuit with
the macro's ``VDD`` pin on a source of its own, so the port drivers and the
output loads are not counted. After a warm-up cycle it applies the 16 inputs
once each at a 5 ps step and integrates the macro's supply current from one
CLK rise to the next. Every figure comes from the 16 cycle integrals only, so
an output that does not rise in its cycle moves the figures (the report lists
it) and does not stop the run.

==================  ==========================================================
Figure              Meaning
==================  ==========================================================
``ned_pct``         (max - min) / max of the 16 cycle charges
``nsd_pct``         standard deviation of the 16 charges over their mean
``mean_fc``         mean charge of a cycle, in fC
``charge_inputN``   charge of the cycle of input N, in fC
==================  ==========================================================

The sign-off runs it as the bench ``charge`` at tt and ss against the rows
``charge_ned`` (1.0 %), ``charge_nsd`` (0.25 %) and the stretch row
``charge_ned_stretch`` (0.5 %). ``make charge`` writes
``benches/charge_results.txt``. A run costs about 230 to 260 s of one core at
each corner.

With the ports together, ``make charge`` (inputs of commit 1db7228) gives:

======  =========  =========  ==========
Corner  ned_pct    nsd_pct    mean_fc
======  =========  =========  ==========
tt      0.3568     0.0969     470.81
ss      0.3615     0.0980     418.55
======  =========  =========  ==========

==========  ========  ========  ==========  ========  ========
Input       tt (fC)   ss (fC)   Input       tt (fC)   ss (fC)
==========  ========  ========  ==========  ========  ========
0           471.054   418.775   8           471.093   418.806
1           470.692   418.445   9           471.442   419.137
2           471.311   418.999   10          471.253   418.941
3           470.963   418.729   11          470.078   417.919
4           471.113   418.821   12          470.900   418.616
5           470.709   418.467   13          469.760   417.622
6           470.414   418.204   14          470.406   418.145
7           471.209   418.899   15          470.526   418.261
==========  ========  ========  ==========  ========  ========

Both rows and the stretch row are met at both corners. The clock driver's
output net alone holds 114 fF, about 29 % of a cycle's charge.

``benches/charge_hand.tcl`` checks one cycle (input 0 after the warm-up)
against a sum of C times V over the nodes that the cycle charges, read from
the extracted netlist: 412.7 fC against the bench's 471.1 fC at tt (1.141)
and 368.8 fC against 418.8 fC at ss (1.136). The rest is short-circuit
current, which no capacitor sum holds. ``tests/charge.test`` requires 1.0 to
1.3 times the sum.

**Port arrival.** The sign-off's charge bench applies the 16 inputs with the
four X pairs arriving together. ``benches/charge_arrival.tcl`` repeats the
run with each pair 100 ps early and 100 ps late against the other three, nine
runs a corner, and reports each run's ``ned_pct``, ``nsd_pct`` and
``mean_fc`` with the worst ``ned_pct``. A moved pair's driving AND is clocked
from a clock buffer of its own, and its A pair, B rail and buffer input move
by the same time, so the whole waveform of the pair moves, precharge
included. Stand-in ANDs keep four CLK pins on each buffer, so that both
buffers switch as fast as the shared one. The nine runs take about 50
core-minutes a corner, so they run outside CI (``FISBOX_WORKERS=3 make
charge-arrival``, or one arrival with ``tclsh benches/charge.tcl -corner ss
-arrival X1:-100``). ``benches/charge_arrival_results.txt`` came from the
files of commit 1db7228 before it was made (its first line says "inputs at
55beca4 with uncommitted changes"):

=========  ===========  ===========
Arrival    tt ned_pct   ss ned_pct
=========  ===========  ===========
together   0.3568       0.3615
X0 early   0.3570       0.3627
X0 late    0.3553       0.3611
X1 early   0.4516       0.4138
X1 late    0.3497       0.3559
X2 early   0.3416       0.3548
X2 late    0.3822       0.3772
X3 early   0.3299       0.3418
X3 late    0.3857       0.3828
=========  ===========  ===========

The worst arrival is X1 early at both corners, 0.45 % at tt and 0.41 % at ss,
within the 1.0 % of ``charge_ned``. You must keep each X pair within 100 ps
of the others. Larger skews, and several pairs skewed at once, have not been
measured.

Planted faults
--------------

The sign-off's ``faults`` check applies each patch of ``tests/faults/`` to a
copy of the project, remakes what it touches and runs the check that must
catch it. The gate faults change a leaf cell's description, and their build
remakes its views and redraws its layout with a small Magic script, so that
the copy stays clean in drc and lvs. A fault in the AND is in all four ANDs
of the macro.

======================  ===============================================  ======================  ===========================
Fault                   Plants                                           Must fail               Result on a copy
======================  ===============================================  ======================  ===========================
missing_pulldown        the AND without the ``B_N`` device of ``XB``     ``charge_ned``          68.5 % at tt, caught
floating_node_charge    the AND's four-transistor pull-down, whose       ``charge_ned``          0.78 %, a listed miss
                        ``XA`` floats while ``A`` and ``B`` are low
floating_node_dpdn      the same                                         ``checks/dpdn.tcl``     caught
open_node               the XOR's ``B_N`` device of ``XA`` cut from      ``charge_ned``          52.9 % at ss, caught
                        ``N1``
unbalanced_rail         ``T2`` through a Metal2 detour                   ``rail_balance``        0.91 fF, open row
one_sided_coupling      a VDD wire beside ``T1``'s line only             ``coupling_balance``    1.00 fF, open row
======================  ===============================================  ======================  ===========================

The floating node costs the macro 0.78 % of spread against the clean 0.36 %,
under the 1.0 % of the row, as the design review expected, so the dpdn check
is what catches it. The two layout faults cannot be caught while the clean
macro already fails its rail rows, and they stay open in
``signoff/pending`` until the rails balance. The gate faults' results
come from ``signoff run signoff/fisbox.toml --only faults`` on a copy of
commit ba375cf, at tt and ss, and the layout faults' from the sign-off of
``.ci/run`` on a clean clone of commit 82f5969, which gave the same figures
for the gate faults.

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

``make char-macro`` ran twice with 8 workers. The first run (inputs of
commit b575d2c) had the machine to itself; the second (inputs of commit
0dc2a71, whose reports are ``char/results_fisbox_sbox4_tt.txt`` and
``_ss.txt``) shared it with other jobs, at a load of 8 to 12 on 8 cores, and
differs from the first only in the leakage states, each now held once. Its
tables equal the first run's.

======  ===========  ===============  ======================  ======================
Corner  Sweep runs   Side states      Core time (s), first    Core time (s), second
                     in the tables    run: sweep and tables   run: sweep and tables
                                      + pins and leakage      + pins and leakage
======  ===========  ===============  ======================  ======================
tt      80           44               3704.9 + 84.0           4918.1 + 93.9
ss      80           46               4551.8 + 114.0          5533.2 + 101.4
======  ===========  ===============  ======================  ======================

On the quiet machine that is 63.2 core-minutes at tt and 77.8 at ss, and 535
and 627 s of wall time.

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
``arcs`` check, which simulates the tables again, takes about 51
core-minutes and runs only by hand (``signoff run signoff/fisbox_sbox4.toml
--only arcs``). On the Liberty of commit ba375cf it passed 328 items, every
delay and slew at both corners among them, and failed one energy item, for a
reason of the sign-off's input sequence (the rows ``char:fisbox_sbox4:arcs``
and ``char:fisbox_sbox4:arcs_energy`` of ``signoff/pending``). An earlier run
found each leakage state of the full input written up to four times, which
the characteriser now writes once.

The same configuration's ``logic`` check, run by hand at commit 9cc91d1,
drives the macro with a sequence of its own from the composed functions, 469
steps. It failed 5 steps of ``Y3_N``, because the sequence lets ``X3_N``
fall while ``CLK`` is high, which no SABL input does: ``UT1`` then holds
``T1_N`` high, as a dynamic gate does, while the combinational function drops
it. ``signoff/fisbox.toml`` runs the macro's logic on the project's own 80
vectors in every sign-off, and they pass.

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
