Characterisation checks
=======================

Two figures of the AND's Liberty are computed a second way, once each, so
that a factor of 2 or a swapped edge in the characteriser cannot pass
unseen. The cycle energy is compared with a sum of C·V\ :sup:`2` over the
extracted capacitances, and the leakage with a DC operating point of the
extracted gate. ``benches/char_hand.tcl`` does both for ``fisbox_and2_1`` at
one corner and fails if a figure is outside its band.

You run it at tt and ss with ``make char-hand``, which extracts the AND with
``signoff extract`` and writes ``benches/char_hand_results.txt``, whose first
line names the command and the last commit of its inputs. You can also run
it on its own::

    signoff extract signoff/fisbox.toml fisbox_and2_1
    tclsh benches/char_hand.tcl -corner tt
    tclsh benches/char_hand.tcl -corner ss -liberty build/lib/fisbox_ss_1p08V_125C.lib

It reads ``lib/`` unless you give ``-liberty``, and the extracted netlist in
``build/extracted`` unless you give ``-netlist``. The figures go to standard
output as ``name = value`` lines, and the charge of every net in every step
of the hand sum goes to standard error.

Energy by hand
--------------

The point is a CLK slew of 0.05 ns and 0.004 pF on each output, in the state
``A & B``. That state is the only side state of CLK to ``Q``, so the
``rise_power`` and ``fall_power`` of ``Q`` at that point are its energies.

The characteriser takes the energy from a cycle whose inputs return to zero,
as in a macro: ``A`` and ``B`` rise after CLK and fall after it. In the
precharge the cross-coupled NMOS, whose gates are high, recharge ``n1`` and
``n2`` as followers, while ``xa``, ``xb`` and ``com`` stay at ground behind
the A and B devices, which are off. The hand sum follows the cycle in three
steps. A net that VDD holds still costs
nothing over the cycle, but the charge it trades with a moving net (CLK
coupling to ``OUT_N``, for example) moves energy between the rise and the
fall, so held nets are counted in each step.

===========  ======  ======================================  ===========================
Step         Window  Nets that move                          Nets that VDD feeds
===========  ======  ======================================  ===========================
clock        rise    CLK, ``A`` and ``B`` rise               ``OUT``, ``OUT_N`` (held)
evaluate     rise    ``OUT``, ``n1`` and ``n2`` fall,        ``Q``, ``OUT_N`` (held)
                     ``Q`` rises
precharge    fall    CLK, ``A``, ``B`` and ``Q`` fall,       ``OUT``, ``n1``, ``n2``,
                     ``OUT`` rises, ``n1`` and ``n2`` rise   ``OUT_N`` (held)
                     to VDD − VTN
===========  ======  ======================================  ===========================

The charge that VDD gives a net in a step is the change of the charge on
every capacitance at that net, with the levels of both ends before and after
the step. The rise window is the clock and evaluate steps less the load's
C·V\ :sup:`2`, as in ``rise_power``, and the fall window is the precharge.

Every capacitance is a branch between two nets:

- each wiring capacitor ``Cw*`` of the extracted netlist, whole,
- the intrinsic gate capacitance of each device, Cox·WEcv·LEcv, from its gate
  to its bulk,
- the overlap and the outer fringe on each side of each gate,
  ε\ :sub:`ox`·WEcv·LOV/TOXOV + CFRW·Wcv, from the gate to the drain and to
  the source,
- the junction of each drain and source to the bulk, from ``ad``, ``as``,
  ``pd`` and ``ps``: bottom (CJORBOT·AD), STI edge (CJORSTI·(PD − WE)) and
  gate edge (CJORGAT·WE), each with its grading over the real swing,
- the table's load on ``Q`` and on ``Q_N``.

WEcv, LEcv, Wcv and WE are the effective sizes that PSP 103 forms from the
drawn W and L. The parameters are read from the kit for each run:

==========================  ==============================================================
File                        Parameters
==========================  ==============================================================
``cornerMOSlv.lib``         corner factors of section ``mos_tt`` or ``mos_ss``
                            (``sg13g2_lv_nmos_toxo``, ``..._toxovo``, ``..._cjorbot``,
                            ``..._cjorsti``, ``..._cjorgat`` and the same for pmos)
``sg13g2_moslv_parm.lib``   ``toxo``, ``epsroxo``, ``toxovo``, ``lov``, ``lap``, ``wot``,
                            ``dlq``, ``dwq``, ``cfrw``, ``cjorbot``, ``cjorsti``,
                            ``cjorgat``, ``vbirbot``, ``vbirsti``, ``vbirgat``, ``pbot``,
                            ``psti``, ``pgat`` of ``sg13g2_lv_nmos_psp`` and
                            ``sg13g2_lv_pmos_psp``, with ``pre_layout`` of the netlist
==========================  ==============================================================

