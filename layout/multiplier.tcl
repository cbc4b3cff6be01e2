# ----------------------------------------------------------------------------
# multiplier.tcl  layout of the 4-bit signed multiplier
# ----------------------------------------------------------------------------

# ---- unit table ----------------------------------------------------------------
# A unit is one mirror device with its own source switch and cascode. The
# diode takes four units and the copies 1, 2, 4 and 8; the order gives the
# units of one array from left to right, symmetric about its centre (d is the
# diode, 0 to 3 the copies), with one dummy unit at each end.
#                       w (um)   l (um)
set unit(mirror)      { 8.0      3.5  }
set unit(switch)      { 4.0      0.45 }
set unit(cascode)     { 2.0      0.5  }
set units(d)            4
set units(0)            1
set units(1)            2
set units(2)            4
set units(3)            8
set units(order)      { 2 3 d 3 2 3 d 3 1 0 1 3 d 3 2 3 d 3 2 }

# ---- grid ----------------------------------------------------------------------
# Coordinates are integer nanometres. Stubs are metal1, channel tracks
# metal2, spines metal3 and the capacitor links metal4.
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
        load multiplier
    }
    return $cells($key)
}

# A device is {type w l nf x even gate odd}, sizes and x in nm, where even
# is the net of diffusion strips 0, 2, ... from the left and odd that of
# strips 1, 3, ... Placing a row draws the stubs and books one track a net
# in the channel below (gates) and the channel above (drains and sources).
proc place_row {devices} {
    global cursor track_pitch tracks spaced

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
    # SUM keeps an empty track on each side against coupling.
    set upper_base [expr {$center + $wmax / 2 - 75 + 400 + 150}]
    set index 0
    foreach net $side_nets {
        if {$net in $spaced} { incr index }
        set y($net,side) [expr {$upper_base + $index * $track_pitch}]
        incr index
        if {$net in $spaced} { incr index }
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

# ---- substrate and well ties -------------------------------------------------------
# A tie is a contacted diffusion bar across the device area whose metal1 runs
# on to its net's spine.
proc tie {net diffusion contact x1 x2} {
    global cursor tracks
    set y [expr {$cursor + 600}]
    rect $diffusion $x1 [expr {$y - 300}] $x2 [expr {$y + 300}]
    rect $contact [expr {$x1 + 200}] [expr {$y - 100}] [expr {$x2 - 200}] [expr {$y + 100}]
    lappend tracks($net) [list $y $x1 $x2 metal1]
    set cursor [expr {$y + 900}]
}

# ---- spines and tracks ---------------------------------------------------------
# Each net that leaves its channel, and each port, gets a metal3 spine in the
# margin left of the devices. Tracks run from their stubs to the spine.
proc assign_spines {inner outer} {
    global tracks spine_x spine_pitch
    set spined $inner
    foreach net [lsort [array names tracks]] {
        set heights {}
        foreach entry $tracks($net) { lappend heights [lindex $entry 0] }
        if {[llength [lsort -unique $heights]] > 1 && $net ni $inner && $net ni $outer} {
            lappend spined $net
        }
    }
    lappend spined {*}$outer
    set x -1500
    foreach net $spined {
        set spine_x($net) $x
        set x [expr {$x - $spine_pitch}]
    }
    return [expr {$x + $spine_pitch}]
}

proc draw_routes {} {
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
            if {$hi - $lo < 600} { set hi [expr {$lo + 600}] }
            rect metal3 [expr {$x - 150}] [expr {$lo - 150}] [expr {$x + 150}] [expr {$hi + 150}]
        }
    }
}

