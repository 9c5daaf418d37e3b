Clock driver
============

``fisbox_clkbuf_4`` drives the CLK pins of the SABL gates. It is two inverters
in a row, ``X = A``, sized so that the rising and the falling edge of ``X``
take the same time on the CLK pins of 16 gates. Equal edges matter more than
fast ones: the footer of every gate turns on with the rising edge, and the
precharge turns on with the falling one.

=========  =========  ==========================================
Pin        Direction  Use
=========  =========  ==========================================
``A``      input      clock from the block
``X``      output     CLK of up to 16 SABL gates
``VDD``    supply     rail on Metal1 at the top edge
``VSS``    supply     rail on Metal1 at the bottom edge
=========  =========  ==========================================

=======  ======  =============  ======
Stage    Type    W (um)         Drawn
=======  ======  =============  ======
first    pmos    1.24           1 finger
first    nmos    0.45           1 finger
second   pmos    4.96           4 x 1.24
second   nmos    2.20           4 x 0.55
=======  ======  =============  ======

The cell is 10 sites (4.80 um) wide. The first stage sits on a diffusion of
its own on the left, and its output ``Y1`` reaches the four gates of the
second stage over a poly bar between the NMOS and the PMOS. The ``A`` and
``X`` pin bars lie on the same level between them, 0.71 and 1.18 um long.
Every PMOS keeps the 0.63 um from the cell's side edges that an abutting
cell's pSD asks for, and every NMOS finger ends at least 0.30 um above the
next row's ties (rule pSD.j). DRC, LVS, abutment, LEF and pin access (112 of
112 placements) pass like those of the gates.

Edges on 16 gates
-----------------

``make clkbuf`` (``tclsh benches/clkbuf.tcl -corner CORNER``) runs the
extracted driver on the CLK pins of 16 extracted ANDs and 16 fF of CLK wire,
with a 60 ps input edge, and fails if its rise and fall (20 to 80 %) differ
by more than 10 % of the slower. The report is ``benches/clkbuf_results.txt``,
made with the inputs of commit d2e1846.

======  =========  =========  ===============  ===============  ==========
Corner  Rise (ps)  Fall (ps)  Delay, rise      Delay, fall      Mismatch
                              (ps)             (ps)             (%)
======  =========  =========  ===============  ===============  ==========
tt      136.6      129.5      160.8            166.6            5.23
ss      204.5      209.4      248.2            258.0            2.37
======  =========  =========  ===============  ===============  ==========

The schematic alone is faster, most of all on the falling edge (88.3 against
129.5 ps at tt), and its edges differ by 25 %, so the widths were chosen on
the extracted cell: a 1.80 um second-stage NMOS gave 21 % at ss.
``tests/clkbuf.test`` compares the two runs within a factor of 1.6 on each
edge and tests the bench's reading of the log and its 10 % rule on both
sides.

The sizing on the extracted gates (see :doc:`sizing`) was made with the
kit's ``sg13g2_buf_8`` as the clock driver, which gives 74 ps on the 12 CLK
pins of the eight gates and their port drivers. With this driver in its
place the edge on those pins is 136 ps at ss, and the eight gates evaluate
in 1.979 ns at ss instead of 1.950 ns (``make sizing-driver``). The driver's
Liberty, its page among the datasheets (:doc:`cells/fisbox_clkbuf_4`) and its
Verilog delays come from the characteriser (:doc:`characterisation`).
