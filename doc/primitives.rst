Primitive library
=================

The library holds five matched cells and two guard rings. Every matched cell is one row of identical units
(nf=1 fingers of sky130_fd_pr__nfet_g5v0d10v5, or res_high_po units) with a dummy unit at each end, inside a
closed p-tap ring that is tied to VSS. The units are drawn by the kit's own device generators through
``magic::gencell``. Wiring runs on met1 stubs up and down from each unit to met2 buses above and below the row.
A dummy has its gate, source and drain (or both resistor ends) tied to the ring, so LVS drops it as a shorted
device.

In the pairs (diff_pair, latch_pair, cascode_pair and a 1:1 current_mirror) the B fingers are drawn turned half
a turn: the generator puts their gate contact below the row, their drain is the left diffusion, and their source
and drain are wired to the buses above. The buses above are those below with the two sides swapped, at the same
distances from the row, and each bus ends at its last via. The whole cell then maps onto itself turned about its
centre with A and B exchanged, so each net of one side has the same extracted capacitance as its partner to
every other net (section Paired differences). A net with a bus on both sides, such as S of diff_pair, is joined
by a met1 link through the middle gap of the row and labelled at the middle of that link, so that its current
reaches both sides through the same wire.

You draw a cell by making an instance and passing its layout to ``pretrack.magic.run``:

.. code-block:: python

   from pretrack import magic
   from pretrack.kit import Kit
   from pretrack.primitives import CurrentMirror

   mirror = CurrentMirror(w=4.0, l=2.0, fingers=2, ratio=4)
   magic.run(mirror.layout(), Kit(), "build")

``make layout`` draws every cell at its reference size into build/mag/CELL/ and build/gds/CELL.gds.

Cells
-----

.. list-table::
   :header-rows: 1
   :widths: 14 30 22 34

   * - Cell
     - Parameters
     - Ports
     - Reference instance
   * - diff_pair
     - ``w``, ``l``, ``fingers`` (a side, even)
     - D1 D2 G1 G2 S VSS
     - W 8 um, L 2 um, 4 fingers a side, order ABBABAAB, 64 um2 a side
   * - current_mirror
     - ``w``, ``l``, ``fingers`` (reference), ``ratio``
     - REF OUT G S VSS
     - W 4 um, L 2 um, 2 reference fingers at 1:4, order OOROOOOROO
   * - latch_pair
     - ``w``, ``l``, ``fingers`` (a side, even)
     - D1 D2 S VSS
     - W 2 um, L 0.5 um, 4 fingers a side, order ABBABAAB
   * - cascode_pair
     - ``w``, ``l``, ``fingers`` (a side, even)
     - D1 D2 G S1 S2 VSS
     - W 2 um, L 0.5 um, 2 fingers a side, order ABAB
   * - resistor_array
     - ``w`` (0.35, 0.69, 1.41, 2.85 or 5.73 um), ``l``, ``units`` (a group), ``groups`` (1 or 2),
       ``connection`` (series or parallel), ``turned``
     - A1 A2 B1 B2 VSS (A1 A2 VSS for one group)
     - res_high_po_1p41, L 7 um, two series groups of 4 units, order ABBABAAB
   * - ptap_ring
     - ``width``, ``height`` of the box inside
     - VSS
     - 10 um x 10 um
   * - nwell_ring
     - ``width``, ``height`` of the box inside
     - VNW
     - 10 um x 10 um, n-well over the box and the ring

In a pair, place i and place N - 1 - i of the N active fingers always hold one finger of each side, which the
half turn needs. From four fingers a side the places of A also have the centroid of the row (ABBABAAB for four).
Two fingers a side have no order with both properties, so they are drawn ABAB, with the two centroids one finger
pitch apart.

In diff_pair, G1 drives the A fingers, whose drains are D1, and G2 drives the B fingers. The buses below the row
are S, D1 and G2 from the row outward, and those above S, D2 and G1. In latch_pair the drains of the A fingers and
the gates of the B fingers share the bus D1 below the row, and the B drains and A gates share D2 above it, so no
cross link is needed and the two rails never run side by side. S has a bus on each side next to the row. In
cascode_pair, G drives every finger. The A fingers run from S1 to D1 below the row and the B fingers from S2 to
D2 above it, and G has a bus on each side next to the row.

In current_mirror, G is a port of its own, because the comparator switches the tail gate between the diode and
VSS. You tie G to REF for a plain mirror. The mirror spreads the reference fingers R mirror-symmetrically among
the output fingers O. An odd number of reference fingers with an odd ratio has no such order and is refused. A
1:1 mirror is drawn as a pair (RORO with two fingers a side), with S joined through the middle gap and G through
the two gaps beside it.

