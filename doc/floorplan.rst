Macro floorplan budget
======================

The macro ``fisbox_sbox4`` is built from four slices, one for each output bit.
A slice is one CoreSite row: the AND, a tap and the XOR, abutted, and in one
slice also the clock driver. This page budgets the macro from the drawn gates,
before the macro itself was drawn, so every figure below is a budget and not a
measurement. The drawn macro (see :doc:`macro`) keeps the form chosen here but
puts a VSS line between the two rails of every pair and adds a clock channel
above and below the slices, and it is 2411 um\ :sup:`2`.

Cell widths
-----------

The widths come from the committed LEF views (``lef/*.lef``), which
``make build`` writes from the layouts. All cells are 3.78 um high.

===================  ===========  =====  ==============================
Cell                 Width (um)   Sites  Source
===================  ===========  =====  ==============================
``fisbox_and2_1``    12.48        26     drawn
``fisbox_xor2_1``    12.48        26     drawn, same placement
``fisbox_tap_1``     0.96         2      drawn
``fisbox_fill_1``    0.48         1      drawn
``fisbox_clkbuf_4``  4.80         10     drawn; two inverters sized for the
                                         CLK pins of 16 gates
===================  ===========  =====  ==============================

The gates are 26 sites wide since the sizing on the extracted gates gave each
half a second inverter PMOS finger (see :doc:`sizing`). A slice is ``AND, tap,
XOR``, 25.92 um wide. The slice that holds the clock driver is 30.72 um wide,
and the other three are filled to the same width with ``fisbox_fill_1`` so
that the slices are pitch-matched. The sizing runs took the driver as the
8 sites of the first budget, so their channels (29.76 um) are 3 % shorter
than these.

The tap sits between the AND and the XOR of every slice. The farthest active
of a gate, the outer inverter PMOS finger, is 0.63 um from its outer edge, so
it lies 11.9 um from the tap. The clock driver's farthest active at the end of its
slice lies 16.6 um from the tap. Both are within the 20 um of the SG13G2
layout rules, rules LU.a and LU.b.

Form of the floorplan
---------------------

The architecture leaves two forms open: abutted slices that share rails, with
every rail pair on Metal2 over the cells, or slices separated by Metal1
routing channels that do not share rails.

The gates carry Metal2 of their own, all of it within x = 3.7 to 8.8 um of
each gate. The ``N1`` and ``N2`` lines from the sense amplifier to the tops
of the pull-down network lie within y = 0.70 to 1.83 um (the OBS of the LEF
view), and the lines that join the two halves of ``B_N`` (y = 2.66 to
2.89 um) and of ``B`` (y = 3.07 to 3.28 um) are part of those pins. A Metal2
pair running along a slice would have to pass over these lines in every
gate, and a pair crossing a slice on Metal2 needs the same layer to turn.
Over the gates, Metal2 is free in the outer 3.4 um of each side, between
y = 1.83 and 2.66 um, and above y = 3.28 um, where the pins also need their
Via1. ``make tracks`` (``tclsh layout/m2tracks.tcl``) counts the vertical
Metal2 tracks of the platform that cross a whole gate: 16 or 17 of the 29 or
30 tracks over each gate are free, depending on the phase of the cell against
the track grid.

The macro therefore uses **Metal1 channels between the slices**. Each slice
keeps its own VDD and VSS rails, the pairs run horizontally on Metal1 in the
channels and vertically on Metal2 over the channel ends and the free parts of
the gates, and the rails of the slices shield the outer tracks of each
channel. Metal3 and above stay free.

``Q`` and ``Q_N`` sit at opposite ends of each gate, so a mirrored pair from
an AND to its XOR needs a matching detour on one rail, and the budget holds no
extra track for it. Metal2 along the whole gate is free only between the
lines (about two tracks) and above them, far fewer than the pairs need. Every
pin but ``B`` lies in the free outer parts and can be reached on Metal2 from
either channel; ``B`` is reached only from the channel above the gate, which
fixes the orientation of each slice.

Channel budget
--------------

The slices are stacked in the order ``y3, y2, y1, y0`` from the top. A pair in
a channel takes two Metal1 tracks and a VSS wire beside it, because a pair
never runs beside another pair's single rail. A free track is not enough. Two
minimum-width Metal1 wires with one free track between them (0.52 um apart)
couple 0.061 fF/um in the typical style of the kit's Magic extraction
(``tclsh benches/review/track_coupling.tcl`` on commit 36ad0f3), so a rail
beside another pair breaks the 0.2 fF of ``coupling_balance`` after 3.3 um.

The channel tracks sit at the platform's Metal1 pitch of 0.48 um, not at the
0.34 um that the Metal1 rules allow. The wider space halves the capacitance of
every rail (6.40 against 12.65 fF for 27.84 um of rail between its partner and
a VSS wire, extracted by the sizing bench), and that is worth 0.23 ns of
evaluation at ss on the extracted 26-site gates (see :doc:`sizing`). A pair therefore
takes 1.44 um of channel, and each channel keeps 0.32 um, the same space as
between its tracks, from the 0.44 um rails of the slices on both sides.

=========================  =====================================  =====  ===========
Channel                    Pairs                                  Pairs  Height (um)
=========================  =====================================  =====  ===========
``y3`` to ``y2``           X0, X1, X2, X3 to both slices, Y3, T1  6      9.28
``y2`` to ``y1``           X3, Y3 to T3, Y2, T2, T3               5      7.84
``y1`` to ``y0``           X2, Y2 to T4, Y1, Y0, T4               5      7.84
=========================  =====================================  =====  ===========

Each slice's pair from its AND to its XOR (T1 to T4) also runs in a channel,
because the row itself has no free Metal1 between the two gates. T1 can use
only the channel below slice ``y3``. The inputs enter on Metal2 along the left
edge and the outputs leave along the right edge, each as four pairs of three
Metal2 tracks at the 0.42 um pitch of the platform, about 5 um a side.

Area
----

=========================  ============================  ===========
Part                       Size                          Area (um2)
=========================  ============================  ===========
Four slices                30.72 x 3.78 each             465
Three channels             30.72 x 24.96                 767
Input and output columns   2 x 5.0 x 40.08               401
Macro                      40.72 x 40.08                 about 1632
=========================  ============================  ===========

The budget is about 1632 um2, 32 % over the area goal of 1240 um2 that the
first budget set, with the 24-site gates, an 8-site driver and channels at
the 0.34 um pitch. The wider gates and driver add 95 um2 to the slices and
the channels, and the wider channel pitch adds 226 um2 to the channels and
74 um2 to the columns. Both buy evaluation time,
which the macro needs more than area (see :doc:`sizing`). The area goal stays
as it is, and the macro's measured area is judged against it once the macro is
drawn; until then it is the open item ``fisbox:goals:fisbox_sbox4.area_um2`` of
``signoff/pending``.
