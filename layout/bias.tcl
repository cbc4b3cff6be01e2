# ----------------------------------------------------------------------------
# bias.tcl  layout of the bias block
# ----------------------------------------------------------------------------

# ---- grid ----------------------------------------------------------------------
# Coordinates are integer nanometres. Stubs are metal1, channel tracks and
# resistor returns metal2, spines metal3 and the capacitor links metal4.
set track_pitch   600
set spine_pitch   600
set device_gap    700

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
# Gate contacts at the bottom and no vias, so that drains and sources leave
# upwards and gates downwards on metal1.
proc fet_cell {type w l nf} {
    global cells
    set key "$type $w $l $nf"
    if {![info exists cells($key)]} {
        set cells($key) [magic::gencell_makecell sg13g2::$type \
            w [um $w] l [um $l] nf $nf guard 0 topc 0 botc 1 \
            viasrc 0 viadrn 0 viagate 0 doports 0]
        load bias
    }
    return $cells($key)
}

# A device is {type w l nf x even gate odd}, sizes and x in nm, where even
# is the net of diffusion strips 0, 2, ... from the left and odd that of
# strips 1, 3, ... Placing a row draws the stubs and books one track a net
# in the channel below (gates) and the channel above (drains and sources).
proc place_row {devices} {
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
    set side_nets [lsort -unique $side_nets]

    # gate channel
    set index 0
    foreach net $gate_nets {
        set y($net,gate) [expr {$cursor + 450 + $index * $track_pitch}]
        incr index
    }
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
    return $center
}

# Packs devices left to right from x0 with the device gap between them.
proc pack {x0 specs} {
    global device_gap
    set devices {}
    set x $x0
    foreach spec $specs {
        lassign $spec type w l nf even gate odd
        set half [expr {$nf * ($l + 380) / 2 + 150}]
        if {$type eq "sg13_hv_pmos"} { incr half 620 }
        set x [expr {$x + $half}]
        lappend devices [list $type $w $l $nf $x $even $gate $odd]
        set x [expr {$x + $half + $device_gap}]
    }
    return $devices
}

# right edge of a packed row
proc row_right {devices} {
    lassign [lindex $devices end] type w l nf x
    set half [expr {$nf * ($l + 380) / 2 + 150}]
    if {$type eq "sg13_hv_pmos"} { incr half 620 }
    return [expr {$x + $half}]
}

# ---- substrate and well ties -------------------------------------------------------
proc tie {net diffusion contact x1 x2} {
    global cursor tracks
    set y [expr {$cursor + 600}]
    rect $diffusion $x1 [expr {$y - 300}] $x2 [expr {$y + 300}]
    rect $contact [expr {$x1 + 200}] [expr {$y - 100}] [expr {$x2 - 200}] [expr {$y + 100}]
    lappend tracks($net) [list $y $x1 $x2 metal1]
    set cursor [expr {$y + 900}]
}

# ---- resistors -------------------------------------------------------------------
# One straight horizontal rppd, 0.5 um wide. The first terminal is at the
# left end next to the spines, and the second comes back from the right end
# on a metal2 track 1 um above the body.
proc resistor {first last length} {
    global cursor tracks
    set x_left 1000
    set x_right [expr {$x_left + $length + 480}]
    set y [expr {$cursor + 1000}]
    set y_return [expr {$y + 1000}]
    set cell [magic::gencell_makecell sg13g2::rppd w 0.5 l [um $length] bar 0 guard 0 doports 0]
    load bias
    box values 0 0 0 0
    getcell $cell 90 child 0 0 parent [um [expr {($x_left + $x_right) / 2}]]um [um $y]um
    rect metal2 [expr {$x_right - 150}] [expr {$y - 150}] [expr {$x_right + 150}] [expr {$y_return + 150}]
    lappend tracks($first) [list $y $x_left $x_left]
    lappend tracks($last) [list $y_return $x_left $x_right]
    set cursor [expr {$y_return + 1000}]
    return $x_right
}

# ---- spines and tracks ---------------------------------------------------------
# Each net gets a metal3 spine in the margin left of the devices, in the
# given order from the devices outwards. Tracks run from their stubs to the
# spine.
proc assign_spines {order} {
    global spine_x spine_pitch
    set x -1500
    foreach net $order {
        set spine_x($net) $x
        set x [expr {$x - $spine_pitch}]
    }
    return [expr {$x + $spine_pitch}]
}

