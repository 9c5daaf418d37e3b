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
     - The bench ``rails`` of the sign-off on the macro, 0.69 fF (T4 to
       VSS), open; the fault ``one_sided_coupling`` reads 1.00 fF and waits
       for the row to pass (``signoff/pending``).
   * - 5
     - The first floating-node patch stopped the gate (a second missing-
       transistor fault); a node that floats while the gate works moves the
       charge spread the wrong way.
     - high
     - The floating-node fault keeps the function; its ``charge_ned`` entry
       is a listed miss and the dpdn check must catch it.
     - ``checks/dpdn.tcl`` and ``tests/dpdn.test``; the faults
       ``floating_node_dpdn`` (caught by the dpdn check) and
       ``floating_node_charge`` (0.78 % against 1.0 %, a listed miss), and
       ``missing_pulldown`` (68.5 %) and ``open_node`` (52.9 %), caught by
       ``charge_ned``.
   * - 6
     - The macro's 64 arcs on a 7 by 7 grid would take far more than the CI
       budget.
     - high
     - 3 by 3 tables with the side state from one sweep, and its own budget
       line.
     - ``make char-macro``: 63.2 and 77.8 core-minutes at tt and ss, outside
       ``make test``; signoff's ``arcs`` of the macro by hand only
       (``char:fisbox_sbox4:arcs``).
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
     - The floorplan budget (10.9 um from the tap); signoff ``drc`` places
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
     - Held within the rule in the gates. The first drawing gave 0.62 fF
       (Q_N to ``OUT_N``). In the 24-site gates each output inverter sits in
       its own mirrored half, and ``B`` and ``B_N`` each join their two halves
       on a Metal2 line of their own over the centre. The rule is that each
       rail's coupling to any one net differs from its partner's by at most
       0.2 fF, and so does its total. The case itself remains in the
       mirrored gate: ``Q`` to ``OUT`` is the worst coupling difference,
       0.191 fF, close to the rule.
     - ``tests/leaf.test`` holds both gates to 0.2 fF;
       ``benches/rails_cells.txt`` (``make rails``, commit 802302b) gives
       0.191 fF coupling and 0.149 fF total (XOR, B/B_N).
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