# ---- decoupling capacitors -----------------------------------------------------
# The top plate leaves on TopMetal1 to a via stack clear of the MIM, the
# bottom plate on a Metal5 tab. Both reach their spines on Metal4.
proc place_cap {top bottom cx cy} {
    global tracks
    set cell [magic::gencell_makecell sg13g2::cap_cmim w 18 l 18 doports 0]
    load multiplier
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $cx]um [um $cy]um

    set xi [expr {$cx + 10800}]
    set yt [expr {$cy + 5000}]
    rect metal6 [expr {$cx + 8000}] [expr {$yt - 900}] [expr {$xi + 900}] [expr {$yt + 900}]
    rect metal5 [expr {$xi - 600}] [expr {$yt - 600}] [expr {$xi + 600}] [expr {$yt + 600}]
    rect metal4 [expr {$xi - 300}] [expr {$yt - 300}] [expr {$xi + 300}] [expr {$yt + 300}]
    via via5 $xi $yt 620
    via via4 $xi $yt
    lappend tracks($top) [list $yt $xi $xi metal4]

    set yb [expr {$cy - 5000}]
    rect metal5 [expr {$cx + 9000}] [expr {$yb - 600}] [expr {$xi + 600}] [expr {$yb + 600}]
    rect metal4 [expr {$xi - 300}] [expr {$yb - 300}] [expr {$xi + 300}] [expr {$yb + 300}]
    via via4 $xi $yb
    lappend tracks($bottom) [list $yb $xi $xi metal4]
}

# ---- floorplan ------------------------------------------------------------------
# From the bottom: the return array, the gate select and park row, the
# inverters and sign steering, the direct array, the standby sinks, and in
# one n-well the inverters' PMOS, the return mirror and its cascodes. The
# gate select row sits between the arrays so that both gate lines stay short,
# and the direct array sits next to the return mirror so that SUM does. The
# decoupling capacitors sit left of the spines.
cellname create multiplier
load multiplier
set cursor 0
array set tracks {}

set nmos sg13_hv_nmos
set pmos sg13_hv_pmos
set ports  {ia ib w0 w1 w2 w3 s sum vbn vcasn vcasp vpark vdda vss}
set spaced {sum}

# Spines from the devices outwards. SUM lies innermost between the supplies,
# and the coefficient lines lie outermost, away from it.
set spine_inner {vss sum vdda vcasn vcasp vbn vpark ia ib gd gr ret}
set spine_outer {w0 w1 w2 w3 s w0_n w1_n w2_n w3_n s_n}

lassign $unit(mirror)  mirror_w  mirror_l
lassign $unit(switch)  switch_w  switch_l
lassign $unit(cascode) cascode_w cascode_l
set mirror_w  [nm $mirror_w]
set mirror_l  [nm $mirror_l]
set switch_w  [nm $switch_w]
set switch_l  [nm $switch_l]
set cascode_w [nm $cascode_w]
set cascode_l [nm $cascode_l]
set column_pitch [expr {$mirror_l + 380 + 300 + $device_gap}]

foreach group {d 0 1 2 3} {
    if {[llength [lsearch -all $units(order) $group]] != $units($group)} {
        error "unit order does not hold $units($group) units of group $group"
    }
}
set columns [expr {[llength $units(order)] + 2}]
set right   [expr {($columns - 1) * $column_pitch + 2000}]

# ---- mirror arrays --------------------------------------------------------------------
# Each unit is one column: source switch below, mirror device, cascode above.
# The diode's switches are always on (gate at VDDA) and its cascodes close
# the diode onto the gate line. Dummies end each mirror row.
# The upper substrate tie runs between the mirrors and the cascodes. Over
# the cascodes it would leave the middle of the mirror row more than 20 um
# from both ties, which LU.b forbids for every part of an N+ diffusion.
proc mirror_array {drain gate source output} {
    global units columns column_pitch nmos right
    global mirror_w mirror_l switch_w switch_l cascode_w cascode_l
    tie vss hvpsd hvpsc -500 $right
    set switches {}
    set mirrors  {}
    set cascodes {}
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $column_pitch}]
        if {$column == 0 || $column == $columns - 1} {
            lappend mirrors [list $nmos $mirror_w $mirror_l 1 $x vss vss vss]
            continue
        }
        set group  [lindex $units(order) [expr {$column - 1}]]
        set suffix [expr {$group eq "d" ? "" : $group}]
        set enable [expr {$group eq "d" ? "vdda" : "w$group"}]
        set top    [expr {$group eq "d" ? $gate : $output}]
        lappend switches [list $nmos $switch_w  $switch_l  1 $x $source$suffix $enable vss]
        lappend mirrors  [list $nmos $mirror_w  $mirror_l  1 $x $drain$suffix $gate$suffix $source$suffix]
        lappend cascodes [list $nmos $cascode_w $cascode_l 1 $x $top vcasn $drain$suffix]
    }
    place_row $switches
    place_row $mirrors
    tie vss hvpsd hvpsc -500 $right
    place_row $cascodes
}