In a series resistor_array the units of a group are chained by links that alternate between the tracks above and
below the row. With ``turned = True``, group B is group A turned half a turn, from its last place, which matches
the capacitances of the two groups. resistor_array_load and resistor_array_parallel are drawn turned. Magic's RC
extraction, as ``signoff extract`` runs it, gives a link between two top heads of res_high_po about 10 ohm more
than the same link between two bottom heads (32.3 to 33.7 ohm against 22.6 to 24.0 ohm in a turned
resistor_array). A turned series group with an odd number of links has the other count of each, which moved the
resistor_error row of the reference array to 0.154 % at ss_m40_rlow, over its 0.1 % limit. The arrays that set a
ratio (resistor_array and resistor_array_wide) are therefore drawn with both groups chained from their first
place, A1 and B1 at the bottom ends of the first unit of each group, and they miss the paired-difference limit
(section Paired differences).

Fingers narrower than 0.6 um in a turned row are spaced 1.1 um apart, not 0.6 um, because a turned finger next
to a plain one leaves notches in the thick-oxide marker that fail the hvi and hvntm spacing rules.

A width below 0.42 um, a length below 0.5 um, a value off the 0.005 um grid, an odd finger count for a common
centroid or a value that is not a number raises ``ParameterError`` and names the limit. A kit that is not
installed under PDK_ROOT raises ``KitError``.

.. image:: diff_pair.png
   :alt: diff_pair layout
.. image:: current_mirror.png
   :alt: current_mirror layout
.. image:: latch_pair.png
   :alt: latch_pair layout
.. image:: cascode_pair.png
   :alt: cascode_pair layout
.. image:: resistor_array.png
   :alt: resistor_array layout
.. image:: ptap_ring.png
   :alt: ptap_ring layout
.. image:: nwell_ring.png
   :alt: nwell_ring layout

The pictures are rendered from the built GDS by ``make pictures`` (scripts/render.py in ``klayout -zz``).

Benches
-------

Each matched cell has a bench at its reference size, an xschem testbench netlisted into benches/. Under
``signoff run`` it runs on the extracted netlist of the cell at the eleven corners of the configuration, and
40 fixed-seed mismatch samples at tt_27 give the sigma rows.

.. list-table::
   :header-rows: 1
   :widths: 12 16 72

   * - Bench
     - Figure
     - Method
   * - pair
     - offset_mv
     - Both drains held at 2 V, 40 uA drawn from S, V(G1) - V(G2) swept about vdd/2. The figure is the
       difference at which the drain currents are equal.
   * - mirror
     - ratio_error_pct
     - 20 uA forced into REF with G tied to REF, OUT held at V(REF). The figure is I(OUT) / (4 x 20 uA) - 1.
   * - latch
     - offset_mv
     - D1 and D2 held at the one voltage that gives a mean drain current of 20 uA. The figure is the current
       difference divided by the mean gate transconductance of the two sides, positive when D1 carries more.
   * - resistors
     - ratio_error_pct
     - The same voltage across the two groups. The figure is R_A / R_B - 1.

The cascode pair has no bench, because the specification has no figure for it. It is signed off in DRC, LVS and
extraction only.

Each bench is tested on the schematic against a planted error of known size and sign (tests/test_*_bench.py).
The tests alike for all four benches (cell ports, the cell inside each bench, broken decks and garbled logs)
are in tests/test_benches.py.

Results
-------

These figures come from ``signoff run signoff/primitives.toml`` of 2026-12-24 with the pairs drawn turned, on the
extracted netlists with Magic RC extraction. Each binding row is the worst of eleven corners: the nine of the
specification and two crossings of transistors against passives that the configuration adds (ss_m40_rlow, slow
transistors with low resistance and capacitance, and ff_125_rhigh, fast transistors with high resistance and
capacitance). Every corner is at 3.3 V, because the specification has no other supply.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Worst corner
   * - pair_offset
     - 5.0e-7 mV
     - -0.2 to 0.2 mV
     - ff_27
   * - mirror_error
     - 0.0101 %
     - -0.3 to 0.3 %
     - ff_m40
   * - latch_offset
     - 2.1e-7 mV
     - -0.5 to 0.5 mV
     - ff_125
   * - resistor_error
     - -0.0490 %
     - -0.1 to 0.1 %
     - ss_m40_rlow
   * - pair_sigma (stretch)
     - 1.68 mV
     - none
     - tt_27
   * - mirror_sigma (stretch)
     - 1.41 %
     - none
     - tt_27
   * - latch_sigma (stretch)
     - 6.13 mV
     - none
     - tt_27
   * - resistor_sigma (stretch)
     - 0.60 %
     - none
     - tt_27

