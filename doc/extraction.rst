Extraction
==========

Signoff's own extraction (Magic) gives capacitance but no inductance, and the kit has no line model,
so the RF rows are judged on our own extraction. ``ustor_quad.extract`` reads the GDS of a cell and
writes two files into ``build/pex`` (``make pex``):

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``CELL.spice``
     - flat subcircuit with the schematic's port order: kit devices, each line as a named R ladder
       (``R... a b ohm tc1=...``), C to ground and coupling C
   * - ``CELL.lk``
     - the series L of every ladder resistor (``L name henry``) and the coupling factor between the
       two resistors of each broadside section (``K name name k``)

The signoff configuration names ``CELL.spice`` as ``extracted``, so signoff matches it against the
schematic and requires at least half of Magic's capacitance. The hybrid_sp bench puts each L in
series with its resistor and adds the K elements before it simulates. It fails when the netlist and
the sidecar do not correspond one to one.

How the layout is read
----------------------

- Every metal, via and MIM layer is read from the flattened cell. Nothing is taken from the
  generator's parameters, so a line is as long and as wide as it is drawn.
- TopMetal2 is cut into rectangles (KLayout's trapezoid decomposition of each merged shape).
  TopMetal1 under a TopMetal2 rectangle is cut along the same rectangle, so both strips of a
  broadside pair run the same way. A rectangle at least twice as long as it is wide, and no narrower
  than the layer's minimum width, is a line along its long side. Every other rectangle is a plate.
- The decomposition cuts a shape at the height of each of its corners, which would chop a vertical
  line wherever a branch elsewhere on the shape starts. Rectangles of one shape that share their left
  and right edges and touch are joined again. Where a vertical line crosses a branch to its side, the
  branch's rectangle holds the crossing; it is cut along the line's edges and the crossing is joined
  to the line, so the line keeps its length.
- A rectangle too squat to be a line, but joined to its neighbours along one axis only (a short
  feed, a pad, a lead between two bends), is a line along that axis. TopMetal2 over a MIM (the
  straps of DC blocks and stub-end banks) and TopMetal1 under TopMetal2 stay plates.
- Lines are split into sections at every point where something connects (a neighbouring rectangle,
  a via cluster, a label) and then into sections of at most 29.6 um. Points closer than 0.5 um
  become one node.
- Where a TopMetal2 line lies over a TopMetal1 line in the same direction for at least 5 um, the two
  are one coupled section of the broadside pair, with the strips' widths and offset as drawn.
- Each section takes R, L, C and the coupling terms of ``ustor_quad.lines`` (doc/line_model.rst)
  for its own cross-section. The Metal1 ground under a line is probed across it: a gap under the line
  becomes the ground opening of the line model, and a line with no Metal1 within 60 um is modelled
  over the grounded substrate.
- Metal1 to Metal5 shapes and the MIM top plates are lumped nodes. A plate or lump that is not on the
  ground net gets the parallel-plate capacitance to Metal1 plus a fringe per edge length, the fringe
  being taken from the line model of a 10 um strip on the same layer. These terms are in
  ``ustor_quad.plates``, which the hybrid's model view uses for its plates as well. Metal1 off the
  ground net gets only its plate capacitance to the substrate.
- cap_cmim is read from each MIM rectangle (top plate through Vmim first, Metal5 bottom plate
  second). rppd is read from its body marker (layer 128), with l between the two contact heads, w
  across them and the substrate tap's net as its third node.
- Nets are named by the labels on the metal text layers. The node that holds a label takes the bare
  net name and the other nodes of the net are ``NET__k``.

Code
----

``ustor_quad.extract`` is a package with one module for each part of the layout it reads. The
``Extractor`` class in ``__init__.py`` calls them in order and reads nothing itself. ``make pex``
runs it as ``python -m ustor_quad.extract``.

.. list-table::
   :header-rows: 1

   * - Module
     - Reads
   * - ``layout.py``
     - the GDS, the decomposition of a shape into rectangles and the lists of line, lump and via layers
   * - ``lines.py``
     - TopMetal2 and TopMetal1 cut into pieces, the squat rule, the broadside pairs, the ground opening
       and the R, L and C ladders
   * - ``devices.py``
     - cap_cmim, rppd and the substrate tap, and the device layers that stop the extraction
   * - ``wiring.py``
     - Metal1 to Metal5 and the MIM top plates as lumps, the vias, and the plate capacitance of lumps
       and plates
   * - ``nets.py``
     - the labels, the nodes and their net names, and the two written files

The order of the steps sets the piece numbers, the ``netN`` names and the order in which the C of a
node is summed. A change that only moves code must leave ``build/pex`` byte-identical.

What it leaves out
------------------

- Coupling between neighbouring lines on the same layer (doc/line_model.rst gives the rule and what
  it costs in the hybrid), and between crossing lines on different layers. A TopMetal2 line over
  TopMetal1 of another net for less than 5 um is a crossing.
- Capacitance between plates of different nets that overlap. Magic counts these.
- A junction, bend or width step is a plain node. A bend is counted once, on the rectangle that
  holds its corner, so a bend of a line of width w reads up to w/2 shorter than its centre line.
- A section that a lumped conductor shorts (a strap with vias at both ends) is dropped together with
  its L.
- Devices other than cap_cmim and rppd. A cell with an NWell or an HBT emitter window fails the
  extraction until those devices are read.

Checks
------

``tests/test_extract.py`` tests the rejoining, the cut at a crossing and the squat rule on small
sets of rectangles, each just inside and just past its condition, and extracts a drawn 10 um vertical
line with a branch on both sides, which must keep its drawn length. It also extracts a straight
200 um TopMetal2 line and requires its total R, C and
L to equal the line model's per-length values times the drawn length, within 0.01 %, with sections
of at most 29.6 um. On the drawn hybrid it requires the devices to equal the LVS view in kind, count
and size, every resistor to have exactly one L line, the four stubs to read their drawn lengths less
half the lead width, and the coupled length of the pair to lie within 10 % of the pair length. A
missing layout, cell, port label or schematic, a non-Manhattan shape, a via that lands on nothing, a
label on empty space, two ports on one net and an unread device layer each fail it.
