Gate sizing
===========

The AND and XOR gates carry every level of the Sbox, so their transistor
widths set the evaluation time of the whole design. Both gates use the same
widths, chosen at the slow corner (``mos_ss``, 1.08 V, 125 C) on the eight
extracted gates joined by equation (1), as the macro joins them. The library
draws these sizes:

===================  ======================  =======================
Role                 Devices                 W (um)
===================  ======================  =======================
Precharge            MP_PRE1, MP_PRE2        0.5
Cross-coupled pmos   MP_X1, MP_X2            0.30
Cross-coupled nmos   MN_X1, MN_X2            0.71
Equaliser            MN_EQ                   0.3
Footer               MN_FOOT                 1.88 (2 x 0.94)
Inverter pmos        MP_Q, MP_QN             2.20 (2 x 1.10 each)
Inverter nmos        MN_Q, MN_QN             0.35
Pull-down network    MN_A to MN_BN2 (six)    0.71
===================  ======================  =======================

Each gate is 26 sites (12.48 um) wide, with a total transistor width of
14.56 um. The inverter PMOS takes two fingers in each half of the gate, the
second one outside the ``Q`` column with its own VDD contact, and that finger
is what makes the gate two sites wider than the 24-site placement.

Sizing on the extracted gates
-----------------------------

The sizing is measured by ``make sizing-extracted`` (``tclsh
benches/sizing_extracted/run.tcl``). For each candidate the bench writes the
circuit descriptions with the candidate's widths, draws both gates with the
layout generator (``FISBOX_CELLS_DIR`` points it at the candidate's
descriptions), extracts them with ``signoff extract`` into the candidate's
folder and simulates the eight extracted gates joined by equation (1), for all
16 inputs after a warm-up cycle. It also runs the gate charge bench on the
candidate's extracted gates, so that speed is never bought with balance.

==========================  =================================================
Condition                   Value
==========================  =================================================
Corner                      ss (``mos_ss``, 1.08 V, 125 C); ``-corner tt``
                            for the typical one
Input pairs                 each from an extracted AND on the same clock, its
                            B pair set, its A pair fed by ideal sources
Wire                        on every rail between gates, a channel rail as
                            long as the candidate's slice (two gates, the tap
                            and 8 sites of clock driver), drawn and extracted
                            by the bench between its partner rail and a VSS
                            wire at the channel pitch of the floorplan budget
                            (``-pitch``, 0.48 um)
Output load                 one gate input on each output rail
CLK                         from ``sg13g2_buf_8`` driving the 12 extracted
                            CLK pins, which gives a 0.076 ns slew (20 to
                            80 %) at ss, 4 ns high and 2 ns low
``eval_ns``                 CLK rise to the last output rail, both at 50 %,
                            worst of the 16 inputs
==========================  =================================================

A run is refused if any gate's right rail has not risen when CLK falls, or a
rail that must stay low passes 10 % of VDD. The reports are kept in
``benches/sizing_extracted/``, each with a header that names its command and
the last commit of its inputs.

Candidates
~~~~~~~~~~

The candidates below were drawn, extracted and simulated at ss with the
channels at the 0.48 um pitch (``results.txt``). Width is the total transistor
width of one gate, the wire is that of one rail, the charge is the gate charge
bench's mean charge a cycle, and the spreads are its ``ned_pct`` (the worse of
the pairs arriving together and B late) and its spread with A late.

==========================  ====================  =====  ======  =====  =======  ======  ============  ============
Candidate                   Widths (um)           Sites  Width   Wire   eval_ns  Charge  AND spread,   XOR spread,
                                                         (um)    (fF)            (fC)    A late (%)    A late (%)
==========================  ====================  =====  ======  =====  =======  ======  ============  ============
TABLE048
==========================  ====================  =====  ======  =====  =======  ======  ============  ============

