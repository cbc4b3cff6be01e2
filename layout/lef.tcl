# ----------------------------------------------------------------------------
# lef.tcl  LEF abstract of a drawn block from its GDS
# ----------------------------------------------------------------------------

# ---- block -------------------------------------------------------------------
# Magic runs this in build/lef with BLOCK set, and reads ../layout/BLOCK.gds.
if {![info exists env(BLOCK)] || $env(BLOCK) eq ""} {
    puts stderr "lef.tcl: set BLOCK to the cell name"
    exit 1
}
set block $env(BLOCK)
set gds   [file normalize ../layout/$block.gds]
if {![file isfile $gds]} {
    puts stderr "lef.tcl: no $gds"
    exit 1
}

# ---- layout ------------------------------------------------------------------
# The kit's GDS input turns the text on a pin rectangle back into a port,
# with the index that the layout script gave it.
gds read $gds
if {[lsearch -exact [cellname list allcells] $block] < 0} {
    puts stderr "lef.tcl: $gds holds no cell $block"
    exit 1
}
load $block
select top cell
if {[port first] == -1} {
    puts stderr "lef.tcl: $block has no ports"
    exit 1
}

# ---- footprint and pins ------------------------------------------------------
# Magic's own bounding box leaves out the layers that only its GDS output or
# a later step draws (ThickGateOx, EXTBlock), which reach up to 0.2 um past
# the metal. The footprint is therefore taken from the GDS itself.
#
# A port label covers a via-sized square or less, too small to land a via on
# beside the obstruction of its own wire. Each label grows to the wire it
# sits on, on its own layer, where that wire is one rectangle, and stays as
# drawn otherwise.
set survey {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
box = top.dbbox()
print("extent", box.left, box.bottom, box.right, box.top)
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if info.datatype != 25:
        continue
    metal = db.Region(top.begin_shapes_rec(layout.layer(info.layer, 0)))
    metal += db.Region(top.begin_shapes_rec(layout.layer(info.layer, 2)))
    metal.merge()
    for shape in top.shapes(index).each():
        if not shape.is_text():
            continue
        text = shape.text
        point = db.Point(text.x, text.y)
        for polygon in metal.each():
            if polygon.inside(point) and polygon.is_box():
                wire = polygon.bbox().to_dtype(layout.dbu)
                print("wire", text.string, wire.left, wire.bottom, wire.right, wire.top)
}
foreach line [split [exec python3 -c $survey $gds] "\n"] {
    set words [lassign $line kind]
    switch $kind {
        extent { property FIXED_BBOX $words }
        wire {
            lassign $words name x1 y1 x2 y2
            box values $x1 $y1 $x2 $y2
            select clear
            select area labels
            if {[lsort -unique [setlabel text]] eq [list $name]} {
                setlabel box $x1 $y1 $x2 $y2
            }
            select clear
        }
    }
}

# ---- abstract ----------------------------------------------------------------
# -pinonly makes each pin exactly its port label, on the label's metal, and
# writes the rest of that net as obstruction like every other wire, shape
# by shape, so the block can be routed over where it has no metal.
# -nomaster leaves out GatPoly, which no router here uses.
lef write $block.lef -pinonly -nomaster
quit -noprompt