A reviewer with no part in the layout simulated the 25-site gates extracted
by ``signoff extract`` (tt and ss) and checked the floorplan budget against
the LEF views. The gates were then redrawn as 24-site gates of two mirrored
halves (commit 802302b, see the user guide), and the reviewer's simulations
were run again on their extraction. The reviewer's decks were never
committed, so their figures cannot be run again, and each names the layout
it was measured on. The late-input, start-up and CLK lane cases and the
coupling of a free track are now benches in ``benches/review/``. Their
figures below name the command, the corner and the commit they were run on.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - B pair at the CLK rise, A pair 0.25 or 0.5 ns later: the extracted
       25-site AND with A = 0, B = 1 raises Q, and the XOR with A = 0,
       B = 0 raises Q, at ss and tt. The schematic is right in every case.
       ``xa`` carries 3.18 fF (``xb`` 2.17 fF) against 1.13 fF on ``n1``,
       because the wires from the DPDN tops to the A pair cross the whole
       cell on Metal1; when B arrives first, ``n1`` shares its charge with
       ``xa`` and the sense amplifier resolves before A. Removing the
       2.75 fF of ``xa`` wiring alone made every arc right.
     - critical
     - Fixed by the redraw: each DPDN cluster reaches its A device over a
       1.7 um jumper. On commit 802302b ``xa`` and ``xb`` carry 0.746 and
       0.734 fF (AND), and the reviewer's late-input cases (A or B late by
       0.25 and 0.5 ns at ss, 0.5 ns at tt, all four inputs, both gates)
       gave the right rail every time, the other rail staying below
       0.032 V. The same cases run by ``tclsh benches/review/late_input.tcl``
       on commit 36ad0f3, at ss and tt, with each output rail loaded by one
       gate input, give the right rail every time, and the other rail peaks
       at 0.029 V (schematic 0.018 V).
     - ``benches/review/late_input.tcl``, which fails when the right rail
       does not reach 90 % of VDD or rises before the late rail, or when the
       other rail reaches 10 % of VDD. The timing bench that is to drive
       late inputs from gates is ``bench:timing`` (not built).
   * - 2
     - Supply charge of one extracted gate over its four inputs, whole
       cycles, 5 ps step: spread 14.9 % (AND) and 22.7 % (XOR) at ss, 13.1 %
       and 16.7 % at tt, against 1.9 % and 0.31 % for the schematic, and the
       charge depends on the previous input.
     - critical
     - Reduced, still open. On commit 802302b the spread is 3.1 to 3.5 %
       (AND) and 3.8 to 4.3 % (XOR) at ss, 2.9 to 3.1 % and 3.6 to 3.9 % at
       tt, with the A or the B pair driven; the schematic gives 1.8 to
       1.9 % and 0.3 %. The previous input moves a cycle's charge by up to
       0.81 % (schematic 0.31 %). The cause in the redrawn gates is not
       found yet.
     - ``review:gate_charge``; the charge bench is not built.
   * - 3
     - The sizing chain with the extracted gates takes 1.662 ns at ss (late
       inputs on pin B), against 1.432 ns for the schematic.
     - high
     - Still open. Not measured again on the 24-site gates. There, one
       extracted gate with a late input took at most 314 ps at ss from the
       input to its output (AND, A late, A = 0, B = 1) in the reviewer's
       decks on commit 802302b, against 243 ps for the schematic and 380 ps
       for the 25-site gate. After the A bars moved and the cross-coupled
       NMOS and the equaliser were resized,
       ``tclsh benches/review/late_input.tcl`` on commit 36ad0f3 gives at
       most 266 ps at ss (XOR, A late, A = 0, B = 0) and 262 ps for the AND
       in the reviewer's case, against 225 ps for the AND's schematic. At tt
       the worst is 165 ps (schematic 142 ps).
     - ``review:extracted_chain``.
   * - 4
     - ``OUT`` has 2.14 fF and ``OUT_N`` 2.54 fF (``OUT_N`` couples 0.38 fF
       to ``com`` and 0.27 fF to CLK); ``n1`` and ``n2`` differ by 0.15 fF
       (AND) and 0.35 fF (XOR).
     - medium
     - Reduced, still open. On commit 802302b ``OUT`` and ``OUT_N`` carry
       2.047 and 2.158 fF (AND), 2.069 and 2.232 fF (XOR); ``n1`` and
       ``n2`` differ by 0.63 fF (AND: one DPDN top against three) and
       0.43 fF (XOR).
     - ``review:gate_charge``; the figures are from ``benches/rails.tcl`` on
       the pairs ``xa/xb n1/n2 out/out_n`` of the extracted gates.
   * - 5
     - The channel budget left out the four pairs T1 to T4 from each AND to
       its XOR.
     - medium
     - Fixed in the floorplan budget: 117 um2 more (25-site gates).
     - The floorplan budget page.
   * - 6
     - A free track between two pairs still couples 1.53 fF over 25 um
       (0.061 fF/um), so a pair beside another pair's rail breaks 0.2 fF
       after 3.3 um.
     - medium
     - Fixed in the budget: a VSS wire runs between every two pairs.
     - The floorplan budget page. ``tclsh benches/review/track_coupling.tcl``
       on commit 36ad0f3 gives 1.53 fF over 25 um (0.0611 fF/um) for two
       minimum-width Metal1 wires 0.52 um apart, in the typical style of
       the kit's Magic extraction.
   * - 7
     - ``Q`` and ``Q_N`` sit at opposite ends of the gate, so a mirrored T
       pair needs a matching detour on one rail; ``B`` and ``Q`` are reached
       only from the channel above the Metal2 obstruction.
     - low
     - Noted in the budget; the macro's own layout must match the detours
       and orient its slices. In the 24-site gates ``Q`` and ``Q_N`` are
       still at opposite ends, and only ``B`` is reached from one channel
       alone.
     - ``cell:fisbox_sbox4``.