proc draw_routes {top} {
    global tracks spine_x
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
        set x $spine_x($net)
        foreach key [array names span] {
            lassign $key y layer
            lassign $span($key) lo hi
            set lo [expr {min($lo, $x)}]
            set hi [expr {max($hi, $x)}]
            rect $layer [expr {$lo - 150}] [expr {$y - 150}] [expr {$hi + 150}] [expr {$y + 150}]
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
        set lo [tcl::mathfunc::min {*}$heights]
        rect metal3 [expr {$x - 150}] [expr {$lo - 150}] [expr {$x + 150}] $top
    }
}

# ---- decoupling capacitors -----------------------------------------------------
# The top plate leaves on TopMetal1 to a via stack clear of the MIM, the
# bottom plate on a Metal5 tab. Both reach their spines on Metal4, at
# heights that the caller staggers between columns.
proc place_cap {top bottom size cx cy offset} {
    global tracks
    set cell [magic::gencell_makecell sg13g2::cap_cmim w [um $size] l [um $size] doports 0]
    load bias
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $cx]um [um $cy]um

    set half [expr {$size / 2}]
    set xi [expr {$cx + $half + 1800}]
    set yt [expr {$cy + $offset}]
    rect metal6 [expr {$cx + $half - 1000}] [expr {$yt - 900}] [expr {$xi + 900}] [expr {$yt + 900}]
    rect metal5 [expr {$xi - 600}] [expr {$yt - 600}] [expr {$xi + 600}] [expr {$yt + 600}]
    rect metal4 [expr {$xi - 300}] [expr {$yt - 300}] [expr {$xi + 300}] [expr {$yt + 300}]
    via via5 $xi $yt 620
    via via4 $xi $yt
    lappend tracks($top) [list $yt $xi $xi metal4]

    set yb [expr {$cy - $offset}]
    rect metal5 [expr {$cx + $half - 600}] [expr {$yb - 600}] [expr {$xi + 600}] [expr {$yb + 600}]
    rect metal4 [expr {$xi - 300}] [expr {$yb - 300}] [expr {$xi + 300}] [expr {$yb + 300}]
    via via4 $xi $yb
    lappend tracks($bottom) [list $yb $xi $xi metal4]
}

# ---- floorplan ------------------------------------------------------------------
# From the bottom: the three filter and level resistors, the vbn mirror
# row, the NMOS diodes of vpark and vcasn, and in one n-well the vbp mirror
# row and the tail diode with the vcasp diode. Every net has a spine in the
# left margin, and every port leaves the top edge on its spine, the output
# lines outermost. The decoupling capacitors stand in two columns right of
# the devices.
cellname create bias
load bias
set cursor 0
array set tracks {}

set nmos sg13_hv_nmos
set pmos sg13_hv_pmos
set ports  {ibias vbn vbp vbt vcasn vcasp vpark vdda vss}
set spines {vss vdda ncas pcas ibias vbn vbp vbt vcasn vcasp vpark}

# ---- resistors -------------------------------------------------------------------
set res_right 0
set res_right [expr {max($res_right, [resistor pcas vdda 42500])}]
set res_right [expr {max($res_right, [resistor ncas vss 54900])}]
set res_right [expr {max($res_right, [resistor ibias vbn 40000])}]

# ---- vbn mirror ----------------------------------------------------------------------
# The reference diode (r, 5 units), the vbt sink (t, 10), the vbp sink
# (p, 2) and the vcasp sink (c, 8) are 2/2 um units in one row, symmetric
# about the middle reference unit, with a shorted dummy at each end.
set half_order {t c t r c t p c t r c t}
set order [concat $half_order r [lreverse $half_order]]
foreach {unit count} {r 5 t 10 p 2 c 8} {
    if {[llength [lsearch -all $order $unit]] != $count} {
        error "mirror order does not hold $count units of $unit"
    }
}
set specs [list [list $nmos 2000 2000 1 vss vss vss]]
foreach unit $order {
    switch $unit {
        r { lappend specs [list $nmos 2000 2000 1 vss ibias ibias] }
        t { lappend specs [list $nmos 2000 2000 1 vss vbn vbt] }
        p { lappend specs [list $nmos 2000 2000 1 vss vbn vbp] }
        c { lappend specs [list $nmos 2000 2000 1 vss vbn vcasp] }
    }
}
lappend specs [list $nmos 2000 2000 1 vss vss vss]
set mirror_row [pack 1500 $specs]
set right [expr {max($res_right, [row_right $mirror_row]) + 1000}]