The charge is the AND's; the XOR draws 0.3 fC more in every candidate. The
inverter PMOS and the pull-down network are the two devices that pay. Two
inverter PMOS fingers save about 0.22 ns, and DPDN devices of 0.71 um instead
of 0.5 um save about 0.5 ns, because they discharge ``OUT`` through a stack of
four. A narrower cross-coupled PMOS saves 11 ps, and a wider inverter NMOS
costs time, because it loads ``OUT``. Every candidate keeps the AND's gate
charge row (1.0 %), and the XOR's spread falls as the DPDN grows but stays
over it.

The channel pitch is worth as much as a size. With the channels at the
minimum Metal1 pitch of 0.34 um (``results_pitch034.txt``) every rail
carries twice the capacitance:

TABLE034

Sizes that the placement does not draw
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 1.45 ns target is out of reach. The row can hold no wider DPDN device
(0.71 um ends 0.18 um above the CLK poly lane under the NMOS), no third
footer finger and no wider inverter finger without a new placement, so the
bench ran the schematics of larger sizes with the same wire
(``-schematic``, ``results_schematic.txt``, a 29.76 um channel at the
0.48 um pitch). Schematics carry no wire inside the gates, so they are faster
than the drawn gates: the library's sizing takes SCHEM_CHOSEN ns as a
schematic against DRAWN_CHOSEN ns drawn.

==========================  =======================================  =======
Candidate                   Widths (um)                              eval_ns
==========================  =======================================  =======
TABLESCHEM
==========================  =======================================  =======

Even DPDN devices of 1.5 um, a 5.64 um footer and 3.3 um inverter PMOS leave
the schematics at SCHEM_BIG ns, so no sizing of this structure reaches
1.45 ns drawn, and the three drawn candidates built for it (``invp110_dpdn071``,
``invp220_dpdn071`` and ``invp220_dpdn071_xp030``) do not either. The
library keeps the fastest of them that holds the gate charge rows,
``invp220_dpdn071_xp030``.

What the gates meet
~~~~~~~~~~~~~~~~~~~

============================================  ========  ===================
Run                                           eval_ns   Report
============================================  ========  ===================
ss, CLK 4 ns high and 2 ns low                DRAWN_CHOSEN   ``results.txt``
ss, CLK 2.6 ns high and 2.6 ns low            PERIOD_CHOSEN  ``results_period.txt``
tt (``mos_tt``, 1.2 V, 25 C)                  TT_CHOSEN  ``results_tt.txt``
============================================  ========  ===================

The eight gates evaluate in DRAWN_CHOSEN ns at ss, so the macro, with its wires and
its clock driver, will need about 2.1 ns. The architecture's evaluation row
asks for half a clock period with 20 % margin, which these gates meet with a
5.2 ns period (about 190 MHz) instead of 4 ns. The run with CLK 2.6 ns high
and 2.6 ns low evaluates every input correctly and precharges every rail. The
evaluation row of the macro stays open in ``signoff/pending`` with these
figures.

RUNNOTE

First sizing on a schematic chain
---------------------------------

The first sizing was made at schematic level on a six-level chain that
reproduces the longest path of the PRIDE Sbox-4, and the narrowest sizing that
evaluated the chain within 1.47 ns at ss was kept. Its footer and inverter
sizes carried over to the drawn gates.

The figures below were made by ``make sizing`` (``tclsh
benches/sizing/run.tcl``) on commit 727e48f, at ss and, for the chosen sizes,
at tt, and the run with the inputs of commit f1c42ff gives the same figures.
The full output is kept in ``benches/sizing/results.txt``, whose header names
the last commit that changed the bench, the circuit descriptions or the view
generator.

The chain
~~~~~~~~~

The Sbox computes ``y3 = x1 xor T1``, ``y2 = x0 xor T2``,
``y1 = x3 xor T3`` and ``y0 = x2 xor T4`` with ``T1 = x3.x2``,
``T2 = x2.x1``, ``T3 = y3.y2`` and ``T4 = y2.y1``. Its longest path is
``x1`` to ``y0`` through six gates. Every gate in the chain is loaded by the
gates that load it in the Sbox, and each output port is loaded by one more
gate input of the same size. The netlist is at schematic level, without wire
capacitance.