With the S port on one bus and the B sources reached through the middle link, the same run gave a pair_offset of
-0.38 mV, which is why a linked net is labelled at the middle of its link.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Wiring capacitance (fF)
   * - diff_pair
     - 617
     - 40.2
   * - current_mirror
     - 486
     - 34.3
   * - latch_pair
     - 193
     - 14.6
   * - cascode_pair
     - 151
     - 8.5
   * - resistor_array
     - 516
     - 15.7
   * - ptap_ring
     - 143
     - 0
   * - nwell_ring
     - 159
     - 22.5

Every cell is clean in the kit's KLayout deck and in Magic's full rules, and every matched cell matches its
schematic in LVS.

The 40-sample sigma scatters from one seed set to the next. Three seed sets of ``signoff sim
signoff/primitives.toml latch --corner tt_27 --samples 40`` (seeds 1, 2 and 3) gave 7.68, 4.97 and 7.67 mV on
the extracted latch_pair and 5.78, 6.72 and 4.96 mV with ``--schematic``, so the extracted and schematic
figures agree within that scatter.

Other sizes
-----------

Seven more instances are drawn and signed off beside the reference cells, so that the generators are checked
away from their reference size. ``pretrack.build`` writes each one's netlist into build/cells/ from the same
class that draws it, and LVS matches the layout against that netlist. For every reference cell, a test checks
that the class writes the same devices as the xschem netlist in cells/. No bench runs on these instances.

.. list-table::
   :header-rows: 1

   * - Cell
     - Parameters
     - Area (um2)
   * - diff_pair_min
     - W 0.42 um, L 0.5 um, 2 fingers a side
     - 157
   * - current_mirror_1to1
     - W 4 um, L 2 um, 2 reference fingers at 1:1 (RORO)
     - 302
   * - latch_pair_min
     - W 0.42 um, L 0.5 um, 2 fingers a side
     - 127
   * - resistor_array_parallel
     - res_high_po_1p41, L 7 um, two parallel groups of 4 units, turned
     - 516
   * - resistor_array_string
     - res_high_po_0p69, L 3 um, one series group of 8 units
     - 260
   * - resistor_array_wide
     - res_high_po_5p73, L 4 um, two series groups of 2 units
     - 701
   * - ptap_ring_wide
     - 30 um x 4 um inside
     - 191

Sizes other than these and the comparator sizes below are drawn by the same code but have not been through
sign-off.

LVS of ptap_ring and nwell_ring stays open, because ``signoff`` fails a cell whose schematic holds no device.
``make wirecheck`` stands in. It extracts each ring with Magic and checks that the layout holds no device and
exactly the ports of the schematic, for ptap_ring, ptap_ring_wide and nwell_ring. The p-tap ring is also matched
as the VSS net inside every matched cell.

Comparator sizes
----------------

The strobed comparator uses five primitives at sizes of their own, and cascode_pair and latch_pair at their
reference sizes. The sizes are set in ``PRIMITIVES`` of ``pretrack.sizes``, and every entry that is not a
reference cell is drawn as a variant of its base class. Each of the five also has an xschem schematic and symbol
in xschem/, so the comparator schematic can place it.

.. list-table::
   :header-rows: 1

   * - Cell
     - Base
     - Parameters
     - Area (um2)
   * - diff_pair_input
     - diff_pair
     - W 16 um, L 1 um, 4 fingers a side (ABBABAAB)
     - 632
   * - diff_pair_steer
     - diff_pair
     - W 2 um, L 0.5 um, 2 fingers a side (ABAB)
     - 151
   * - current_mirror_tail
     - current_mirror
     - W 1 um, L 0.5 um, 2 reference fingers at 1:4 (OOROOOOROO)
     - 203
   * - resistor_array_load
     - resistor_array
     - res_high_po_1p41, L 12 um, two series groups of 6 units, turned
     - 883
   * - resistor_array_bias
     - resistor_array
     - res_high_po_0p35, L 20 um, one series group of 10 units
     - 569

The areas are the CELL.area_um2 figures of ``signoff run signoff/primitives.toml``, where the five cells are
clean in DRC, LVS and extraction.

The schematics and symbols of these cells are generated, so you must not edit them by hand. After a change to
the sizes, you write them again and netlist them into cells/:

