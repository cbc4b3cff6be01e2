.. ---------------------------------------------------------------------------
.. layout.rst  design notes of the LEF abstracts
.. ---------------------------------------------------------------------------

LEF abstract notes
==================

Every drawn block in the Makefile's BLOCKS list gets a LEF abstract,
build/lef/BLOCK.lef, which an integrator places the block with. `make lef`
(part of `make all`) runs layout/lef.tcl in Magic with the kit's rc file on
the block's build/layout/BLOCK.gds, then runs tools/lef_pins.py on the result,
which refuses a pin that cannot be reached. A block added to BLOCKS gets its
abstract with no edit to its layout script, provided that each port label
sits on a straight wire of its own layer (section 2). Its analog
configuration lists the abstract under lef, and signoff's lef check judges it.

1. Magic's options
------------------

The kit's GDS input turns the text on a pin rectangle back into a port with
its index, so the abstract is written from the GDS alone. The options of
`lef write` were tried on both blocks and are compared in the following
table. Access is that of tools/lef_pins.py, a clear 0.29 um square on the pin
and on the layer above it.

.. list-table::
   :header-rows: 1

   * - Option
     - Pins
     - Result
   * - none
     - every shape of the pin's net on every layer, GatPoly included
     - not used, because the pins leave the label's metal for device stubs
       inside the arrays and for the capacitor plates
   * - -hide
     - the label's wire, with one obstruction over the whole block on each
       layer
     - not used, because the blanket over every layer buries the pins: no
       summer pin and three multiplier pins (ia, ib, vpark) have access
   * - -toplayer
     - the net's topmost layer only
     - not used, because it moves the multiplier's vss, vcasn and vpark onto
       the decoupling capacitors (Metal5, TopMetal1) and the summer's sum, out
       and vdda onto Metal5, TopMetal1 and Metal4
   * - -pinonly
     - the port label itself, the rest of the net as obstruction
     - used, with the labels grown to their wires (section 2)
   * - -pinonly with a distance
     - also every shape of the net, on every layer, within that distance of
       the cell's edge
     - not used, because the pins are inside the blocks
   * - -nomaster
     - no GatPoly
     - used, because no router here runs on poly

With -pinonly, each pin lies on the layer and the net of its label, and every
other piece of metal, that of the pin's own net included, is written as
obstruction shape by shape. The block can therefore be routed over wherever
it has no metal, and a pin is reached only where the layout script labelled
it.

2. Pins grown to their wires
----------------------------

The layout scripts label a port with a small square, 0.3 um in the
multiplier and 0.2 um in the summer, while a via needs 0.29 um of metal
beside the obstruction of the rest of its wire. Before writing the abstract,
layout/lef.tcl therefore grows each label to the wire that it sits on: the
merged shape of the label's layer under the label, taken from the GDS with
the klayout module, if that shape is one rectangle. A label on any other
shape keeps its drawn size, and the pin check then decides. Part of each
wire must stay clear of metal on the layer above, its own net's included.

The pins are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Block
     - Pins
     - Layer and wire
   * - multiplier
     - all 14
     - Metal3 spine in the margin left of the devices, 0.3 um wide and from
       0.9 to 182.0 um long
   * - summer
     - gate, sum, vzero, out, vbp
     - Metal3 track, 0.4 um wide
   * - summer
     - vdda, vss
     - Metal1 tie bar, 0.8 um wide

3. Footprint
------------

Magic's bounding box of the cell leaves out the layers that only its GDS
output or a later step draws. The abstract's size is therefore the bounding
box of the GDS, which lef.tcl reads and sets as the cell's FIXED_BBOX
property. The following table gives both.

.. list-table::
   :header-rows: 1

   * - Block
     - Magic's box
     - GDS, written to the LEF
     - Layer past Magic's box
   * - multiplier
     - 156.80 x 184.48 um
     - 156.80 x 184.62 um
     - ThickGateOx, 0.14 um at the bottom
   * - summer
     - 97.88 x 49.50 um
     - 97.88 x 49.68 um
     - EXTBlock over the resistors, 0.18 um at the bottom

4. Checks
---------

The whole runs `signoff run signoff/multiplier.toml` and `signoff run
signoff/summer.toml` at commit 7c408d3 (2026-12-21) passed the lef items
cover (no metal outside a PIN or OBS), pins (each pin on its own net's
metal) and size, beside DRC, LVS, extraction and the spec rows. The
multiplier ended in SIGNOFF PASS, and the summer in SIGNOFF OPEN on its
listed fault alone. The summer's configuration judges the multiplier's
abstract too, since the multiplier is a cell there, and notes the feedback
cell as not laid out. OpenROAD read both abstracts after the kit's
sg13g2_tech.lef as two BLOCK masters of 14 and 7 pins with the sizes of
section 3.

A block's pin table in the datasheet comes from `python3 tools/lef_pins.py
build/lef/BLOCK.lef --describe layout/BLOCK.pins`, where layout/BLOCK.pins
gives the direction and function of each pin and must name exactly the
pins of the abstract.

The size item passed an abstract whose SIZE was cut from 97.88 to 90.00 um,
with metal then past the macro's edge, and it passed Magic's own box of
section 3. It does not judge whether a pin can be reached either: the -hide
abstract passed every item. Both are left to the pin check and to the
footprint of section 3, and the size item stays open in signoff/pending
with a reason that starts with "tool:". tools/lef_pins.py refuses any pin
or obstruction that lies past the footprint given by ORIGIN and SIZE.

5. Failures met
---------------

1. With -pinonly on the labels as drawn, tools/lef_pins.py found no access
   to any summer pin, whose 0.2 um labels hold no via, and none to the
   multiplier's vpark, whose label lies at the top of its spine under its
   own Metal4 link to the decoupling capacitor. The labels now grow to their
   wires (section 2), which gives vpark the clear part of its 2.3 um spine.
2. The first abstracts were 0.14 um (multiplier) and 0.18 um (summer) short
   of the GDS. The size now comes from the GDS (section 3).
3. Growing the labels inside Magic with `select chunk` failed: a chunk stops
   at every via, so it found a 0.05 um sliver beside the multiplier's
   labels, and the summer's Metal1 labels lie on contact rows that have no
   chunk at all. The wire is now taken from the merged GDS shapes.
4. After the GDS is read, each port has two labels of its name (the text
   and the pin), so `setlabel text` lists the name twice. lef.tcl compares
   the set of names with the port's name before it moves both boxes.