======  =====  ==========  ==========  =====  ===========================
Level   Gate   Late input  Side input  Value  Load
======  =====  ==========  ==========  =====  ===========================
1       AND    x1          x2          1      XOR y2
2       XOR    T2          x0          1      AND T3, AND T4, port
3       AND    y2          y3          1      XOR y1
4       XOR    T3          x3          1      AND T4, port
5       AND    y1          y2          1      XOR y0
6       XOR    T4          x2          0      port
======  =====  ==========  ==========  =====  ===========================

The input vector is ``x3 x2 x1 x0 = 0110`` (so ``y3 = 1``). It makes every
AND side input true, so each AND output follows its late input and every level
waits for the level before it. It is also a real input of the Sbox, so the
side input ``y2`` of ``T4`` takes the value it would take in the design.

Both inputs of level 1 and every side input come from ideal sources that
rise with CLK (50 ps ramp) and return to zero with it. ``y2`` at level 5 is the real signal from level 2.
CLK has a 1.5 ns first precharge, then two cycles of 4 ns evaluation and 2 ns
precharge. The second evaluation is measured, because the first one starts
from an operating point in which the inner nodes of the pull-down network are
undefined.

Pin A drives one transistor per rail at the bottom of the pull-down network
and pin B drives two per rail at the top, so delay and load depend on which
pin the late input uses. The deck therefore holds two copies of the chain. In
chain ``a`` every late input (and every port load) is on pin A, and in chain
``b`` it is on pin B. The reported ``eval_ns`` is the slower of the two.

Measurements
~~~~~~~~~~~~

``eval_ns`` is the time from the 50 % point of the CLK rise to the 50 % point
of the rising ``y0`` rail. A run is accepted only if, on every level of both
chains, the expected rail rises, the other rail stays below 10 % of VDD during
evaluation, and both rails are below 10 % of VDD in the last 200 ps of the
precharge. ``q_and_fc`` and ``q_xor_fc`` are the supply charge of AND ``T3``
and XOR ``y1`` of chain ``a`` over one evaluation and precharge cycle.

Candidates
~~~~~~~~~~

Every candidate starts from 0.5 um for all devices, and the table lists only
the widths that differ. Width is the total transistor width of one gate. All
devices use L = 0.13 um.

======  =====  =====  =====  =====  =====  =====  =======  ========  ========
Footer  DPDN   Inv.   Inv.   Cross  Cross  Width  eval_ns  q_and_fc  q_xor_fc
               pmos   nmos   pmos   nmos   (um)   ss (ns)  (fC)      (fC)
======  =====  =====  =====  =====  =====  =====  =======  ========  ========
0.5     0.5    0.5    0.5    0.5    0.5    9.00   1.918    12.0      13.0
0.5     0.75   0.5    0.5    0.5    0.5    10.50  1.877    13.9      15.4
0.5     1.0    0.5    0.5    0.5    0.5    12.00  1.918    15.7      17.8
0.75    0.5    0.5    0.5    0.5    0.5    9.25   1.785    11.9      13.0
1.0     0.5    0.5    0.5    0.5    0.5    9.50   1.720    11.9      13.0
1.5     0.5    0.5    0.5    0.5    0.5    10.00  1.657    11.9      13.0
1.0     1.0    0.5    0.5    0.5    0.5    12.50  1.630    15.6      17.7
1.5     0.75   0.5    0.5    0.5    0.5    11.50  1.555    13.7      15.3
1.5     0.5    0.5    0.35   0.35   0.5    9.40   1.529    10.9      12.0
1.5     0.5    0.75   0.35   0.35   0.5    9.90   1.481    11.7      12.8
1.88    0.5    0.75   0.35   0.35   0.5    10.28  1.458    11.7      12.8
1.5     0.75   0.5    0.5    0.5    0.75   12.00  1.544    14.6      16.2
======  =====  =====  =====  =====  =====  =====  =======  ========  ========

