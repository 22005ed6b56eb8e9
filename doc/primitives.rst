Primitive library
=================

The library holds five matched cells and two guard rings. Every matched cell is one row of identical units
(nf=1 fingers of sky130_fd_pr__nfet_g5v0d10v5, or res_high_po units) with a dummy unit at each end, inside a
closed p-tap ring that is tied to VSS. The units are drawn by the kit's own device generators through
``magic::gencell``. Wiring runs on met1 stubs up and down from each unit to met2 buses above and below the row.
Every bus spans the same active units, and every port is labelled at the middle of the row, so the wiring of the
two sides of a matched cell is mirror-symmetric about the row's centre. A dummy has its gate, source and drain
(or both resistor ends) tied to the ring, so LVS drops it as a shorted device.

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
     - W 8 um, L 2 um, 4 fingers a side, order ABBAABBA, 64 um2 a side
   * - current_mirror
     - ``w``, ``l``, ``fingers`` (reference), ``ratio``
     - REF OUT G S VSS
     - W 4 um, L 2 um, 2 reference fingers at 1:4, order OOROOOOROO
   * - latch_pair
     - ``w``, ``l``, ``fingers`` (a side, even)
     - D1 D2 S VSS
     - W 2 um, L 0.5 um, 4 fingers a side, order ABBAABBA
   * - cascode_pair
     - ``w``, ``l``, ``fingers`` (a side, even)
     - D1 D2 G S1 S2 VSS
     - W 2 um, L 0.5 um, 2 fingers a side, order ABBA
   * - resistor_array
     - ``w`` (0.35, 0.69, 1.41, 2.85 or 5.73 um), ``l``, ``units`` (a group), ``groups`` (1 or 2),
       ``connection`` (series or parallel)
     - A1 A2 B1 B2 VSS (A1 A2 VSS for one group)
     - res_high_po_1p41, L 7 um, two series groups of 4 units, order ABBAABBA
   * - ptap_ring
     - ``width``, ``height`` of the box inside
     - VSS
     - 10 um x 10 um
   * - nwell_ring
     - ``width``, ``height`` of the box inside
     - VNW
     - 10 um x 10 um, n-well over the box and the ring

In diff_pair, G1 drives the A fingers, whose drains are D1, and G2 drives the B fingers. In latch_pair, the A
gates are joined to D2 by a link at the left end of the row and the B gates to D1 by a link at the right end. D2
and the A gate bus lie one bus pitch below D1 and the B gate bus, so both links have the same length. In
current_mirror, G is a port of its own, because the comparator switches the tail gate between the diode and
VSS. You tie G to REF for a plain mirror.

In cascode_pair, G drives every finger. The A fingers run from S1 to D1 and the B fingers from S2 to D2. The
four buses below the row lie in the order D2, D1, S1, S2 from the ring inward, so the source and drain stubs of
one finger add up to the same length on either side.

The mirror spreads the reference fingers R mirror-symmetrically among the output fingers O. An odd number of
reference fingers with an odd ratio has no such order and is refused. In a series resistor_array the units of a
group are chained in row order by links that alternate between the tracks above and below the row, and A1 and B1
are the bottom ends of the first unit of each group.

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

These figures come from ``signoff run signoff/primitives.toml`` on 2026-12-24, on the extracted netlists with
Magic RC extraction. Each binding row is the worst of eleven corners: the nine of the specification and two
crossings of transistors against passives that the configuration adds (ss_m40_rlow, slow transistors with low
resistance and capacitance, and ff_125_rhigh, fast transistors with high resistance and capacitance). Every
corner is at 3.3 V, because the specification has no other supply.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Worst corner
   * - pair_offset
     - -0.0053 mV
     - -0.2 to 0.2 mV
     - ss_m40
   * - mirror_error
     - 0.0101 %
     - -0.3 to 0.3 %
     - ff_m40
   * - latch_offset
     - 0.0050 mV
     - -0.5 to 0.5 mV
     - ff_125
   * - resistor_error
     - -0.0301 %
     - -0.1 to 0.1 %
     - ss_m40_rlow
   * - pair_sigma (stretch)
     - 1.25 mV
     - none
     - tt_27
   * - mirror_sigma (stretch)
     - 1.41 %
     - none
     - tt_27
   * - latch_sigma (stretch)
     - 7.68 mV
     - none
     - tt_27
   * - resistor_sigma (stretch)
     - 0.65 %
     - none
     - tt_27

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Wiring capacitance (fF)
   * - diff_pair
     - 582
     - 40.0
   * - current_mirror
     - 486
     - 34.3
   * - latch_pair
     - 229
     - 19.7
   * - cascode_pair
     - 138
     - 9.2
   * - resistor_array
     - 516
     - 15.6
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
     - 118
   * - current_mirror_1to1
     - W 4 um, L 2 um, 2 reference fingers at 1:1 (ROOR)
     - 259
   * - latch_pair_min
     - W 0.42 um, L 0.5 um, 2 fingers a side
     - 133
   * - resistor_array_parallel
     - res_high_po_1p41, L 7 um, two parallel groups of 4 units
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
     - W 16 um, L 1 um, 4 fingers a side (ABBAABBA)
     - 608
   * - diff_pair_steer
     - diff_pair
     - W 2 um, L 0.5 um, 2 fingers a side (ABBA)
     - 138
   * - current_mirror_tail
     - current_mirror
     - W 1 um, L 0.5 um, 2 reference fingers at 1:4 (OOROOOOROO)
     - 203
   * - resistor_array_load
     - resistor_array
     - res_high_po_1p41, L 12 um, two series groups of 6 units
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