Both files are in ``$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models``. The
bench refuses a model whose junction split is not that of ``swjuncap = 3``.
Note that the drawn area would be far off: ``lap`` and ``dlq`` shorten the
capacitive length of the NMOS to 0.037 um and leave the PMOS none, whose
gate charge sits in its overlap and fringe. With Cox·W·L of the drawn sizes
the inverter gates on ``OUT`` would count 6.2 fF, where the kit's sizes give
2.7 fF. The junction parameters are taken at the models' reference
temperature at both corners.

The followers stop near their threshold, so the recharged nets reach
VDD − VTN, with VTN = 0.50 V, the target of VTN10x013 in
``SG13G2_os_process_spec.pdf`` (VBS = 0). The body effect raises the
threshold and the 2.5 ns precharge of the characteriser's run lets the
followers creep past it, so the hand level is low. In a run of the
characteriser's deck for this point with the inputs held high, ``n1`` ended
at 0.76 V at tt and 0.66 V at ss, against the hand level of 0.70 V and
0.58 V.

The bench fails when hand over Liberty is outside 0.8 to 1.25 for the rise,
the fall or the whole cycle. A factor of 2 gives 0.5 or 2. Swapping
``rise_power`` and ``fall_power`` gives 0.33 and 2.2 at tt, and a load
C·V\ :sup:`2` left in ``rise_power`` or taken out twice gives 0.49 or 3.9 on
the rise. The hand sum holds no crowbar current, which the sense amplifier
draws while it resolves and the inverters draw while they switch, and its
follower level is low, so it falls 10 to 16 % under the Liberty. At tt the
fall's 0.839 is 5 % inside the band's lower edge, which is the closest
margin of the check.

The bench also prints ``hand_inputs_held_fj``, the same sum with ``A`` and
``B`` held high through the precharge, as in the first cycle of the
characteriser's run, which gives the delays. The A and B devices then join
``xa``, ``xb`` and ``com`` to ``n1`` and ``n2``, the followers recharge all
five, and the hand cycle costs 34.5 fJ at tt against 28.4 fJ with the inputs
returning to zero. The figure is printed only.

Leakage by operating point
--------------------------

The bench reads the ``when`` of each ``leakage_power`` group of the AND and
refuses a Liberty whose states do not raise none, ``Q`` and ``Q_N`` once
each. One ngspice deck holds an instance of the extracted gate in each state,
each on supplies of its own, and runs ``.op``. For an evaluated state,
``.nodeset`` sets the sense-amplifier node of the raised output and ``n1`` and
``n2`` low and the other node high, which is where the gate's evaluation
leaves them. The bench fails if an output does not hold the state. The power
of a state is that of every source at VDD (``VDD`` and each input held high),
as the characteriser counts it.

The bench fails when a state is more than 10 % from the Liberty. Taking the
precharged state for an evaluated one or the other way round changes the
leakage by 25 % to 49 % at tt and ss.

Figures
-------

These are from ``make char-hand`` (``tclsh benches/char_hand.tcl -corner
CORNER``), with the inputs of commit e662132, whose report is
``benches/char_hand_results.txt``.

======  =====  =========  ============  =====
Corner  Part   Hand (fJ)  Liberty (fJ)  Ratio
======  =====  =========  ============  =====
tt      rise   6.389      7.393         0.864
tt      fall   16.212     19.311        0.839
tt      cycle  28.361     32.465        0.874
ss      rise   5.038      5.842         0.862
ss      fall   12.887     14.686        0.877
ss      cycle  22.590     25.194        0.897
======  =====  =========  ============  =====

The cycle is ``rise_power + fall_power`` plus the load's C·V\ :sup:`2`
(5.760 fJ at tt, 4.666 fJ at ss).

======  ================================  ===============  ============  =========
Corner  State                             Operating point  Liberty (pW)  Deviation
                                          (pW)                           (%)
======  ================================  ===============  ============  =========
tt      ``!A & !A_N & !B & !B_N & !CLK``  266.318          266.318       0.00
tt      ``CLK & A & !A_N & B & !B_N``     396.089          396.089       0.00
tt      ``CLK & A & !A_N & !B & B_N``     396.089          396.089       0.00
ss      ``!A & !A_N & !B & !B_N & !CLK``  1905.358         1905.360      0.00
ss      ``CLK & A & !A_N & B & !B_N``     1430.305         1430.300      0.00
ss      ``CLK & A & !A_N & !B & B_N``     1430.305         1430.300      0.00
======  ================================  ===============  ============  =========

The characteriser's 1 us transients settle on the DC solution, so the two
agree to the Liberty's six digits. The two evaluated states leak alike
because every DPDN node is at ground in both and the sense amplifier and the
inverters are mirror images.

``tests/char_hand.test`` tests the reading of the kit and the Liberty, the
hand sum on single capacitances and on a copy of the extracted AND, each band
just inside and just outside both edges, a garbled or missing Liberty group,
an unreadable ngspice log, an operating point whose latch is not in its state
and a missing netlist. It runs ngspice once, on the operating points.