The reviewer also worked these cases on the 25-site gates and found no
fault: start-up from power-up with CLK low or high (no stuck or doubly high
output after the first precharge), the CLK poly line (568 and 441 ohm to the
two precharge transistors, 0.06 ps of skew, precharge done within 232 ps of a
2 ns half-period at ss), the arithmetic and tap distances of the floorplan
budget, pin spots and CLK antenna area. The reviewer ran only the start-up
case again on the 24-site gates. In the 24-site gates the two halves' CLK
contacts are joined only by the poly lane under the NMOS, 8.5 um long.

``tclsh benches/review/clk_lane.tcl`` measures that lane at ss on commit
36ad0f3. The kit's Magic rules give gate poly no sheet resistance, and
signoff's ``parasitics = "rc"`` stops on these tapless gates because their
NWell extracts as a net of its own. The bench therefore extracts a copy of
each layout with Magic's extresist, using a copy of the kit's technology
that adds the 7.0 ohm per square of GatPoly from the kit's typical ITF, and
ties the NWell to VDD as the row's tap does. The CLK pin lies in the half
of ``Q``, so the lane to the ``Q_N`` side has more than twice the resistance,
and the skew is still under 1 ps.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - CLK lane at ss
     - AND
     - XOR
   * - CLK pin to the ``Q`` precharge gate
     - 270 ohm
     - 270 ohm
   * - CLK pin to the ``Q_N`` precharge gate
     - 585 ohm
     - 585 ohm
   * - Skew between the two precharge gates
     - 0.93 ps
     - 0.94 ps
   * - CLK fall to the discharged sense node at 90 % of VDD
     - 252 ps
     - 261 ps

The reviewer's start-up deck ran on the extracted 24-site gates of commit
802302b at ss, with a 1 ns VDD ramp, a chain of three gates and CLK low or
high at power-up. It found no stuck or doubly high output, outputs below
0.07 V with CLK high until the first precharge, and the right rail in every
evaluation after it. ``tclsh benches/review/startup.tcl`` runs the same case
on commit 36ad0f3 (AND, XOR and AND in a chain, 16 evaluations) and agrees
that no output is stuck or doubly high and that every evaluation gives the
right rail. While VDD ramps, both rails of every gate rise together, to at
most 0.47 V with CLK high and 0.38 V with CLK low. With CLK high they are
back to 0.09 V when the first precharge begins, 1 ns after the ramp, and
every output is at 0 V when the first evaluation begins. The bench refuses
an output that reaches half of VDD before the first evaluation or 10 % of
VDD when it begins. The old deck's 0.07 V is not reproduced, and it is not
known at which instant that deck measured it.

Review of the 24-site gates
---------------------------