.. code-block:: sh

   PYTHONPATH=src python3 xschem/variants.py
   bash scripts/netlist.sh diff_pair_input

The script places one device instance for each finger or unit, in the row order of the layout with the dummies
left out, and takes the symbol from the base cell, so the pins keep their names, order and places. The symbol of
resistor_array_bias, which has one group, is that of resistor_array without B1 and B2. LVS matches each layout
against its xschem netlist in cells/. tests/test_variants.py checks that each netlist holds exactly the devices
that the class writes and that the schematics and symbols are as the script writes them now.

Paired differences
------------------

Each matched primitive prints the difference between the extracted capacitances of its paired nets, because an
uneven capacitance on the comparator's master nodes is an offset of 1.68 mV for each fF. ``make pairs`` extracts
the matched cells with ``signoff extract`` and runs ``python -m pretrack.pairs --all``. For each pair of nets
(D1 and D2, G1 and G2, S1 and S2, A1 and B1, A2 and B2, REF and OUT of a 1:1 mirror, and the inner nodes of the
two resistor groups at the same place along their chains) it sums every extracted capacitor between two nets
and prints the coupling between the two, each one's capacitance to every other net with the partner's to the
swapped net, and the totals. The figure of a cell is the largest difference, with its sign. The limit is 0.05 fF
for the latch and input pairs and 0.1 fF for the other matched cells. A 1:4 mirror has no paired nets, because
its sides have unequal finger counts by design. CI runs the target after the layout check. It fails on a cell
over its limit unless signoff/pending holds the row ``pretrack:pairs:CELL``, and on a pending row whose cell
passes.

The table is the output of ``make pairs`` on 2026-12-24.

================================  ==========  =======  ==============
Cell                              Figure fF   Limit    Verdict
================================  ==========  =======  ==============
diff_pair                         0.0000      0.05     pass
diff_pair_min                     0.0000      0.05     pass
diff_pair_input                   0.0000      0.05     pass
diff_pair_steer                   0.0000      0.1      pass
latch_pair                        0.0000      0.05     pass
latch_pair_min                    0.0000      0.05     pass
cascode_pair                      0.0000      0.1      pass
current_mirror_1to1               0.0000      0.1      pass
resistor_array                    -1.0493     0.1      miss, pending
resistor_array_parallel           0.0000      0.1      pass
resistor_array_string             0.0000      0.1      pass
resistor_array_wide               -0.5295     0.1      miss, pending
resistor_array_load               0.0000      0.1      pass
resistor_array_bias               0.0000      0.1      pass
================================  ==========  =======  ==============

Before the pairs were turned, the extracted latch_pair held 3.24 fF between D1 and D2, 3.13 fF from D1 to S
against 2.71 fF from D2 to S, and the input pair 2.21 fF from G1 to VSS against 2.97 fF from G2. Turned, the
latch pair holds 0.97 fF between D1 and D2 and 3.18 fF from each to S, and the total on each of D1 and D2 fell
from 11.1 fF to 6.8 fF. The input pair holds 3.00 fF from each gate to VSS. The cascode's G, which is ENI in the
comparator, grew from 2.4 fF to 3.5 fF with its second bus. The two ratio arrays miss, for the reason given under
Cells. tests/test_pairs.py holds the figure against a hand sum of the capacitors of an extracted latch pair, and
against hand-written netlists just past the limit, with the larger side first and second, and with a net
missing, an unknown net or a garbled line, each of which must fail.

Layout check
------------

``make layoutcheck`` runs ``python -m pretrack.layoutcheck`` with $PYTHON_EXE on every built GDS. It splits the
tap layer (65/44) of the flattened cell into p-tap (under psdm, 94/20) and n-tap, merges each, and counts each
merged piece as a ring, which must be one closed loop (a polygon with exactly one hole). A p-tap ring and an
n-tap ring that abut are therefore two rings. A cell needs at least one ring. Every MOS gate (poly over diffusion)
and every res_high_po body (66/13) must lie inside the hole of a closed ring. A gate whose diffusion lies under
psdm is a p-channel device, and its whole diffusion must lie inside n-well (64/20). A res_high_po body sits on
psdm too, but it has no diffusion and is not taken for one.

Devices whose vertical spans overlap form a row, and the first and the last device of each row of a matched
primitive must be dummies. A dummy is found by tracing the nets of its gate and both diffusion sides (or of the
two poly pieces that touch a resistor body) through licon, li, mcon, met1, via and met2 to the net of a tap ring
of either kind. A net is named by its circuit and cluster, because a terminal left unwired is a net of the device
cell alone. The check does not look at the ring's li and met1, which are not needed for the ring to bias the
substrate, so a side that carries tap and li only, for met1 to cross, still closes its ring.

