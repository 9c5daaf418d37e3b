Late input arrival
==================

The AND's pull-down network has the A pair at the bottom and the two B pairs
on top. When the B pair arrives first, one B transistor on each side conducts
while A is still low, so ``N1`` and ``N2`` share their charge with the inner
nodes ``XA`` and ``XB``. In the A late run of the gate as drawn at ss,
``XA`` and ``XB`` rise from about -0.2 V to 0.54 V during the 200 ps wait,
fed from ``OUT`` and ``OUT_N``. How that charge is split follows B. With
``B`` high, each side feeds one inner node, and the losing ``OUT`` later dips
to 0.82 V before the cross-coupled PMOS restores it from VDD. With ``B_N``
high, both inner nodes hang on ``N2``, whose side wins whatever A is, and the
losing ``OUT`` only dips to 0.90 V. Every cycle with ``B`` high then draws
19.54 to 19.70 fC and every cycle with ``B_N`` high 19.24 to 19.26 fC, a
spread of 2.3 % against the gate charge limit of 1.0 %.

Running the study
-----------------

Run the study from the top of the repository:

.. code-block:: sh

   tclsh benches/late_a/run.tcl

The script writes one schematic of the AND for each try from the circuit
description in ``cells/``, with the changed widths or the added ``N1`` drain,
and runs the gate charge bench on it at ss with all of its arrivals. Each try
also gets a delay run, with one gate under test and its load for each
arrival, and a small-signal run that gives the capacitance of ``N1`` and
``N2`` at 0.6 V with every input low. Each output rail is loaded by one gate
input, as in the gate charge bench. Every run has its own folder under
``build/late_a/`` and one ngspice thread, and three runs go at once unless
``FISBOX_WORKERS`` gives another number.

A try whose low output rail rises above 10 % of VDD, or whose inner nodes are
still above it before CLK falls, is marked in the check column of the report
and never kept. The run fails when an ngspice run fails or a measurement is
missing or not a number. The report goes to standard output and to
``benches/late_a/results.txt``. Its header names the last commit of
``cells``, ``spice``, ``benches/late_a`` and the gate charge bench as they
were read at the start, so a rerun rewrites the file only when one of them
has changed.

The figures below come from the run on commit c09c002 at ss (``mos_ss``,
1.08 V, 125 C), which took 21 minutes with three workers. The kept sizing and
the gate as drawn were also run at tt (``mos_tt``, 1.2 V, 25 C).

Tries
-----

Each try changes the gate as drawn, whose cross-coupled NMOS is 0.71 um, its
cross-coupled PMOS 0.35 um and its equaliser 0.3 um. The late pair arrives
200 ps after the other and 300 ps after CLK. The spreads are
``ned_together_pct``, ``ned_b_late_pct`` and ``ned_a_late_pct`` of the gate
charge bench, and the second A late column gives the same spread in fC. CLK
is the worst delay from CLK to the rising output with the pairs together, and
A the worst delay from the late A rail to the rising output, both at 50 %.
Mean is ``mean_fc``.

=====================  ==========================================  ========  ======  ======  ======  =====  =====  =====
Try                    Change (widths in um)                       Together  B late  A late  A late  CLK    A      Mean
                                                                   (%)       (%)     (%)     (fC)    (ps)   (ps)   (fC)
