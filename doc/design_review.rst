Design review
=============

The plan was reviewed before the design work, and a second review of the plan
added five cases. A third review worked concrete cases on the drawn and
extracted gates. Each row is a failing case that was shown, what was done
about it, and what covers it. A row whose part is not built yet says so; its
open item is in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - AND with CLK high, ``A_N = 1`` and both B rails low: a function
       ``CLK & (A_N | B_N)`` promises a ``Q_N`` edge that the gate gives only
       after the B pair arrives.
     - high
     - The functions include completion: ``Q_N = A_N.(B + B_N) + B_N.(A + A_N)``,
       with ``legal = "!(A & A_N) & !(B & B_N)"``.
     - signoff ``logic`` on ``fisbox_and2_1`` and ``fisbox_xor2_1`` at tt and
       ss passes; the Verilog test ``generator-5.*`` checks every legal input.
       ``arcs`` waits for the Liberty (not built).
   * - 2
     - A missing DPDN transistor stops some outputs, so per-cycle crossings
       fail and a charge run that needs them is voided.
     - medium
     - The charge bench prints only cycle integrals; ``eval_ns`` moves to its
       own timing bench.
     - Not built: ``bench:charge``, ``bench:timing`` and
       ``fault:missing_pulldown``.
   * - 3
     - ORFS defaults remove the clock driver, build a clock tree of kit
       buffers, place no fisbox tap and fill with kit cells.
     - medium
     - The block gets its own TAPCELL_TCL and fill, keeps CLK untouched and
       fails if a row cell is missing.
     - Not built: ``block:fisbox_sbox4_auto`` and signoff ``routed``.
   * - 4
     - A pair laid out beside another pair's single rail couples 1.1 fF one
       way; rail totals still match.
     - medium
     - Pairs never run beside another pair's single rail; the rails bench
       reports the coupling difference under ``coupling_balance``.
     - ``benches/rails.tcl`` and its tests; the macro and its fault are not
       built.
   * - 5
     - The first floating-node patch stopped the gate (a second missing-
       transistor fault); a node that floats while the gate works moves the
       charge spread the wrong way.
     - high
     - The floating-node fault keeps the function; its ``charge_ned`` entry
       is a listed miss and the dpdn check must catch it.
     - Not built: ``check:dpdn``, ``fault:floating_node_charge``,
       ``fault:floating_node_dpdn``, ``fault:open_node``.
   * - 6
     - The macro's 64 arcs on a 7 by 7 grid would take far more than the CI
       budget.
     - high
     - 3 by 3 tables with the side state from one sweep, and its own budget
       line.
     - Not built: ``view:lib/tt``, ``view:lib/ss``, ``cell:fisbox_sbox4``.
   * - 7
     - The attack on three designs would push CI over an hour on two cores.
     - high
     - The attack runs under ``make`` only; CI runs its unit tests.
     - Not built: ``study:attack``. ``.ci/run`` prints its stage times.
   * - 8
     - Every device at 0.5 um misses 1.6 ns at ss; doubled devices fill the
       500 um2 area goal.
     - medium
     - The sizing bench chose the narrowest sizing within 1.47 ns at ss
       (footer 1.88 um, inverter pmos 0.75 um, cross-coupled pmos and
       inverter nmos 0.35 um, the rest 0.5 um). The area goal is set from
       the floorplan budget.
     - The sizing page and ``benches/sizing/results.txt``; the floorplan
       budget page; ``goal:sbox4_area`` is open.
   * - 9
     - A slice ordered tap, AND, XOR puts the XOR past 20 um from the tap;
       ORFS places no fisbox tap.
     - high
     - The tap sits between the AND and the XOR; the block uses its own
       TAPCELL_TCL.
     - The floorplan budget (11.8 um from the tap); signoff ``drc`` places
       every row cell between taps. The macro and block are not built.
   * - 10
     - Only nets labelled in the macro's top cell keep their names under a
       layout fault, so a detour on T2 crashes or skips the rails bench.
     - medium
     - Every inter-gate pair is labelled in the macro; the rails bench fails
       when an expected pair is missing.
     - The rails test with a missing rail; ``fault:unbalanced_rail`` waits
       for the macro.
   * - 11
     - NWell over the upper half puts N+ active 0.18 um from a kit cell's
       NWell (rule NW.d).
     - medium
     - NWell from 1.75 to 4.17 um and 0.24 um past each side; NMOS active
       ends at y = 1.42 um.
     - signoff ``abutment`` with ``sg13g2_dlhq_1`` in ``library.abuts``
       passes.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A block signal on Metal3 along one Metal2 rail of T2 adds about
       0.3 fF to that rail only.
     - medium
     - The macro gets a VSS-tied Metal3 shield over its pairs, part of its
       extraction, and its LEF blocks Metal3.
     - Not built: ``review:metal3_over_macro``.
   * - 2
     - The rails bench skipped the five pairs that are not between gates
       (X0 to X3, Y3).
     - medium
     - The macro's rails run lists all 12 pairs by name and fails if one is
       missing.
     - ``benches/rails.tcl`` takes the pairs by name and fails on a missing
       rail; the macro run waits for the macro (``bench:rails``).
   * - 3
     - In a mirrored gate, Q couples to OUT and Q_N to OUT_N, so a rail's
       coupling to one other net differs from its partner's although the
       totals match.
     - medium
     - Fixed in the gates. The first drawing gave 0.62 fF (Q_N to
       ``OUT_N``). ``OUT`` and ``OUT_N`` now run on the same level, ``Q`` and
       ``Q_N`` run beside the VDD rail with no wire under them, and the two
       ``B_N`` gates are joined under the DPDN. The rule is that each rail's
       coupling to any one net differs from its partner's by at most 0.2 fF,
       and so does its total.
     - ``tests/leaf.test`` holds both gates to 0.2 fF;
       ``benches/rails_cells.txt`` (``make rails``) gives 0.157 fF and
       0.036 fF.
   * - 4
     - The evaluation row states no input arrival or output load.
     - medium
     - The timing bench drives the inputs from SABL gates and loads every
       output rail with a gate input. The sizing chain with SABL-driven
       inputs takes 1.70 ns at ss, over 1.6 ns.
     - Not built: ``bench:timing``; ``review:input_arrival`` is open.
   * - 5
     - No routed block contains the macro, so its pins and LEF are never
       proved.
     - medium
     - A small block that places the macro from its LEF and joins every pin
       and supply.
     - Not built: ``block:fisbox_sbox4_macro``.

