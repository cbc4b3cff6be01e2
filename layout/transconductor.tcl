# ----------------------------------------------------------------------------
# transconductor.tcl  layout of the degenerated transconductor
# ----------------------------------------------------------------------------

# ---- grid ----------------------------------------------------------------------
# Coordinates are integer nanometres. Stubs are metal1, channel tracks
# metal2, spines metal3 and the capacitor links metal4.
set track_pitch   600
set spine_pitch   600
set device_gap    700
set well_gap      1500

proc nm {um} { return [expr {int(round($um * 1000.0))}] }
proc um {nm} { return [format %.3f [expr {$nm / 1000.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
               [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

proc via {layer x y {size 200}} {
    set h [expr {$size / 2}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# ---- devices -------------------------------------------------------------------
# Every device comes from the kit's generator with its gate contacts at the
# bottom and no vias, so that its drains and sources leave upwards and its
# gates downwards on metal1.
proc fet_cell {type w l nf} {
    global cells
    set key "$type $w $l $nf"
    if {![info exists cells($key)]} {
        set cells($key) [magic::gencell_makecell sg13g2::$type \
            w [um $w] l [um $l] nf $nf guard 0 topc 0 botc 1 \
            viasrc 0 viadrn 0 viagate 0 doports 0]
        load transconductor_draw
    }
    return $cells($key)
}

# A device is {type w l nf x even gate odd}, sizes and x in nm, where even
# is the net of diffusion strips 0, 2, ... from the left and odd that of
# strips 1, 3, ... Placing a row draws the stubs and books one track a net
# in the channel below (gates) and the channel above (drains and sources).
# The gate tracks follow gate_order from the bottom where it is given, in
# which "=NET" is a shield track of NET across the whole row.
proc place_row {devices {gate_order {}}} {
    global cursor track_pitch tracks

    set wmax 0
    set gate_nets {}
    set side_nets {}
    foreach device $devices {
        lassign $device type w l nf x even gate odd
        set wmax [expr {max($wmax, $w)}]
        lappend gate_nets $gate
        lappend side_nets $even $odd
    }
    set gate_nets [lsort -unique $gate_nets]
    if {$gate_order ne ""} {
        if {[lsort [lsearch -all -inline -not -glob $gate_order =*]] ne $gate_nets} {
            error "gate order $gate_order does not match $gate_nets"
        }
        set gate_nets $gate_order
    }
    set side_nets [lsort -unique $side_nets]

    # gate channel
    set index 0
    foreach net $gate_nets {
        set y($net,gate) [expr {$cursor + 450 + $index * $track_pitch}]
        incr index
    }
    set shields [lsearch -all -inline -glob $gate_nets =*]
    set lower_top [expr {$cursor + 450 + ($index - 1) * $track_pitch + 150}]
    set center [expr {$lower_top + 400 + 325 + $wmax / 2}]

    # drain and source channel
    set upper_base [expr {$center + $wmax / 2 - 75 + 400 + 150}]
    set index 0
    foreach net $side_nets {
        set y($net,side) [expr {$upper_base + $index * $track_pitch}]
        incr index
    }
    set cursor [expr {$upper_base + ($index - 1) * $track_pitch + 150 + 300}]

    foreach device $devices {
        lassign $device type w l nf x even gate odd
        set cell [fet_cell $type $w $l $nf]
        box values 0 0 0 0
        getcell $cell child 0 0 parent [um $x]um [um $center]um

        set strip_pitch [expr {$l + 380}]
        for {set i 0} {$i <= $nf} {incr i} {
            set xs [expr {$x + (2 * $i - $nf) * $strip_pitch / 2}]
            set net [expr {$i % 2 == 0 ? $even : $odd}]
            set yt $y($net,side)
            rect metal1 [expr {$xs - 150}] [expr {$center + $w / 2 - 200}] \
                        [expr {$xs + 150}] [expr {$yt + 150}]
            lappend tracks($net) [list $yt $xs $xs]
            via via1 $xs $yt
        }
        for {set j 0} {$j < $nf} {incr j} {
            set xg [expr {$x + (2 * $j + 1 - $nf) * $strip_pitch / 2}]
            set yt $y($gate,gate)
            rect metal1 [expr {$xg - 150}] [expr {$center - $w / 2 - 120}] \
                        [expr {$xg + 150}] [expr {$yt - 150}]
            lappend tracks($gate) [list $yt $xg $xg]
            via via1 $xg $yt
        }
    }
    set first [lindex $devices 0]
    set last  [lindex $devices end]
    foreach shield $shields {
        lappend tracks([string range $shield 1 end]) [list $y($shield,gate) [lindex $first 4] [lindex $last 4]]
    }
    return $center
}

# Packs devices left to right from x0 with the device gap between them. A
# spec "gap N" leaves N nm more, where a well of another net begins.
proc pack {x0 specs} {
    global device_gap
    set devices {}
    set x $x0
    foreach spec $specs {
        if {[lindex $spec 0] eq "gap"} {
            set x [expr {$x + [lindex $spec 1]}]
            continue
        }
        lassign $spec type w l nf even gate odd
        set x [expr {$x + [half_width $spec]}]
        lappend devices [list $type $w $l $nf $x $even $gate $odd]
        set x [expr {$x + [half_width $spec] + $device_gap}]
    }
    return $devices
}

# half the width of a device with its n-well enclosure
proc half_width {spec} {
    lassign $spec type w l nf
    return [expr {$nf * ($l + 380) / 2 + 150 + 620}]
}

# ---- substrate and well ties -------------------------------------------------------
# A tie is a contacted diffusion bar whose metal1 runs on to its net's spine.
proc tie_at {net diffusion contact x1 x2 y} {
    global tracks
    rect $diffusion $x1 [expr {$y - 300}] $x2 [expr {$y + 300}]
    rect $contact [expr {$x1 + 200}] [expr {$y - 100}] [expr {$x2 - 200}] [expr {$y + 100}]
    lappend tracks($net) [list $y $x1 $x2 metal1]
}

proc tie {net diffusion contact x1 x2} {
    global cursor
    set y [expr {$cursor + 600}]
    tie_at $net $diffusion $contact $x1 $x2 $y
    set cursor [expr {$y + 900}]
    return $y
}

# ---- spines and tracks ---------------------------------------------------------
# Each net that leaves its channel, and each port, gets a metal3 spine, in
# the margin left of the devices or, for the outputs, right of them. Tracks
# run from their stubs to the spine.
proc assign_spines {left right x_right} {
    global tracks spine_x spine_pitch
    foreach net [array names tracks] {
        set heights {}
        foreach entry $tracks($net) { lappend heights [lindex $entry 0] }
        if {[llength [lsort -unique $heights]] > 1 && $net ni $left && $net ni $right} {
            error "net $net spans channels but has no spine"
        }
    }
    set x -1500
    foreach net $left {
        set spine_x($net) $x
        set x [expr {$x - $spine_pitch}]
    }
    set x [expr {$x_right + 1500}]
    foreach net $right {
        set spine_x($net) $x
        set x [expr {$x + $spine_pitch}]
    }
}

proc draw_routes {} {
    global tracks spine_x spine_top
    foreach net [array names tracks] {
        array unset span
        foreach entry $tracks($net) {
            lassign $entry y x1 x2 layer
            if {$layer eq ""} { set layer metal2 }
            set key "$y $layer"
            if {[info exists span($key)]} {
                lassign $span($key) lo hi
                set span($key) [list [expr {min($lo, $x1)}] [expr {max($hi, $x2)}]]
            } else {
                set span($key) [list $x1 $x2]
            }
        }
        set heights {}
        foreach key [array names span] {
            lassign $key y layer
            lassign $span($key) lo hi
            if {[info exists spine_x($net)]} {
                set lo [expr {min($lo, $spine_x($net))}]
                set hi [expr {max($hi, $spine_x($net))}]
            }
            if {$hi - $lo < 600} {
                set lo [expr {$lo - 300}]
                set hi [expr {$hi + 300}]
            }
            rect $layer [expr {$lo - 150}] [expr {$y - 150}] [expr {$hi + 150}] [expr {$y + 150}]
            if {[info exists spine_x($net)]} {
                set x $spine_x($net)
                switch $layer {
                    metal1 {
                        rect metal2 [expr {$x - 150}] [expr {$y - 300}] [expr {$x + 150}] [expr {$y + 300}]
                        via via1 $x $y
                        via via2 $x $y
                    }
                    metal2 { via via2 $x $y }
                    metal4 { via via3 $x $y }
                }
                lappend heights $y
            }
        }
        if {[info exists spine_x($net)]} {
            set x $spine_x($net)
            set lo [tcl::mathfunc::min {*}$heights]
            set hi [tcl::mathfunc::max {*}$heights]
            if {[info exists spine_top($net)]} { set hi [expr {max($hi, $spine_top($net))}] }
            if {$hi - $lo < 600} { set hi [expr {$lo + 600}] }
            rect metal3 [expr {$x - 150}] [expr {$lo - 150}] [expr {$x + 150}] [expr {$hi + 150}]
        }
    }
}

# ---- floorplan ------------------------------------------------------------------
# From the bottom: the substrate tie, R_S, the input pair in its own wells,
# and in one n-well on vdda the hold switch, the tails with their switches
# and the keep-alive devices, with the hold capacitor on top. R_S lies
# straight under the pair so that both sources reach it on short tracks.
# The hold group sits at the left under the capacitor's plate links, and the
# keep-alive devices at the right beside the output spines. Inputs and the
# supplies' spines lie in the left margin, the outputs in the right margin,
# and the spines of vbt and both column enables run up to the top edge.
cellname create transconductor_draw
load transconductor_draw
set cursor 0
array set tracks {}
set pmos sg13_hv_pmos

# ---- PMOS row (vdda well) --------------------------------------------------------
# The tails stand side by side, each with its gate and reset switch on its
# outer side, so that the two halves are mirror images.
set pmos_specs [list \
    [list $pmos 2000 400 1 vbl  col_en_n vbl ] \
    [list $pmos 4000 400 1 vbl  col_en   vbt ] \
    [list $pmos 2000 400 1 vbt  col_en_n vbt ] \
    [list $pmos 1000 400 1 vdda col_en   tda ] \
    [list $pmos 8000 400 1 srca col_en_n tda ] \
    [list $pmos 9000 4000 4 vdda vbl     tda ] \
    [list $pmos 9000 4000 4 vdda vbl     tdb ] \
    [list $pmos 8000 400 1 tdb  col_en_n srcb] \
    [list $pmos 1000 400 1 tdb  col_en   vdda] \
    [list $pmos 2000 4000 1 vdda vbt     ia  ] \
    [list $pmos 2000 4000 1 vdda vbt     ib  ]]
set pmos_row [pack 0 $pmos_specs]
set right [expr {[lindex [lindex $pmos_row end] 4] + [half_width [lindex $pmos_specs end]] - 300}]

# ---- input pair ------------------------------------------------------------------
# Each device is two 5-finger units, placed A B B A about the row's centre.
# Every unit sits in an n-well of its own, tied to its device's source, with
# a shorted single-finger dummy on its outer side, the A dummies ending the
# row. All four wells are the same, so both sources carry the same well
# capacitance and every unit sees the same surroundings. The second unit of
# each device is wired mirrored.
set unit_a1 [list $pmos 10000 600 5 srca inp  ia  ]
set unit_b1 [list $pmos 10000 600 5 srcb inn  ib  ]
set unit_b2 [list $pmos 10000 600 5 ib   inn  srcb]
set unit_a2 [list $pmos 10000 600 5 ia   inp  srca]
set dummy_a [list $pmos 10000 600 1 srca srca srca]
set dummy_b [list $pmos 10000 600 1 srcb srcb srcb]
set gap     [list gap $well_gap]
set pair_specs [list $dummy_a $unit_a1 $gap $unit_b1 $dummy_b $gap \
    $dummy_b $unit_b2 $gap $unit_a2 $dummy_a]
set pair_width 0
foreach spec $pair_specs {
    if {[lindex $spec 0] eq "gap"} {
        incr pair_width [lindex $spec 1]
    } else {
        incr pair_width [expr {2 * [half_width $spec] + $device_gap}]
    }
}
set pair_x0 [expr {($right - $pair_width + $device_gap) / 2}]
set pair_row [pack $pair_x0 $pair_specs]

# well extents, by the first and last device of each well
set wells {}
foreach {first last net} {0 1 srca 2 3 srcb 4 5 srcb 6 7 srca} {
    set a [lindex $pair_row $first]
    set b [lindex $pair_row $last]
    set spec_a [lrange $a 0 3]
    set spec_b [lrange $b 0 3]
    lappend wells [list [expr {[lindex $a 4] - [half_width $spec_a] - 100}] \
                        [expr {[lindex $b 4] + [half_width $spec_b] + 100}] $net]
}

# ---- substrate tie ---------------------------------------------------------------
set y_vss [tie vss hvpsd hvpsc -500 $right]

# ---- degeneration ----------------------------------------------------------------
# R_S is five straight rppd segments in series, linked on metal2 at
# alternate ends, from srca at the bottom left to srcb at the top right.
# Each joint adds two heads of 35 Ohm, so the segments are drawn 69.16 um
# long, 345.8 um in all, which with the four joints gives the resistance of
# the schematic's single 346.89 um device.
set rs_segments 5
set rs_length   69160
set rs_pitch    2500
set rs_center   [expr {$right / 2}]
set rs_head     [expr {$rs_length / 2 + 280}]
set rs_cell [magic::gencell_makecell sg13g2::rppd w 1.0 l [um $rs_length] bar 0 guard 0 doports 0]
load transconductor_draw
set rs_y {}
for {set k 0} {$k < $rs_segments} {incr k} {
    set y [expr {$cursor + 1500 + $k * $rs_pitch}]
    lappend rs_y $y
    box values 0 0 0 0
    getcell $rs_cell 90 child 0 0 parent [um $rs_center]um [um $y]um
}
for {set k 0} {$k < $rs_segments - 1} {incr k} {
    set side [expr {$k % 2 == 0 ? 1 : -1}]
    set x [expr {$rs_center + $side * $rs_head}]
    rect metal2 [expr {$x - 250}] [lindex $rs_y $k] [expr {$x + 250}] [lindex $rs_y [expr {$k + 1}]]
}
set rs_left  [expr {$rs_center - $rs_head}]
set rs_right [expr {$rs_center + $rs_head}]
lappend tracks(srca) [list [lindex $rs_y 0] $rs_left $rs_left]
# srcb leaves above the top segment, clear of that segment's other head
set y_srcb [expr {[lindex $rs_y end] + $rs_pitch / 2}]
rect metal2 [expr {$rs_right - 250}] [lindex $rs_y end] [expr {$rs_right + 250}] $y_srcb
lappend tracks(srcb) [list $y_srcb $rs_right $rs_right]
set cursor [expr {[lindex $rs_y end] + 2500}]

# ---- pair row ----------------------------------------------------------------
# The B wells' ties lie below the gate channel and the A wells' ties above
# the drain channel, so that the two tracks never cross.
set pair_bottom $cursor
foreach index {1 2} {
    lassign [lindex $wells $index] x1 x2
    tie_at srcb hvnsd hvnsc [expr {$x1 + 700}] [expr {$x2 - 700}] [expr {$cursor + 600}]
}
set cursor [expr {$cursor + 1200}]
place_row $pair_row
set y_tie_a [expr {$cursor + 600}]
foreach index {0 3} {
    lassign [lindex $wells $index] x1 x2
    tie_at srca hvnsd hvnsc [expr {$x1 + 700}] [expr {$x2 - 700}] $y_tie_a
}
set cursor [expr {$y_tie_a + 900}]
foreach well $wells {
    lassign $well x1 x2
    rect nwell $x1 [expr {$pair_bottom - 400}] $x2 [expr {$cursor + 100}]
}

# ---- vdda row ------------------------------------------------------------------
set cursor [expr {$cursor + 2400}]
set well_bottom $cursor
tie vdda hvnsd hvnsc -500 $right
# vbl lies next to the quiet vbt only, and a vdda shield parts vbt from
# column enable. The enable edges otherwise coupled onto the held level
# and kicked the shared tail line.
place_row $pmos_row {col_en_n col_en =vdda vbt vbl}
tie vdda hvnsd hvnsc -500 $right
rect nwell -1300 [expr {$well_bottom - 400}] [expr {$right + 800}] [expr {$cursor + 100}]

# ---- hold capacitor ------------------------------------------------------------
# The top plate (vbl) leaves on TopMetal1 to a via stack left of the MIM,
# the bottom plate (vss) on a Metal5 tab. Both reach their spines on Metal4.
set cap_half 22350
set cap_x [expr {1500 + 1800 + $cap_half}]
set cap_y [expr {$cursor + 1500 + $cap_half}]
set cap_cell [magic::gencell_makecell sg13g2::cap_cmim w 44.7 l 44.7 doports 0]
load transconductor_draw
box values 0 0 0 0
getcell $cap_cell child 0 0 parent [um $cap_x]um [um $cap_y]um

set xi [expr {$cap_x - $cap_half - 1800}]
set yt [expr {$cap_y + 10000}]
rect metal6 [expr {$xi - 900}] [expr {$yt - 900}] [expr {$cap_x - $cap_half + 1000}] [expr {$yt + 900}]
rect metal5 [expr {$xi - 600}] [expr {$yt - 600}] [expr {$xi + 600}] [expr {$yt + 600}]
rect metal4 [expr {$xi - 300}] [expr {$yt - 300}] [expr {$xi + 300}] [expr {$yt + 300}]
via via5 $xi $yt 620
via via4 $xi $yt
lappend tracks(vbl) [list $yt $xi $xi metal4]

set yb [expr {$cap_y - 10000}]
rect metal5 [expr {$xi - 600}] [expr {$yb - 600}] [expr {$cap_x - $cap_half}] [expr {$yb + 600}]
rect metal4 [expr {$xi - 300}] [expr {$yb - 300}] [expr {$xi + 300}] [expr {$yb + 300}]
via via4 $xi $yb
lappend tracks(vss) [list $yb $xi $xi metal4]
set top [expr {$cap_y + $cap_half + 1500}]

# ---- spines and routes -----------------------------------------------------------
# srca and srcb lie innermost, next to the pair, and the inputs outermost
# on the left edge. The held line and the tail line lie between the two
# supplies, away from the sources, which rise when the tails turn on, and
# from column enable. Both supplies run up to the top edge as shields.
set spine_left  {srca srcb vdda vbl vbt vss col_en col_en_n inn inp}
set spine_right {ia ib}
foreach net {vbt col_en col_en_n vdda vss} { set spine_top($net) [expr {$top - 300}] }
assign_spines $spine_left $spine_right $right
draw_routes

# ---- ports -----------------------------------------------------------------------
proc port_label {net layer x y index} {
    box values [um [expr {$x - 150}]] [um [expr {$y - 150}]] [um [expr {$x + 150}]] [um [expr {$y + 150}]]
    label $net c $layer
    port make $index
}

set index 1
foreach net {inp inn} {
    set ys {}
    foreach entry $tracks($net) { lappend ys [lindex $entry 0] }
    port_label $net metal3 $spine_x($net) [tcl::mathfunc::max {*}$ys] $index
    incr index
}
foreach net {col_en col_en_n} {
    port_label $net metal3 $spine_x($net) $spine_top($net) $index
    incr index
}
foreach net {ia ib} {
    set ys {}
    foreach entry $tracks($net) { lappend ys [lindex $entry 0] }
    port_label $net metal3 $spine_x($net) [tcl::mathfunc::max {*}$ys] $index
    incr index
}
port_label vbt  metal3 $spine_x(vbt) $spine_top(vbt) $index
incr index
port_label vdda metal1 [expr {$right / 2}] [lindex [lindex $tracks(vdda) 0] 0] $index
incr index
port_label vss  metal1 [expr {$right / 2}] $y_vss $index

# ---- output --------------------------------------------------------------------
# The design cell is flattened so that the thick-oxide and well layers are
# generated once over the whole block.
select top cell
flatten transconductor
load transconductor
select top cell
gds write transconductor_magic

# Magic writes rppd without EXTBlock, which the DRC deck and the extraction
# both need. It is added over each resistor's pSD, as the kit's PCell draws
# it, and only then is transconductor.gds written, so a failure leaves no
# GDS.
set extblock {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
polyres = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
psd = db.Region(top.begin_shapes_rec(layout.layer(14, 0)))
top.shapes(layout.layer(111, 0)).insert(psd.interacting(polyres))
layout.write(sys.argv[2])
}
exec python3 -c $extblock transconductor_magic.gds transconductor.gds
file delete transconductor_magic.gds
quit -noprompt