=====================  ==========================================  ========  ======  ======  ======  =====  =====  =====
``base``               none (as drawn)                             0.998     0.737   2.329   0.459   308.5  223.2  19.10
``xn050_eq050``        cross NMOS 0.5, equaliser 0.5               1.107     0.818   2.683   0.521   322.5  243.2  18.79
``eq015``              equaliser 0.15                              1.066     0.799   2.401   0.467   304.9  218.9  18.84
``eq050``              equaliser 0.5                               1.034     0.763   2.476   0.498   318.2  235.2  19.49
``eq075``              equaliser 0.75                              1.041     0.762   2.657   0.548   329.8  250.0  19.97
``eq100``              equaliser 1.0                               1.026     0.744   2.760   0.583   340.6  263.6  20.44
``eq150``              equaliser 1.5                               0.974     0.698   2.787   0.615   360.4  287.3  21.36
``eq200``              equaliser 2.0                               0.916     0.653   2.691   0.618   378.8  307.8  22.26
``n1_area``            N1 drain area                               0.758     0.613   2.009   0.401   308.4  221.7  19.40
``n1_dummy``           N1 dummy                                    0.582     0.558   1.862   0.378   311.8  225.4  19.78
``xn050``              cross NMOS 0.5                              1.113     0.833   2.498   0.474   311.4  228.8  18.40
``xn094``              cross NMOS 0.94                             0.864     0.625   2.165   0.443   310.3  222.8  19.87
``xn150``              cross NMOS 1.5                              0.625     0.528   1.858   0.414   321.5  230.2  21.72
``xn200``              cross NMOS 2.0                              0.500     0.486   1.652   0.395   333.7  239.8  23.37
``xp025``              cross PMOS 0.25                             0.984     0.717   2.341   0.455   303.4  218.9  18.86
``xp030``              cross PMOS 0.3                              0.991     0.727   2.335   0.457   306.0  221.0  18.98
``xp050``              cross PMOS 0.5                              1.018     0.765   2.316   0.465   316.1  229.7  19.46
``xp075``              cross PMOS 0.75                             1.043     0.802   2.296   0.474   328.5  240.5  20.06
``area_xn094``         N1 drain area, cross NMOS 0.94              0.652     0.562   1.888   0.391   310.9  222.4  20.17
``dummy_eq015``        N1 dummy, equaliser 0.15                    0.604     0.576   1.922   0.386   307.4  220.6  19.52
``dummy_xp030``        N1 dummy, cross PMOS 0.3                    0.578     0.555   1.868   0.377   309.3  223.2  19.67
``dummy_xn094``        N1 dummy, cross NMOS 0.94                   0.512     0.498   1.777   0.375   314.8  226.5  20.56
``dummy_xn094_eq015``  N1 dummy, cross NMOS 0.94, equaliser 0.15   0.532     0.515   1.837   0.383   310.4  221.7  20.30
``dummy_xn094_xp025``  N1 dummy, cross NMOS 0.94, cross PMOS 0.25  0.510     0.499   1.798   0.375   310.4  222.8  20.33
``dummy_xn150``        N1 dummy, cross NMOS 1.5                    0.403     0.412   1.588   0.365   327.7  235.8  22.43
``dummy_xn200``        N1 dummy, cross NMOS 2.0                    0.345     0.365   1.445   0.356   340.6  246.2  24.10
=====================  ==========================================  ========  ======  ======  ======  =====  =====  =====

The equaliser is not the lever. A wider equaliser makes the spread with A
late larger, from 0.459 fC at 0.3 um to 0.618 fC at 2.0 um, and each extra
0.25 um costs about 10 ps from CLK. The drawn 0.3 um gives the smallest
spread of the widths tried.

Matching the capacitance of ``N1`` to that of ``N2`` is the lever that
removes charge that depends on the data. ``N1`` drains one pull-down
transistor and ``N2`` three, so with every input low ``N1`` has 1.529 fF and
``N2`` 2.482 fF. The dummy is an always-off 0.5 um NMOS whose drain and
source are both ``N1`` and whose gate is VSS, and it brings ``N1`` to exactly
2.482 fF. Giving ``MN_B1`` the drain area and perimeter of three drains
instead only reaches 1.926 fF, because the junction is only part of a drain's
capacitance, and it helps less. The dummy lowers every spread, the one with
the pairs together from 0.998 % to 0.582 %, and costs 3.3 ps and 0.68 fC.

A wider cross-coupled NMOS lowers every spread in percent, but mostly by
adding charge that is the same in every cycle. At 2.0 um the spread with A
late falls from 2.329 % to 1.652 %, while in fC it only falls from 0.459 to
0.395 and the mean charge grows by 22 %. With the dummy in place, 0.94 um
only lowers the spread from 0.378 to 0.375 fC. The cross-coupled PMOS
hardly changes the spreads, and a narrower one is faster. At 0.3 um it saves
2.5 ps and 0.12 fC.

No try keeps a 200 ps late A within 1.0 %. The spread that remains still
follows B. With the kept sizing, cycles with ``B`` high draw 20.12 to
20.20 fC and cycles with ``B_N`` high 19.82 to 19.85 fC.

