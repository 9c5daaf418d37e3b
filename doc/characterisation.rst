Characterisation
================

The Liberty views ``lib/fisbox_tt_1p20V_25C.lib`` and
``lib/fisbox_ss_1p08V_125C.lib`` come from the project's own characteriser,
``char/char.tcl``. Field characterisers do not handle precharged dual-rail
cells, so this one knows the SABL clocking. It simulates the netlists that
``signoff extract`` writes, which are the netlists that ``signoff run``
simulates again in its ``arcs`` and ``logic`` checks.

=======  =========  ======  =======  ==========================
Corner   Models     VDD     Temp.    Liberty
=======  =========  ======  =======  ==========================
tt       mos_tt     1.2 V   25 C     ``fisbox_tt_1p20V_25C``
ss       mos_ss     1.08 V  125 C    ``fisbox_ss_1p08V_125C``
=======  =========  ======  =======  ==========================

The macro ``fisbox_sbox4`` has a Liberty of its own in ``lib/macro/``, from
``char/macro.tcl`` with 3 by 3 tables, which ``make char-macro`` makes apart
from the build (see :doc:`macro`).

Running it
----------

``make char`` extracts the cells with outputs and runs
``tclsh char/char.tcl -corner CORNER -libdir build/lib CELLS`` at tt and ss.
``make build``, and so ``make test``, runs it, and ``signoff run`` then
compares ``build/lib`` with the committed ``lib/`` (its ``rebuilt`` check,
within 1 %). ``make views`` copies the new Liberty files into ``lib/`` and the
reports into ``char/results_tt.txt`` and ``char/results_ss.txt``, and writes
the Verilog models again from the new typical Liberty.

Each arc is one ngspice process that loads the models once and runs every side
state at every table point in one ``.control`` block. Each cell has one more
process for its pin capacitances and one for its leakage states. Every process
has its own run folder under ``build/char/CORNER`` and one thread
(``set num_threads=1``), and the processes go out to a pool as wide as the
machine's cores (``FISBOX_WORKERS`` sets fewer). A process that fails, a
measure that is missing or not a number, and a transient that does not finish
stop the characteriser with the name of the arc; none of them gives a value.

The transient step is at most 5 ps, as in the benches, with the gear method.

Tables
------

Tables are 5 by 5, input slew by output load, with 50 % delay thresholds and
20 to 80 % slews as in the kit's Liberty. Every input edge is a straight ramp
whose 20 to 80 % time is the table's slew.

============  =================================  ==================================
Template      Input slew (ns)                    Load (pF)
============  =================================  ==================================
``gate``      0.02, 0.05, 0.1, 0.2, 0.4          0.001, 0.004, 0.01, 0.025, 0.06
``driver``    0.02, 0.05, 0.1, 0.2, 0.4          0.005, 0.02, 0.05, 0.1, 0.2
============  =================================  ==================================

The characteriser refuses an index below 5 ps or above 2.5 ns of slew, and
below 0.5 fF or above 0.5 pF of load. Both outputs of an SABL gate carry the
table's load, as they do in a macro.

What is modelled
----------------

An SABL gate has only monotonic events, and the Liberty models only those:

- CLK to ``Q`` and to ``Q_N``, rise and fall. The inputs are at their values
  before CLK rises, and the output that the state raises rises with CLK and
  falls with it.
- Each input rail to each output that it can raise, rise only. CLK rises at
  0.5 ns, the other pairs arrive at 1.0 ns, and the measured rail rises at
  2.0 ns. An input never falls while CLK is high, so these arcs have no fall
  tables, and the Liberty says so in a comment above each of them.

The arcs come from the functions in ``cells/`` (``char/arcs.tcl``). A side
state is a state of the other pairs, each pair arrived, in which the event
happens. The AND's ``A_N`` to ``Q_N``, for example, has two: ``B`` high and
``B_N`` high, because ``Q_N`` waits for the B pair. Every side state is
simulated at every point, and each table holds the slowest one at each point.
The clock driver is static logic: ``A`` to ``X``, rise and fall.

The other figures are these:

- Pin capacitance is the charge that the pin's source delivers over its
  swing, rising and falling, with the gate idle (CLK and the other inputs
  low) and while it evaluates. The Liberty gives the mean of the two states.
- Leakage is given in three states for each gate: precharged with every input
  low, and evaluated in the first state that raises ``Q`` and the first that
  raises ``Q_N``. Each state is reached by legal edges, held for 1 us, and its
  power is the mean over the second half of every source at a high level
  (``VDD`` and each input held high).
- Energy is on the internal power of each output, related to CLK. The
  ``rise_power`` table holds the supply energy from CLK rise to CLK fall less
  the load's C·V\ :sup:`2`, and ``fall_power`` the energy of the precharge
  after CLK falls, both less leakage. Their sum is the energy of a cycle
  beyond the load. It is taken in a second cycle of the CLK arc's run, whose
  inputs return to zero as in a macro: they rise 0.1 ns after the CLK edge
  and fall 0.1 ns after CLK falls. In the first cycle, which gives the
  delays, the inputs stay high until the output has fallen, and the
  followers of the sense amplifier then recharge the DPDN's inner nodes as
  well, which costs about 5 % more. For the clock driver the two tables hold
  the energy of ``A``'s rise and of its fall.

Verilog delays
--------------

``gen/views.tcl -liberty lib/fisbox_tt_1p20V_25C.lib`` writes a ``specify``
block into each Verilog model. Each path delay is the typical table's value at
one point, named on its line: 0.1 ns of input slew and 0.01 pF for the gates,
0.1 ns and 0.1 pF for the clock driver. A rise-only arc gets a single delay.

Sign-off and effort
-------------------

``signoff run signoff/fisbox.toml --only liberty,arcs,logic,rebuilt``, with
the Liberty of commit e662132, passes at tt and ss for ``fisbox_and2_1``,
``fisbox_xor2_1`` and ``fisbox_clkbuf_4``: 53 of 53 Liberty items, 146 of 146
arcs items (delays and slews within 5 % or 2 ps of signoff's own ngspice runs,
and capacitance, leakage and energy within a factor of 1.35), 21 of 21 logic
items and 20 of 20 rebuilt items. Signoff measures the energy with the inputs
held high, which reads about 5 % over the Liberty's. Tap and fill carry their
area only, because their only pins are the supplies, which this Liberty does
not list, like the kit's.

The characterisation of the inputs of commit 93ea673 took these core seconds
(``core_s`` in the reports, the sum of every ngspice process's user and system
time), with 8 workers:

======  ====  ==========  ===============
Corner  Jobs  Core (s)    Wall, 8 workers
======  ====  ==========  ===============
tt      25    469.0       88.8 s
ss      25    486.3       101.9 s
======  ====  ==========  ===============

The wall times are longer than 8 workers would need alone, because other
simulations ran beside them. Each report also holds each gate's supply charge per
cycle in its four legal input states, which the cell's datasheet lists. This
charge counts VDD alone, with the inputs returning to zero, so it is not the
figure of the gate charge rows of the specification (:doc:`charge`).