The comparator's own CMOS cells (``pretrack.own.OWN``) have no end dummies, so their rows are listed but not
judged. Every other rule applies to them. The command checks every primitive and variant first, then every
own cell at build/gds/NAME.gds. A GDS given on the command line is checked as an own cell when its file name is
that of an own cell.

The command prints one line a cell and a verdict line, and exits with 1 on any failure, including a missing, empty
or unreadable GDS. In a row, D is a dummy, M an n-channel device, P a p-channel device and R a resistor. This is
its output on the cells as built:

.. code-block:: text

   diff_pair: rings 1 (0 open), devices 10 (0 outside a ring, 0 p-channel outside an n-well), rows DMMMMMMMMD: PASS
   ptap_ring: rings 1 (0 open), devices 0 (0 outside a ring, 0 p-channel outside an n-well), rows none: PASS
   current_mirror: rings 1 (0 open), devices 12 (0 outside a ring, 0 p-channel outside an n-well), rows DMMMMMMMMMMD: PASS
   latch_pair: rings 1 (0 open), devices 10 (0 outside a ring, 0 p-channel outside an n-well), rows DMMMMMMMMD: PASS
   resistor_array: rings 1 (0 open), devices 10 (0 outside a ring, 0 p-channel outside an n-well), rows DRRRRRRRRD: PASS
   nwell_ring: rings 1 (0 open), devices 0 (0 outside a ring, 0 p-channel outside an n-well), rows none: PASS
   cascode_pair: rings 1 (0 open), devices 6 (0 outside a ring, 0 p-channel outside an n-well), rows DMMMMD: PASS
   diff_pair_min: rings 1 (0 open), devices 6 (0 outside a ring, 0 p-channel outside an n-well), rows DMMMMD: PASS
   current_mirror_1to1: rings 1 (0 open), devices 6 (0 outside a ring, 0 p-channel outside an n-well), rows DMMMMD: PASS
   latch_pair_min: rings 1 (0 open), devices 6 (0 outside a ring, 0 p-channel outside an n-well), rows DMMMMD: PASS
   resistor_array_parallel: rings 1 (0 open), devices 10 (0 outside a ring, 0 p-channel outside an n-well), rows DRRRRRRRRD: PASS
   resistor_array_string: rings 1 (0 open), devices 10 (0 outside a ring, 0 p-channel outside an n-well), rows DRRRRRRRRD: PASS
   resistor_array_wide: rings 1 (0 open), devices 6 (0 outside a ring, 0 p-channel outside an n-well), rows DRRRRD: PASS
   ptap_ring_wide: rings 1 (0 open), devices 0 (0 outside a ring, 0 p-channel outside an n-well), rows none: PASS
   diff_pair_input: rings 1 (0 open), devices 10 (0 outside a ring, 0 p-channel outside an n-well), rows DMMMMMMMMD: PASS
   diff_pair_steer: rings 1 (0 open), devices 6 (0 outside a ring, 0 p-channel outside an n-well), rows DMMMMD: PASS
   current_mirror_tail: rings 1 (0 open), devices 12 (0 outside a ring, 0 p-channel outside an n-well), rows DMMMMMMMMMMD: PASS
   resistor_array_load: rings 1 (0 open), devices 14 (0 outside a ring, 0 p-channel outside an n-well), rows DRRRRRRRRRRRRD: PASS
   resistor_array_bias: rings 1 (0 open), devices 12 (0 outside a ring, 0 p-channel outside an n-well), rows DRRRRRRRRRRD: PASS
   LAYOUT CHECK PASS: 19 of 19 cells passed

Two faults of the specification are planted by ``signoff run`` in a copy of the project, and each makes the
check fail: tests/faults/ring_segment.patch erases the left side of the p-tap ring of diff_pair, and
tests/faults/dummy.patch draws diff_pair without its right-hand dummy. tests/test_layoutcheck.py also draws a
ring with a gap of one grid step (0.005 um), a closed ring that misses one device, and rows with a dummy missing
at either end, and each must fail. For the own cells it draws one nfet finger in a p-tap ring below one pfet
finger in an n-well with an n-tap ring, whose ring sides facing the channel carry no met1. That cell must pass as
an own cell and fail as a matched one, and it must fail with its n-well removed or with a gap of one grid step in
its n-tap ring. A pfet finger whose n-well is removed must fail as well.