The 24-site gates were extracted and simulated one at a time and joined by
equation (1), and OpenROAD's pin access was run on their LEF views. The cases
below were then worked in the layout, the circuit and the benches. Figures of
the gate charge bench name the layout they were measured on, and the user
guide's charge page gives the full table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 12
     - One extracted gate spreads 2.3 % (AND) and 3.7 % (XOR) in charge at
       ss over the 16 ordered input pairs (layout of commit 9cb3986), against
       1.1 % and 0.2 % for the schematics. A couples to ``OUT`` only and A_N
       to ``OUT_N`` only, ``B_N``'s Metal2 line faces the ``N1`` and ``N2``
       lines and ``B``'s does not, and ``N1`` and ``N2`` carry unequal wire.
     - high
     - The A bars moved above a CLK bar that shields them from ``OUT``, and
       the cross-coupled NMOS and equaliser were resized. The AND now
       spreads 0.73 % at ss and 0.67 % at tt. The XOR spreads 2.36 % and
       2.34 %, because the ``B`` and ``B_N`` lines and the ``OUT`` and
       ``OUT_N`` crossings are still unequal, and shielding them closes the
       Metal2 tracks over the ``B`` pins.
     - ``spec:gate_charge_and`` passes; ``spec:gate_charge_xor`` is open in
       ``signoff/pending``; the tries are on the charge page.
   * - 13
     - CLK's pin bar lay 0.18 um above A's over the same x span, and
       OpenROAD's pin access failed in 20 of 112 placements of each gate
       (four orientations, seven Metal2 phases, four rows each).
     - high
     - The A bars are on level D and the CLK bars on level C, 1.10 um long,
       so CLK always has a track that A does not need. The LEF pins still
       hold poly shapes and the Metal2 inside the gates is unchanged; both
       belong to the compact redraw.
     - ``tests/pinaccess.test``: 112 of 112 placements of each gate pass,
       and the LEF views of commit 9cb3986 fail with the listed placements.
   * - 14
     - The eight extracted gates joined by equation (1) take 2.3 ns at ss,
       far over the 1.6 ns of the evaluation row.
     - high
     - Not fixed here. Sizing on the extracted gates, with the clock driver
       and port loads, is the next repair.
     - ``review:extracted_chain`` and ``fisbox:spec:evaluation`` stay open.
   * - 15
     - In the AND, a B pair that arrives before A leaves the pull-down
       network half connected, and the charge then follows B (schematic
       spread 2.7 % at ss with A 200 ps late).
     - high
     - The late-arrival study tried the equaliser, a dummy drain on ``N1``
       and the cross-coupled sizes. A stronger equaliser makes a late A
       worse, so the equaliser went down to 0.3 um and the cross-coupled
       NMOS up to 0.71 um, which lowers every spread and shortens the delay
       from CLK (308.5 ps against 322.5 ps at ss, schematic). The study's
       best lever, a dummy drain that matches ``N1`` to ``N2``, cannot be
       drawn in the 24-site placement yet. With A 200 ps late the drawn AND
       still spreads 1.95 % at ss after extraction, so an AND's A pair must
       arrive within 25 ps of its B pair, as the late-arrival page states.
     - ``ned_a_late_pct`` of the gate charge bench (printed);
       ``benches/late_a/run.tcl`` and its results.
   * - 16
     - An area goal of 700 um2 leaves too little channel for 16 pair slots.
     - medium
     - The goal is the floorplan budget, 1240 um2, now in the locked limits.
     - ``fisbox:goals:fisbox_sbox4.area_um2`` is open until the macro is
       drawn.
   * - 17
     - The gate bench counts what the input sources deliver, and B_N's rails
       carried more than B's, which the driving gate pays in every cycle.
     - medium
     - Each input pin pair must differ by at most 0.05 fF in total. The A
       pair differs by 0.002 fF. The B pair differs by 0.14 fF for the same
       reason as the XOR's spread (row 12).
     - ``tests/leaf.test`` with cases just inside and just past 0.05 fF;
       the B pair is a listed miss.

Review of the sizing for speed
------------------------------

