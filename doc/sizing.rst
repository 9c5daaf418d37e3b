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
Precharge            MP_PRE1, MP_PRE2        0.32
Cross-coupled pmos   MP_X1, MP_X2            0.35
Cross-coupled nmos   MN_X1, MN_X2            0.71
Equaliser            MN_EQ                   0.3
Footer               MN_FOOT                 1.88 (2 x 0.94)
Inverter pmos        MP_Q, MP_QN             2.20 (2 x 1.10 each)
Inverter nmos        MN_Q, MN_QN             0.60
Pull-down network    MN_A to MN_BN2 (six)    0.71
===================  ======================  =======================

Each gate is 26 sites (12.48 um) wide, with a total transistor width of
14.80 um. The inverter PMOS takes two fingers in each half of the gate, the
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
                            (``-pitch``, 0.48 um). Of its 6.84 fF (29.76 um),
                            3.17 fF couples it to its partner rail and the
                            rest goes to ground; ``-grounded`` puts it all to
                            ground.
Output load                 one gate input on each output rail
CLK                         from ``sg13g2_buf_8`` driving the 12 extracted
                            CLK pins (0.074 ns slew, 20 to 80 %, at ss), 4 ns
                            high and 2 ns low; ``-driver fisbox_clkbuf_4``
                            takes the drawn clock driver instead
``eval_ns``                 CLK rise to the last output rail, both at 50 %,
                            worst of the 16 inputs
``low_rail_v``              the highest level that a rail which must stay low
                            reaches, over every gate and input
==========================  =================================================

A candidate is refused if any gate's right rail has not risen when CLK falls,
or a rail that must stay low passes 10 % of VDD, and the bench then fails.
The reports are kept in ``benches/sizing_extracted/``, each with a header that
names its command and the last commit of its inputs.

Candidates
~~~~~~~~~~

Every drawn candidate was first run with the whole wire to ground
(``-grounded``, ``results_grounded.txt``), at ss with the channels at the
0.48 um pitch. Width is the total transistor width of one gate, the charge is
the AND's mean charge a cycle from the gate charge bench (the XOR draws
0.3 fC more), and the spreads are its ``ned_pct`` (the worse of the pairs
arriving together and B late) and its spread with A late. Widths are
named by their role in the circuit descriptions (``invp`` the inverter PMOS,
``invn`` the inverter NMOS, ``pre`` the precharge PMOS, ``dpdn`` each
pull-down device), and those not named are the first drawn gates' (0.75,
0.35, 0.5 and 0.5 um).

==================================  =========================================  =====  =====  =======  ========  ======  ===========  ===========
Candidate                           Widths changed (um)                        Sites  Width  eval_ns  Low rail  Charge  AND spread,  XOR spread,
                                                                                      (um)            (V)       (fC)    A late (%)   A late (%)
==================================  =========================================  =====  =====  =======  ========  ======  ===========  ===========
``first``                           none                                       24     10.50  2.685    0.0231    26.26   0.73, 1.95   2.36, 2.33
``invp110``                         invp 1.10                                  24     11.20  2.416    0.0281    26.91   0.74, 1.93   2.29, 2.27
``invp110_invn094``                 invp 1.10, invn 0.94                       24     12.38  2.590    0.0100    28.72   0.83, 1.92   2.14, 2.12
``invp110_dpdn071``                 invp 1.10, dpdn 0.71                       24     12.46  2.143    0.0304    29.02   0.82, 2.28   2.06, 2.07
``invp220_dpdn071``                 invp 2.20, dpdn 0.71                       26     14.66  1.917    0.0364    31.15   0.86, 2.18   1.90, 1.93
``invp220_dpdn071_pre032``          invp 2.20, dpdn 0.71, pre 0.32             26     14.30  1.910    0.0369    30.61   0.85, 2.21   1.92, 1.96
``invp220_dpdn071_pre032_invn060``  invp 2.20, dpdn 0.71, pre 0.32, invn 0.60  26     14.80  1.960    0.0235    31.42   0.90, 2.23   1.87, 1.92
``invp220_dpdn071_pre032_invn094``  invp 2.20, dpdn 0.71, pre 0.32, invn 0.94  26     15.48  2.032    0.0144    32.59   0.96, 2.25   1.80, 1.86
==================================  =========================================  =====  =====  =======  ========  ======  ===========  ===========