Kept sizing
-----------

A try can be kept when it evaluates correctly, stays within 1.0 % with the
pairs together and with B late, is at most 2 ps slower than the gate as drawn
from CLK and from the late A rail, and keeps the widths that the 24-site
placement draws. Those are at least 0.3 um, for the contact, and at most
0.71 um for an NMOS in the centre of the sense amplifier, whose gate must end
0.18 um (rule Gat.b) above the CLK poly lane under it. Among these tries, the
one with the smallest spread in fC with A late is kept. Spreads are compared
in fC and not in percent, because a wider device lowers the percentage with
charge that does not depend on the data. The run kept ``dummy_xp030``.

====================  ========================  ==========  =========
Role                  Devices                   Drawn (um)  Kept (um)
====================  ========================  ==========  =========
Cross-coupled nmos    MN_X1, MN_X2              0.71        0.71
Cross-coupled pmos    MP_X1, MP_X2              0.35        0.3
Equaliser             MN_EQ                     0.3         0.3
N1 dummy drain        MN_N1D on N1, gate VSS    none        0.5
====================  ========================  ==========  =========

Every other device keeps its drawn width. The narrower cross-coupled PMOS
wins back most of the dummy's delay.

=========  ========  ======  ======  =========  =====  =====  =====
Run        Together  B late  A late  Late fall  CLK    A      Mean
           (%)       (%)     (%)     (%)        (ps)   (ps)   (fC)
=========  ========  ======  ======  =========  =====  =====  =====
ss, drawn  0.998     0.737   2.329   0.747      308.5  223.2  19.10
ss, kept   0.578     0.555   1.868   0.481      309.3  223.2  19.67
tt, drawn  0.836     0.577   2.298   0.533      231.7  140.4  21.98
tt, kept   0.461     0.443   1.837   0.397      232.6  140.4  22.60
=========  ========  ======  ======  =========  =====  =====  =====

Late fall is ``ned_late_fall_pct``, with the inputs falling 100 ps after CLK.
At ss the kept sizing lowers the spread with the pairs together from 0.998 %
to 0.578 % and the spread with A late from 0.459 fC to 0.377 fC, for 0.8 ps
more from CLK and 3 % more charge.

Aligning the inputs
-------------------

The study also runs the gate charge bench with A leading or lagging B by 25,
50, 100 and 200 ps. A leading is the bench's B late arrival, and A lagging
its A late arrival.

====  =========  ========  =========  ========
Skew  Drawn, A   Drawn, A  Kept, A    Kept, A
(ps)  leads (%)  lags (%)  leads (%)  lags (%)
====  =========  ========  =========  ========
0     0.998      0.998     0.578      0.578
25    0.875      1.406     0.559      0.921
50    0.892      1.646     0.554      1.185
100   0.811      2.035     0.598      1.509
200   0.737      2.329     0.555      1.868
====  =========  ========  =========  ========

With the kept sizing the AND stays within 1.0 % when A leads B by up to
200 ps or lags it by up to 25 ps, and it spreads 1.19 % at 50 ps of lag. As
drawn, the AND allows no lag at all, because 25 ps already gives 1.41 %.
You must therefore let the rails on pin A of an AND arrive no later than
25 ps after those on its pin B. Where a signal is always late, connect it to
pin B. Where the order changes with the data, a lone AND's pairs must arrive
within 25 ps of each other, because with A 100 ps late the kept AND spreads
1.51 % of its own charge. Inside the Sbox-4 macro the ports may differ by up
to 100 ps, which its charge bench covers (see :doc:`macro`).

Drawing the kept sizing
-----------------------

The kept widths are within what the placement draws, and only the dummy is
new. The placement gives ``N1`` one pull-down drain, at the inner end of the
``XA`` cluster, and that drain's active keeps only the minimum space of
0.21 um (rule Act.b) from the sense amplifier's active, so there is no room
for another device beside it. The 0.95 fF that ``N1`` lacks in the
schematic can come from a dummy device elsewhere on ``N1`` or from diffusion
and wire, as long as the extracted ``N1`` and ``N2`` match.
