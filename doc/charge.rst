Charge balance of the gates
===========================

An SABL gate hides its data only if it draws the same charge in every cycle.
In the schematic this follows from the circuit: exactly one rail of every pair
rises, and every node of the pull-down network is discharged in every cycle.
In the drawn gate every wire adds capacitance, and a wire that couples to one
rail of a pair more than to the other makes the charge follow the data. Each
gate is therefore held to a charge row of its own in the specification, on the
netlist that ``signoff extract`` writes.

The gate charge bench
---------------------

``benches/gate_charge.tcl`` simulates one gate at a time. The sign-off runs it
as the benches ``gate_charge_and`` and ``gate_charge_xor`` at tt and ss, on
the extracted netlist, and judges the rows ``gate_charge_and`` and
``gate_charge_xor`` (at most 1.0 %) and their stretch rows (0.5 %, printed
only). You can run it on its own, for example on a schematic or on a netlist
you have changed by hand::

    signoff extract signoff/fisbox.toml fisbox_and2_1 fisbox_xor2_1
    tclsh benches/gate_charge.tcl -corner ss fisbox_and2_1
    tclsh benches/gate_charge.tcl -corner tt -netlist spice/fisbox_and2_1.spice fisbox_and2_1

Outside the sign-off you must give ``-corner`` (tt or ss). The bench writes
one run folder for each arrival under ``build/gate_charge/CELL/CORNER`` and
runs ngspice in each with one thread, at most as many at once as the machine
has cores (``FISBOX_WORKERS`` sets another count).

===============  ==============================================================
Stimulus         Value
===============  ==============================================================
Sources          ideal, 60 ps edges, 4 ns period, CLK high for 2 ns
Inputs           rise 100 ps after CLK rises and fall when CLK falls
Sequence         two warm-up cycles, then a cyclic de Bruijn sequence of the
                 four legal inputs, so the 16 measured cycles hold every
                 ordered pair of inputs exactly once
Load             each output rail drives the A pair of a second instance of
                 the same cell on its own supply, whose B pair is set, so each
                 rail sees one gate input
Step             5 ps at most
===============  ==============================================================

The charge of a cycle is counted from one CLK rise to the next. It is the
charge that VDD delivers, plus the charge that the CLK source and each input
source deliver while their rail is high (from the start of its rise to the
start of its fall). In a macro the gate that drives an input pays for that
rail from the same supply, and over a whole cycle the input sources deliver
almost no net charge, so VDD alone would hide the input side.

The bench runs four arrivals and prints these figures.

======================  =======================================================
Figure                  Meaning
======================  =======================================================
``ned_together_pct``    (max - min) / max of the 16 cycle charges, pairs
                        arriving together
``ned_b_late_pct``      the same with the B pair 200 ps late
``ned_a_late_pct``      the same with the A pair 200 ps late, printed only
``ned_late_fall_pct``   pairs together, inputs falling 100 ps after CLK as
                        they do behind an SABL gate, printed only
``ned_pct``             the worse of together and B late, which the rows judge
``memory_pct``          the largest change of a cycle's charge with the input
                        before it, over the largest cycle charge (together)
``mean_fc``             mean charge of a cycle (together), in fC
======================  =======================================================

``tests/gate_charge.test`` checks the counting twice at ss. A hand estimate
from the extracted capacitances and the device capacitances per um of width
reads under the bench, because the sense amplifier and the inverters draw
short-circuit current that no capacitance sum holds: 8.8 % under it on the
24-site gates and 10.3 % under it on the resized gates of commit 52337f2,
whose 2.20 um inverter PMOS draws more of it. That is past the test's 10 %,
so the comparison is now a listed miss. A second simulation, in which
extracted AND gates drive the inputs, a kit buffer drives CLK and only
supplies are integrated, agrees with the bench's late-fall arrival within
6 % (+5.8 % on commit 52337f2). A dropped A pair (under 5 % of a cycle) is
within both comparisons' 10 % and is a listed miss of the test.

Figures
-------

Before is commit 9cb3986, after is the layout of commit 4640f3c, both
extracted by ``signoff extract`` and simulated by the bench of commit
3ae340b (``tclsh benches/gate_charge.tcl -corner CORNER CELL``, with
``-netlist`` pointing at the extraction of 9cb3986 for the before column).
Spreads are in %, the mean in fC.

=========  ======  ======  ========  ======  ======  =========  ======  ======
Gate       Corner  State   Together  B late  A late  Late fall  Memory  Mean
=========  ======  ======  ========  ======  ======  =========  ======  ======
AND        tt      before  2.12      1.80    4.53    1.63       0.39    28.54
AND        tt      after   0.67      0.48    2.17    1.06       0.28    29.56
AND        ss      before  2.27      1.97    4.17    1.66       0.46    25.27
AND        ss      after   0.73      0.50    1.95    0.97       0.33    26.26
XOR        tt      before  3.64      3.61    4.05    3.92       0.57    28.66
XOR        tt      after   2.24      2.34    2.29    2.65       0.44    29.89
XOR        ss      before  3.72      3.67    4.09    4.04       0.62    25.38
XOR        ss      after   2.27      2.36    2.33    2.65       0.49    26.55
=========  ======  ======  ========  ======  ======  =========  ======  ======

The AND meets its row at both corners. The XOR does not, and its row stays
open in ``signoff/pending``.

The gates were then resized for speed and drawn 26 sites wide (see
:doc:`sizing`): DPDN devices of 0.71 um, two inverter PMOS fingers of 1.10 um
in each half, a 0.60 um inverter NMOS and a 0.32 um precharge PMOS. The table
gives the library's gates as ``signoff run signoff/fisbox.toml`` measured
them on the layout of commit 52337f2.