Layout check
------------

``make layoutcheck`` runs ``python -m pretrack.layoutcheck`` with $PYTHON_EXE on every built GDS. It merges the
tap layer (65/44) of the flattened cell and counts each merged piece as a ring, which must be one closed loop
(a polygon with exactly one hole). Every MOS gate (poly over diffusion) and every res_high_po body (66/13) must
lie inside the hole of a closed ring. Devices whose vertical spans overlap form a row, and the first and the last
device of each row must be dummies. A dummy is found by tracing the nets of its gate and both diffusion sides (or
of the two poly pieces that touch a resistor body) through licon, li, mcon, met1, via and met2 to the net of a
tap ring. The check does not look
at the ring's li and met1, which are not needed for the ring to bias the substrate.

The command prints one line a cell and a verdict line, and exits with 1 on any failure, including a missing, empty
or unreadable GDS. This is its output on the cells as built:

.. code-block:: text

   diff_pair: rings 1 (0 open), devices 10 (0 outside a ring), rows DMMMMMMMMD: PASS
   ptap_ring: rings 1 (0 open), devices 0 (0 outside a ring), rows none: PASS
   current_mirror: rings 1 (0 open), devices 12 (0 outside a ring), rows DMMMMMMMMMMD: PASS
   latch_pair: rings 1 (0 open), devices 10 (0 outside a ring), rows DMMMMMMMMD: PASS
   resistor_array: rings 1 (0 open), devices 10 (0 outside a ring), rows DRRRRRRRRD: PASS
   nwell_ring: rings 1 (0 open), devices 0 (0 outside a ring), rows none: PASS
   cascode_pair: rings 1 (0 open), devices 6 (0 outside a ring), rows DMMMMD: PASS
   diff_pair_min: rings 1 (0 open), devices 6 (0 outside a ring), rows DMMMMD: PASS
   current_mirror_1to1: rings 1 (0 open), devices 6 (0 outside a ring), rows DMMMMD: PASS
   latch_pair_min: rings 1 (0 open), devices 6 (0 outside a ring), rows DMMMMD: PASS
   resistor_array_parallel: rings 1 (0 open), devices 10 (0 outside a ring), rows DRRRRRRRRD: PASS
   resistor_array_string: rings 1 (0 open), devices 10 (0 outside a ring), rows DRRRRRRRRD: PASS
   resistor_array_wide: rings 1 (0 open), devices 6 (0 outside a ring), rows DRRRRD: PASS
   ptap_ring_wide: rings 1 (0 open), devices 0 (0 outside a ring), rows none: PASS
   diff_pair_input: rings 1 (0 open), devices 10 (0 outside a ring), rows DMMMMMMMMD: PASS
   diff_pair_steer: rings 1 (0 open), devices 6 (0 outside a ring), rows DMMMMD: PASS
   current_mirror_tail: rings 1 (0 open), devices 12 (0 outside a ring), rows DMMMMMMMMMMD: PASS
   resistor_array_load: rings 1 (0 open), devices 14 (0 outside a ring), rows DRRRRRRRRRRRRD: PASS
   resistor_array_bias: rings 1 (0 open), devices 12 (0 outside a ring), rows DRRRRRRRRRRD: PASS
   LAYOUT CHECK PASS: 19 of 19 cells passed

Two faults of the specification are planted by ``signoff run`` in a copy of the project, and each makes the
check fail: tests/faults/ring_segment.patch erases the left side of the p-tap ring of diff_pair, and
tests/faults/dummy.patch draws diff_pair without its right-hand dummy. tests/test_layoutcheck.py also draws a
ring with a gap of one grid step (0.005 um), a closed ring that misses one device, and rows with a dummy missing
at either end, and each must fail.