A reviewer who had no part in the sizing was given the requirements and the
plan (two inverter PMOS fingers in a 26-site gate, 0.71 um DPDN devices,
channels at the 0.48 um Metal1 pitch, and the 1.45 ns target recorded as out
of reach) and worked cases on the extracted 26-site gates at ss and tt. The
reviewer's decks were built from the sizing bench's procedures; the figures
that the table quotes from them are marked as the reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 18
     - The outer pair of each channel has a slice rail on one side, 0.22 um
       away (M1.e), and a VSS wire on the other at the track space, so its
       two rails differ by 1.81 fF over 29.76 um (reviewer's Magic run),
       nine times the 0.2 fF of ``rail_balance``. The 0.34 um budget had the
       same fault.
     - high
     - The floorplan budget keeps the track space (0.32 um) from the slice
       rails on both sides of every channel, which the macro's area of about
       1632 um2 includes.
     - The floorplan page; ``spec:rail_balance`` on the macro, open until
       it is drawn.
   * - 19
     - The sizing bench put each channel wire to ground, but 3.17 of its
       6.84 fF couples a rail to its partner. When the partner rises, the
       losing rail is held only by its inverter NMOS, and with the 0.35 um
       NMOS it reaches 0.1505 V at ss, over the bench's 10 % of VDD.
     - medium
     - The bench now couples each rail to its partner by default
       (``-grounded`` keeps the old model), and refuses the library's
       earlier 0.35 um inverter NMOS. The inverter NMOS is now 0.60 um, which
       holds the losing rail to 0.091 V at ss.
     - ``make sizing-extracted`` (``results.txt``) and ``make
       sizing-glitch`` (``results_glitch.txt``, the refused run);
       ``tests/sizing_extracted.test``.
   * - 20
     - The XOR still fails its gate charge row with the chosen sizes
       (1.91 % at ss).
     - high
     - No fix in the sizing. The wider DPDN lowers the spread from 2.36 %,
       and the rest comes from the unequal ``B`` and ``B_N`` lines of row
       12.
     - ``spec:gate_charge_xor``, open in ``signoff/pending``.
   * - 21
     - The plan gave no evaluation time for the chosen sizing, so no clock
       period could be taken from it.
     - medium
     - The bench reports the library's sizing at ss and tt and with a 5.2 ns
       clock at ss (2.6 ns high), which every input passes.
     - ``results.txt``, ``results_tt.txt`` and ``results_period.txt`` of
       the sizing bench.
   * - 22
     - The plan's area of about 1500 um2 left out the channels' edge spaces,
       and its 6.4 fF rail was for the 27.84 um slice of the 24-site gates.
     - low
     - The budget is 1632 um2 with the drawn 10-site driver, and the bench
       sizes each channel from the candidate's slice (6.84 fF for 29.76 um,
       with the 8-site driver of the first budget).
     - The floorplan page; the bench's ``wire_um`` and ``wire_ff``.
   * - 23
     - The bench clocks the gates from ``sg13g2_buf_8``, 13 sites wide,
       while the floorplan budgets 8 sites for the driver. The reviewer's
       deck with an 8-site ``sg13g2_buf_4`` and 12 fF of CLK wire gave a
       0.118 ns CLK slew at ss against 0.076 ns.
     - low
     - Measured again with the drawn driver ``fisbox_clkbuf_4`` (10 sites,
       0.136 ns CLK slew on the 12 pins at ss): the eight gates take
       1.979 ns at ss and 1.195 ns at tt, 29 and 18 ps more than with
       ``sg13g2_buf_8``.
     - ``make sizing-driver``, ``results_driver.txt`` and
       ``results_driver_tt.txt`` of the sizing bench.

Checked by the reviewer's decks and not a fault: the AND's gate charge row at
ss and tt, a late falling input (600 ps), port ``x3`` 100 ps late (a charge
spread of the eight gates of 0.29 % against 0.28 %), the precharge of every
rail within 0.6 ns of CLK falling at ss, a 2.9 ns clock at ss (2.1 ns high),
leakage (1.8 nA in precharge), DRC, LVS and abutment of the 26-site gates, pin access
in 112 placements, latch-up distances (11.85 um from the tap, 16.3 um for
an 8-site driver) and rule NW.d (1.14 um from N+ active to the cell edge).
The reviewer did not run the XOR's gate charge at tt, RC extraction,
mismatch samples or the start-up bench. The leaf rail test found one more case
after the review: joining the second inverter finger to the first on level B put
``OUT`` poly under ``Q``'s wire and raised the gates' worst coupling
difference (``Q`` and ``Q_N`` to ``OUT``) from 0.191 to 0.208 fF, over the
0.2 fF that ``tests/leaf.test`` holds each gate to. The fingers are now
joined above the PMOS, which gives 0.1995 fF. Of row 13's leftovers, the LEF
pins no longer hold poly shapes (the view generator moves them to OBS), while
the Metal2 inside the gates is unchanged.

Review of the drawn macro
-------------------------