The pull-down network and the inverter PMOS are the devices that pay. An
inverter PMOS of 1.10 um instead of 0.75 um saves 0.27 ns, a second finger
of it another 0.23 ns, and DPDN devices of 0.71 um instead of 0.5 um save
0.27 ns, because they discharge ``OUT`` through a stack of four. A 0.32 um
precharge PMOS loads ``OUT`` less and saves 7 ps and 0.5 fC a cycle. A wider
inverter NMOS costs time, because it loads ``OUT`` too (0.17 ns for
0.94 um). Every candidate keeps the AND's gate charge row (1.0 %); the XOR's
spread falls as the DPDN grows but stays over it.

A channel rail couples almost half of its wire to its partner. When one rail
of a pair rises, the other is pushed up and only its inverter NMOS holds it
down. With the coupling in the deck, the fastest candidate with the 0.35 um
inverter NMOS is refused (``make sizing-glitch``,
``results_glitch.txt``): at input 0 the low rail of ``t1`` reaches 0.1505 V,
over 10 % of VDD. The library therefore takes a wider
inverter NMOS (``results.txt``, coupled):

==================================  =========================================  =======  ========  ========  ============  ===========
Candidate                           Widths changed (um)                        eval_ns  Low rail  eval_ns   Low rail (V)  AND spread,
                                                                                        (V)       grounded  grounded      A late (%)
==================================  =========================================  =======  ========  ========  ============  ===========
``invp220_dpdn071_pre032_invn060``  invp 2.20, dpdn 0.71, pre 0.32, invn 0.60  1.950    0.0907    1.960     0.0235        0.90, 2.23
``invp220_dpdn071_pre032_invn094``  invp 2.20, dpdn 0.71, pre 0.32, invn 0.94  2.026    0.0532    2.032     0.0144        0.96, 2.25
==================================  =========================================  =======  ========  ========  ============  ===========

The 0.60 um NMOS is the narrowest of the two that holds every losing rail
under 10 % of VDD (0.108 V). Against the 0.35 um NMOS, both with the wire
to ground, it costs 50 ps (1.960 against 1.910 ns) and 0.8 fC a cycle.

The channel pitch is worth as much as a size. With the channels at the
minimum Metal1 pitch of 0.34 um (``results_pitch034.txt``, ``-grounded``)
every rail carries about twice the capacitance:

==========================  =====  =========  ==========  =========  ==========
Candidate                   Sites  Wire at    eval_ns at  Wire at    eval_ns at
                                   0.34 (fF)  0.34        0.48 (fF)  0.48
==========================  =====  =========  ==========  =========  ==========
``first``                   24     12.65      3.199       6.40       2.685
``invp110_dpdn071``         24     12.65      2.501       6.40       2.143
``invp220_dpdn071_pre032``  26     13.52      2.139       6.84       1.910
==========================  =====  =========  ==========  =========  ==========

The wider pitch saves 0.23 ns on the chosen gates and 0.51 ns on the first
ones, and it costs channel area, which the floorplan budget gives
(:doc:`floorplan`).

Sizes that the placement does not draw
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 1.45 ns target is out of reach. The row can hold no wider DPDN device
(0.71 um ends 0.18 um above the CLK poly lane under the NMOS), no third
footer finger and no wider inverter finger without a new placement, so the
bench ran the schematics of larger sizes with the same wire, all of it to
ground (``-grounded -schematic``, ``results_schematic.txt``, a 29.76 um
channel at the 0.48 um pitch). Schematics carry no wire inside the gates, so
they are faster than the drawn gates: ``invp220_dpdn071_pre032`` takes
1.826 ns as a schematic against 1.910 ns drawn, and the spread column is
the schematics' own, not a figure of the gate charge rows.