Review of the drawn gates
-------------------------

A reviewer with no part in the layout simulated the gates extracted by
``signoff extract`` (tt and ss) and checked the floorplan budget against the
LEF views.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - B pair at the CLK rise, A pair 0.25 or 0.5 ns later: the extracted AND
       with A = 0, B = 1 raises Q, and the XOR with A = 0, B = 0 raises Q, at
       ss and tt. The schematic is right in every case. ``xa`` carries
       3.18 fF (``xb`` 2.17 fF) against 1.13 fF on ``n1``, because the wires
       from the DPDN tops to the A pair cross the whole cell on Metal1; when
       B arrives first, ``n1`` shares its charge with ``xa`` and the sense
       amplifier resolves before A. Removing the 2.75 fF of ``xa`` wiring
       alone made every arc right.
     - critical
     - Still open: the DPDN must be redrawn so that ``xa`` and ``xb`` stay
       local to their three transistors and equal. The gates must not be
       tiled into the macro before that.
     - ``review:late_a_arrival``; no bench covers late inputs yet.
   * - 2
     - Supply charge of one extracted gate over its four inputs, whole
       cycles, 5 ps step: spread 14.9 % (AND) and 22.7 % (XOR) at ss, 13.1 %
       and 16.7 % at tt, against 1.9 % and 0.31 % for the schematic, and the
       charge depends on the previous input.
     - critical
     - Still open, with the same cause as row 1 and the unequal ``OUT``
       and ``OUT_N`` of row 4.
     - ``review:gate_charge``; the charge bench is not built.
   * - 3
     - The sizing chain with the extracted gates takes 1.662 ns at ss (late
       inputs on pin B), against 1.432 ns for the schematic.
     - high
     - Still open: over 1.6 ns before any wire; expected to shrink with
       row 1's fix, to be measured again.
     - ``review:extracted_chain``.
   * - 4
     - ``OUT`` has 2.14 fF and ``OUT_N`` 2.54 fF (``OUT_N`` couples 0.38 fF
       to ``com`` and 0.27 fF to CLK); ``n1`` and ``n2`` differ by 0.15 fF
       (AND) and 0.35 fF (XOR).
     - medium
     - Still open; the user guide no longer calls ``OUT`` and ``OUT_N``
       balanced.
     - ``review:gate_charge``.
   * - 5
     - The channel budget left out the four pairs T1 to T4 from each AND to
       its XOR.
     - medium
     - Fixed in the floorplan budget: 117 um2 more.
     - The floorplan budget page.
   * - 6
     - A free track between two pairs still couples 1.53 fF over 25 um
       (0.061 fF/um), so a pair beside another pair's rail breaks 0.2 fF
       after 3.3 um.
     - medium
     - Fixed in the budget: a VSS wire runs between every two pairs.
     - The floorplan budget page.
   * - 7
     - ``Q`` and ``Q_N`` sit at opposite ends of the gate, so a mirrored T
       pair needs a matching detour on one rail; ``B`` and ``Q`` are reached
       only from the channel above the Metal2 obstruction.
     - low
     - Noted in the budget; the macro's own layout must match the detours
       and orient its slices.
     - ``cell:fisbox_sbox4``.

Cases the reviewer worked with no fault: start-up from power-up with CLK low
or high (no stuck or doubly high output after the first precharge); the CLK
poly line (568 and 441 ohm to the two precharge transistors, 0.06 ps of skew,
precharge done within 232 ps of a 2 ns half-period at ss); the arithmetic and
tap distances of the floorplan budget; pin spots and CLK antenna area.