Rows 24 and 25 are cases that the benches showed while the macro was drawn,
and row 31 came from reading the guide against the runs.
Rows 26 to 30 come from a reviewer who had no part in the macro, was given the
requirements and the macro's page, layout script and timing bench, and worked
cases on the extracted macro at ss, at start-up and in a routed block. The
reviewer's decks and the routed block were not committed; the table marks
their figures as the reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 24
     - With the two rails of every pair side by side, 40 % of each output
       rail's capacitance coupled to its partner, and a losing rail reached
       0.124 V at ss, over 10 % of VDD (the timing bench on the extraction
       of that form, which was not committed).
     - high
     - A VSS line runs between the two rails of every pair, in the channels
       and in the columns. The losing rails stay under 0.046 V.
     - ``low_rail_v`` of ``make timing``; the 10 % rule refuses a run.
   * - 25
     - On a gate's VDD side the CLK bar lies between the A and B_N pins, and
       the clock's Metal2 beside ``B_N`` coupled to one rail of the pairs:
       1.49 fF of coupling difference of ``Y1`` to ``CLKI``.
     - high
     - The clock reaches every gate from its VSS side, on both CLK bars, with
       its own channels above and below the slices. The largest coupling
       difference to ``CLKI`` is now 0.19 fF (``X0``).
     - ``benches/rails.tcl`` on the extracted macro (the macro page); the
       rail rows of the specification, open.
   * - 26
     - The LEF view gave each signal pin its whole net. In the reviewer's
       routed block 14 of the 16 pairs' pins were reached inside the macro,
       one rail of a pair crossing the other's line and ``Y0_N`` running
       4 um beside the CLK pin line.
     - high
     - The LEF view holds each signal pin as its piece within 0.42 um of the
       edge and one obstruction on Metal1 and Metal2 inside.
     - ``tests/lefblock.test``; the routed block of the macro, not built yet.
   * - 27
     - The side pins covered a Metal2 track of 0.42 um pitch, but a router
       reaches a side pin on a horizontal Metal3 track (0.48 um); the pins of
       ``Y3`` and ``Y3_N`` missed a Via2 on any Metal3 track by 0.01 um.
     - low
     - Each side pin covers the nearest Metal3 track with 0.2 um of Metal2
       on each side.
     - The layout script; the routed block, not built yet.
   * - 28
     - The page gave neither the clock period that the macro meets nor how
       closely its ports must be aligned.
     - medium
     - The page gives 2.278 ns at ss and a 5.8 ns clock with 2.9 ns high
       (the reviewer's run at that clock read 2.282 ns). The port alignment
       waits for the charge bench, which applies each port pair 100 ps early
       and late; the reviewer's runs with ideal sources read a charge spread
       of 0.37 to 0.52 % there.
     - ``make timing``; ``bench:charge`` in ``signoff/pending``.
   * - 29
     - The page's rail balance table held only the largest figures.
     - low
     - The table lists every pair.
     - The macro page.
   * - 30
     - The page called the supply pins the lines at the left edge, while the
       LEF gave VDD and VSS every line of both columns.
     - low
     - The LEF's supply pins are the two lines at the left edge, and the page
       says so.
     - ``tests/lefblock.test`` and the LEF view.
   * - 31
     - The guide claimed a 5.8 ns clock at any load, 25 ps at the macro's
       ports, a wrong input condition for the datasheet charges, and safe
       routing over the macro.
     - low
     - Each sentence narrowed to its run.
     - The pages.

Checked by the reviewer and not a fault: the charge spread of the macro over
the 16 inputs at ss with ideal input sources (0.40 % with the ports together,
0.37 to 0.52 % with each pair 100 ps early or late, 0.12 % standard deviation),
the clock skew between the slices (1 to 3 ps by hand), start-up with CLK low
or high (the first evaluation within 0.45 % of the steady one), the IR drop
(about 4 mV at the peak current of 0.42 mA), the current density of the
Metal2 lines and vias, the antenna ratio of the input pins (about 40), and the
rails that feed two gates in different channels. The reviewer did not extract
the routed block or run RC extraction.