===========================  ==========================================  =======  ==============
Candidate                    Widths changed (um)                         eval_ns  AND spread (%)
===========================  ==========================================  =======  ==============
``invp110_dpdn071``          invp 1.10, dpdn 0.71                        1.948    1.05
``invp220_dpdn071_pre032``   invp 2.20, dpdn 0.71, pre 0.32              1.826    1.00
``dpdn094``                  invp 2.20, dpdn 0.94                        1.699    1.08
``dpdn094_foot376``          invp 2.20, dpdn 0.94, foot 3.76             1.624    0.93
``dpdn100_foot376``          invp 2.20, dpdn 1.00, foot 3.76             1.602    0.94
``dpdn150_foot376``          invp 2.20, dpdn 1.50, foot 3.76             1.513    0.98
``dpdn150_foot564_invp330``  invp 3.30, dpdn 1.50, foot 5.64, invn 0.50  1.484    0.90
``foot376``                  invp 2.20, dpdn 0.71, foot 3.76             1.750    0.91
===========================  ==========================================  =======  ==============

Even DPDN devices of 1.5 um, a 5.64 um footer and 3.3 um inverter PMOS leave
the schematics at 1.484 ns, which the drawn gates' own wire would push past
1.45 ns, so no sizing of this structure reaches the target, and the three drawn
candidates built for speed (``invp110_dpdn071``, ``invp220_dpdn071`` and
``invp220_dpdn071_pre032``) do not either. The library keeps the fastest of
them that holds the gate charge rows, with the inverter NMOS that the coupled
rails ask for. The nearest step beyond it is DPDN devices of 0.94 um, the
most one NMOS finger holds, which takes 0.13 ns off the schematic and needs a
placement that moves the CLK lane out from under the pull-down network.

What the gates meet
~~~~~~~~~~~~~~~~~~~

The library's sizing (``invp220_dpdn071_pre032_invn060``), coupled rails:

============================================  =======  ==========  ========================
Run                                           eval_ns  low_rail_v  Report
============================================  =======  ==========  ========================
ss, CLK 4 ns high and 2 ns low                1.950    0.091       ``results.txt``
ss, CLK 2.6 ns high and 2.6 ns low            1.949    0.091       ``results_period.txt``
tt (``mos_tt``, 1.2 V, 25 C)                  1.177    0.099       ``results_tt.txt``
ss, CLK from ``fisbox_clkbuf_4``              1.979    0.093       ``results_driver.txt``
tt, CLK from ``fisbox_clkbuf_4``              1.195    0.101       ``results_driver_tt.txt``
============================================  =======  ==========  ========================

The eight gates evaluate in 1.95 ns at ss. Clocked from the drawn driver
``fisbox_clkbuf_4``, whose edge on the 12 CLK pins is 0.136 ns against
0.074 ns from ``sg13g2_buf_8``, and with channels two sites longer
(30.72 um), they take 1.979 ns at ss and 1.195 ns at tt. These two runs are
from ``make sizing-driver`` with the inputs of commit 6d7b190. The architecture's evaluation row
asks for half a clock period with 20 % margin, which the gates alone meet
with a 5.2 ns period (2.6 ns high, and 1.979 x 1.25 = 2.47 ns with the drawn
driver), and the run at
that period evaluates every input correctly and precharges every rail. The
macro adds its wires, and its clock driver costs 29 ps, so it will need about
5.3 ns (190 MHz) instead of 4 ns. The
evaluation row of the macro stays open in ``signoff/pending`` with these
figures.

All the reports above were made by ``make sizing-extracted`` with the inputs
of commit 52337f2, on eight cores, in 42 minutes. ``make sizing-glitch``
took 4 minutes more. ``tests/sizing_extracted.test`` holds the bench's tests:
equation (1), the measurements, the 10 % low-rail rule just under and just
past it, the worst input and the highest low rail in either order, the
options, the cell widths, the wire sums and a refused candidate.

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

The cross-coupled NMOS were later widened to 0.71 um and the equaliser
narrowed to 0.3 um, because the late-arrival study found that this lowers the
AND's charge spread and costs no delay (see :doc:`late_arrival` and
:doc:`charge`), and the sizing on the extracted gates above replaced the
rest.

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