tie vss hvpsd hvpsc -500 $right
place_row $mirror_row
tie vss hvpsd hvpsc -500 $right

# ---- NMOS diodes ---------------------------------------------------------------------
# vpark's diode (four 8/3.5 um fingers) and vcasn's replica cascode (eight
# 1.5/0.5 um fingers on ncas), each between dummies of its own size.
set specs {}
lappend specs [list $nmos 8000 3500 1 vss vss vss]
lappend specs [list $nmos 8000 3500 4 vss vpark vpark]
lappend specs [list $nmos 8000 3500 1 vss vss vss]
lappend specs [list $nmos 1500 500 1 vss vss vss]
lappend specs [list $nmos 1500 500 8 ncas vcasn vcasn]
lappend specs [list $nmos 1500 500 1 vss vss vss]
place_row [pack 1500 $specs]
tie vss hvpsd hvpsc -500 $right

# ---- vbp mirror ----------------------------------------------------------------------
# The diode between the vcasn and vpark sources, fingers as in the
# schematic.
set cursor [expr {$cursor + 2000}]
set well_bottom $cursor
tie vdda hvnsd hvnsc -500 $right
set specs {}
lappend specs [list $pmos 4000 2000 1 vdda vdda vdda]
lappend specs [list $pmos 8000 2000 2 vdda vbp vcasn]
lappend specs [list $pmos 4000 2000 1 vdda vbp vbp]
lappend specs [list $pmos 10400 2000 1 vdda vbp vpark]
lappend specs [list $pmos 4000 2000 1 vdda vdda vdda]
place_row [pack 1500 $specs]
tie vdda hvnsd hvnsc -500 $right

# ---- tail diode and vcasp diode ----------------------------------------------------
# The tail diode (eight 10/4 um fingers) is the input of the transconductor
# tails' mirror, so it gets dummies of its own size. The vcasp diode (eight
# 8/1 um fingers) sits on pcas in the same well, with a dummy at its end.
set specs {}
lappend specs [list $pmos 10000 4000 1 vdda vdda vdda]
lappend specs [list $pmos 10000 4000 8 vdda vbt vbt]
lappend specs [list $pmos 10000 4000 1 vdda vdda vdda]
lappend specs [list $pmos 8000 1000 8 pcas vcasp vcasp]
lappend specs [list $pmos 8000 1000 1 vdda vdda vdda]
place_row [pack 1500 $specs]
tie vdda hvnsd hvnsc -500 $right
rect nwell -1300 [expr {$well_bottom - 400}] [expr {$right + 800}] [expr {$cursor + 100}]
set device_top $cursor

# ---- decoupling capacitors -----------------------------------------------------------
# Left column vbn, vbp, vcasp and right column vbt, vcasn, vpark, the two
# large ones at the bottom. The right column's links run 6 um further from
# each centre than the left column's, so that they pass its via stacks.
set column_left  [expr {$right + 3000}]
set left_center  [expr {$column_left + 18600}]
set right_center [expr {$left_center + 18600 + 3600 + 4000 + 18600}]
set y0 [expr {18600 + 500}]
set y1 [expr {$y0 + 18600 + 2500 + 13600}]
set y2 [expr {$y1 + 13600 + 2500 + 13600}]
place_cap vbn   vss   36000 $left_center  $y0 4000
place_cap vdda  vbp   26000 $left_center  $y1 4000
place_cap vdda  vcasp 26000 $left_center  $y2 4000
place_cap vdda  vbt   36000 $right_center $y0 10000
place_cap vcasn vss   26000 $right_center $y1 10000
place_cap vpark vss   26000 $right_center $y2 10000
set top [expr {max($device_top, $y2 + 13600) + 1500}]

# ---- routes and ports ------------------------------------------------------------------
assign_spines $spines
draw_routes $top

set index 1
foreach net $ports {
    set x $spine_x($net)
    box values [um [expr {$x - 150}]] [um [expr {$top - 300}]] [um [expr {$x + 150}]] [um $top]
    label $net c metal3
    port make $index
    incr index
}

# ---- output --------------------------------------------------------------------------
select top cell
gds write bias_magic

# Magic writes rppd without EXTBlock, which the DRC deck and the extraction
# both need. It is added over each resistor's pSD, as the kit's PCell draws
# it, and only then is bias.gds written, so a failure leaves no GDS.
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
exec python3 -c $extblock bias_magic.gds bias.gds
file delete bias_magic.gds
quit -noprompt