The footer is the most effective device. A wider pull-down network alone
barely helps, because its extra gate capacitance also loads the inverter of
the previous level. Narrowing the cross-coupled pmos and the inverter nmos
speeds up evaluation, as both load the ``OUT`` nodes and the cross-coupled
pmos also opposes their discharge. The inverter nmos only discharges the
output during precharge, which has time to spare. A wider inverter pmos
drives the three gate inputs on ``y2`` faster.

The footer is limited to 1.88 um. Every NMOS gate of a cell must keep
0.30 um (rule pSD.j) from the pSD of the ties under the VSS rail of a
neighbouring row, so an NMOS finger ends at y = 0.48 um and is at most
0.94 um wide. The cell draws the footer in two fingers, and a wider footer
would need a third finger and a wider cell.

Chosen sizes
~~~~~~~~~~~~

The narrowest candidate within 1.47 ns has these widths:

===================  ======================  ======
Role                 Devices                 W (um)
===================  ======================  ======
Precharge            MP_PRE1, MP_PRE2        0.5
Cross-coupled pmos   MP_X1, MP_X2            0.35
Cross-coupled nmos   MN_X1, MN_X2            0.5
Equaliser            MN_EQ                   0.5
Footer               MN_FOOT                 1.88 (2 x 0.94)
Inverter pmos        MP_Q, MP_QN             0.75
Inverter nmos        MN_Q, MN_QN             0.35
Pull-down network    MN_A to MN_BN2 (six)    0.5
===================  ======================  ======

The total width is 10.28 um per gate. All times are in ns.

The gates are no longer drawn exactly at these sizes. The cross-coupled NMOS
were widened to 0.71 um and the equaliser narrowed to 0.3 um afterwards,
because the late-arrival study found that this lowers the AND's charge spread
and costs no delay (see :doc:`late_arrival` and :doc:`charge`). The chain
above has not been run again with them, and the sizing on the extracted gates
is still to come.

=======================================  =========  =========  =======
Run                                      Chain a    Chain b    eval_ns
=======================================  =========  =========  =======
ss (mos_ss, 1.08 V, 125 C)               1.458      1.432      1.458
tt (mos_tt, 1.2 V, 25 C)                 0.880      0.870      0.880
ss, first level driven by SABL gates     1.704      1.674      1.704
=======================================  =========  =========  =======

In the last row each input of ``T2`` comes from a SABL AND gate instead of an
ideal source, so the chain starts one gate delay after CLK. The time is still
measured from the CLK rise to ``y0``. This figure is only reported, because
the 1.47 ns limit applies to the chain with ideal inputs. It is over the
1.6 ns of the macro's evaluation row, so that row needs a stated input arrival
(the open item ``review:input_arrival``). The highest level
reached by any rail that must stay low was 0.034 V at ss.

Running the bench
~~~~~~~~~~~~~~~~~

Run the bench from the top of the repository:

.. code-block:: sh

   make sizing

``PDK_ROOT`` must point to the folder that holds ``ihp-sg13g2``. The script
writes one deck per run into its own folder under ``build/sizing/`` together
with a copy of the kit's ``.spiceinit`` limited to one thread, and runs as
many ngspice processes at a time as the machine has cores, or
``FISBOX_WORKERS`` if you set it. Progress goes to standard error and the figures
to standard output as ``name = value`` lines. The script exits with status 1
if an ngspice run fails, a measurement is missing, a rail check fails or no
candidate meets the limit. A full run took 33 s on commit 727e48f with four workers.

The bench writes both gates into each run folder from their circuit
descriptions in ``cells/``, the same source as ``spice/``, with every width
replaced by the ``w_<role>`` parameter of its role. The tests of the bench
are in ``tests/sizing.test``.