=========  ======  ========  ======  ======  =========  ======  ======
Gate       Corner  Together  B late  A late  Late fall  Memory  Mean
=========  ======  ========  ======  ======  =========  ======  ======
AND        tt      0.87      0.52    2.47    0.68       0.27    35.58
AND        ss      0.90      0.58    2.23    0.51       0.29    31.42
XOR        tt      1.82      1.87    1.91    2.17       0.42    35.93
XOR        ss      1.83      1.87    1.92    2.14       0.45    31.74
=========  ======  ========  ======  ======  =========  ======  ======

The wider DPDN lowers the XOR's spread from 2.36 % to 1.87 % at ss, and the
AND still meets its row, now worst with the pairs together. Both gates draw
about 20 % more charge a cycle than the 24-site gates.

What was changed
----------------

Magic extracts the coupling between facing edges on the same layer up to
8 um apart (the IHP technology's ``sidehalo``), falling as one over the
distance, and the nearest facing shape shields those behind it. Two wires
several tracks apart therefore still couple, and what counts is which shape
each wire sees first on its own layer. The layout was changed at each cause
of the spread that the design review found.

- The A and A_N pin bars lay on level C directly above ``OUT`` and ``OUT_N``
  on level B, so A coupled 0.164 fF to ``OUT`` only and A_N to ``OUT_N``
  only. The A bars now lie on level D, above a CLK bar on level C that spans
  them, and A couples 0.048 fF to ``OUT``. CLK switches alike in every cycle,
  so its coupling to both rails costs the same charge whatever the data.
- The same move gives CLK a 1.10 um bar that always holds a Metal2 track that
  A does not need, which is what the pin access test asks for.
- The cross-coupled NMOS were widened from 0.5 to 0.71 um and the equaliser
  narrowed from 0.5 to 0.3 um, as the late-arrival study found (see
  :doc:`late_arrival`). This lowers the AND's intrinsic spread, which comes
  from its unequal pull-down network (``N1`` drains one transistor and
  ``N2`` three), and is what brings the AND under 1 %.

The tries below were measured on layouts that were not kept, so their figures
cannot be reproduced from a commit. They are given because they show where
the XOR's spread comes from.

=========================================  ===============  ===============
Try                                        AND ss           XOR ss
=========================================  ===============  ===============
VDD Metal2 shields below B_N and above B,  1.89 (together)  1.07 (B late)
joined at their ends
Metal2 line of ``N1`` as long as           1.24 (B late)    not run
``N2``'s, in the AND
Narrow Via1 pads under the sense           1.12 (together)  2.23 (B late)
amplifier (fails M1.d, reverted)
=========================================  ===============  ===============

The shields balance ``B`` and ``B_N`` (their totals then differ by 0.06 fF,
and neither faces ``N1`` or ``N2``) and take the XOR to about 1 %, but they
close every Metal2 track over the ``B`` and ``B_N`` pin bars, and the bars
cannot move outside the shields without taking the tracks that A and CLK
need. They were therefore not kept.

What is still open
------------------

``tclsh benches/rails.tcl build/extracted/fisbox_xor2_1.spice B/B_N
out/out_n n1/n2`` on the layout of commit 4640f3c shows the couplings that
remain.

- ``B`` and ``B_N`` join their two gates on Metal2 lines stacked over the
  sense amplifier. The lower line (``B_N``) faces the Metal2 lines of ``N1``
  and ``N2`` (0.112 and 0.072 fF) and the upper one (``B``) does not, and
  their totals differ by 0.14 fF, over the 0.05 fF that an input pin pair
  may differ by (``tests/leaf.test`` lists this as a known miss).
- ``OUT_N`` crosses the centre on level A, directly above the Via1 pads of
  ``N1`` and ``N2``, and ``OUT`` crosses on level B above it, so ``OUT_N``
  couples 0.24 fF to ``N2`` against 0.12 fF for ``OUT``.
- In the XOR, ``N2`` reaches the left DPDN drain over Metal1 on track T1,
  above the COM line on T0, and couples 0.45 fF to ``COM`` against 0.06 fF
  for ``N1``.

The 24-site floorplan has no room to shield a Metal2 crossing and keep its
pins reachable, because every Metal1 level between the NMOS contacts and the
PMOS is taken. The fix belongs to the compact redraw of the gates, which
reworks the floorplan.

Pull-down structure
-------------------

A node of the pull-down network that no conducting device joins to ``N1`` or
``N2`` keeps the charge of an earlier cycle, and the gate's charge then
depends on its data. ``make dpdn`` extracts the SABL gates and the macro and
runs ``tclsh checks/dpdn.tcl`` on their netlists. For every state of the
input pairs (each pair with one rail high), it follows the NMOS devices of the
pull-down network whose gates are high, from ``N1`` and ``N2``, and reports
every inner node (``XA``, ``XB``, ``COM``) that it cannot reach, with the gate
and the state. In the macro it checks each of the eight gates, whose nodes
are named after their instance (``xut1_xa``). It exits with 1 and prints
``floating DPDN node`` for each finding, and with 2 when it cannot read a
netlist or tell the pull-down devices apart.

The pull-down devices are those whose drain or source is a net of the
description's ``dpdn`` devices, except a device that matches one of the
description's other devices by its gate and its drain and source (the
equaliser between ``N1`` and ``N2``, the cross-coupled pair and the footer).

On the netlists of the current layouts it finds no floating node in the
AND, the XOR and the eight gates of the macro, over 40 states.
``tests/dpdn.test`` extracts them with ``signoff extract`` and runs the check,
and holds cases that must fail: an AND whose pull-down network is the
four-transistor form, with ``A`` and ``B`` in series to ``N1`` (its node
``XA`` floats while ``A`` and ``B`` are low), a missing ``N2``, a device gated
by a net that is no input, and a garbled line.