mirror_array xr gr sr ret
set middle $cursor

# ---- gate select and park ------------------------------------------------------------
set specs {}
foreach bit {0 1 2 3} {
    lappend specs [list $nmos 1000 450 1 gr$bit w$bit gr]   [list $nmos 1000 450 1 gr$bit w${bit}_n vpark]
    lappend specs [list $nmos 1000 450 1 gd$bit w$bit gd]   [list $nmos 1000 450 1 gd$bit w${bit}_n vpark]
}
place_row [pack 0 $specs]

# ---- coefficient inverters and sign steering -------------------------------------------
set specs {}
foreach bit {0 1 2 3} { lappend specs [list $nmos 1000 450 1 w${bit}_n w$bit vss] }
lappend specs [list $nmos 1000 450 1 s_n s vss]
lappend specs [list $nmos 2000 450 1 gr s ia] [list $nmos 2000 450 1 gd s_n ia]
lappend specs [list $nmos 2000 450 1 gd s ib] [list $nmos 2000 450 1 gr s_n ib]
place_row [pack 0 $specs]

mirror_array xd gd sd sum

# ---- return mirror standby ------------------------------------------------------------
set specs {}
lappend specs [list $nmos 6000 6000 1 xrb vbn vss] [list $nmos 2000 500 1 ret vcasn xrb]
lappend specs [list $nmos 6000 6000 1 xsb vbn vss] [list $nmos 2000 500 1 sum vcasn xsb]
place_row [pack 0 $specs]
tie vss hvpsd hvpsc -500 $right

# ---- PMOS: inverters, return mirror and its cascodes ---------------------------------
# The mirror's input (A, xrmi) and output (B, xrmo) devices are two-finger
# units of 10/1.5 um, twelve a side, interdigitated ABBA in the first row
# and BAAB in the second, so that both sides share one centroid. The
# cascodes follow the same pattern. Each unit has its drain in the middle,
# shared by its two fingers, which halves the junction on SUM and on the
# mirror's drains.
set cursor [expr {$cursor + 2000}]
set well_bottom $cursor
tie vdda hvnsd hvnsc -500 $right
set specs {}
foreach bit {0 1 2 3} { lappend specs [list $pmos 2000 400 1 w${bit}_n w$bit vdda] }
lappend specs [list $pmos 2000 400 1 s_n s vdda]
place_row [pack 0 $specs]

foreach order {{A B B A A B B A A B B A} {B A A B B A A B B A A B}} {
    set specs {}
    foreach side $order {
        set drain [expr {$side eq "A" ? "xpi" : "xpo"}]
        lappend specs [list $pmos 10000 1500 2 vdda ret $drain]
    }
    place_row [pack 0 $specs]
    # a well tie after each row keeps every PMOS within the latch-up distance
    tie vdda hvnsd hvnsc -500 $right
}

set specs {}
foreach side {A B B A A B B A} {
    if {$side eq "A"} {
        lappend specs [list $pmos 10000 1000 2 xpi vcasp ret]
    } else {
        lappend specs [list $pmos 10000 1000 2 xpo vcasp sum]
    }
}
place_row [pack 0 $specs]
tie vdda hvnsd hvnsc -500 $right
rect nwell -1300 [expr {$well_bottom - 400}] [expr {$right + 800}] [expr {$cursor + 100}]

# ---- capacitors, routes and ports --------------------------------------------------------
set margin [assign_spines $spine_inner $spine_outer]
set cap_x [expr {$margin - 3000 - 11700}]
place_cap vpark vss $cap_x [expr {$middle + 10000}]
place_cap vcasn vss $cap_x [expr {$middle + 32000}]
draw_routes

set index 1
foreach net $ports {
    set x $spine_x($net)
    set ys {}
    foreach entry $tracks($net) { lappend ys [lindex $entry 0] }
    set y [tcl::mathfunc::max {*}$ys]
    box values [um [expr {$x - 150}]] [um [expr {$y - 150}]] [um [expr {$x + 150}]] [um [expr {$y + 150}]]
    label $net c metal3
    port make $index
    incr index
}

# ---- output --------------------------------------------------------------------------
select top cell
gds write multiplier.gds
quit -noprompt
