# ----------------------------------------------------------------------------
# summer.tcl  layout of the Miller summing amplifier
# ----------------------------------------------------------------------------

# ---- device sizes ----------------------------------------------------------
# w is per finger. The pair and the mirror devices are drawn as two units
# each, placed ABBA between shorted dummies.
#   name      device          w      l     nf
set sizes {
    xtail     sg13_hv_pmos   10.0    2.0    4
    xinn      sg13_hv_pmos   10.0    1.0    2
    xinp      sg13_hv_pmos   10.0    1.0    2
    xpdummy   sg13_hv_pmos   10.0    1.0    1
    xsrc      sg13_hv_pmos   10.0    2.0   12
    xldn      sg13_hv_nmos    8.0    2.0    1
    xldp      sg13_hv_nmos    8.0    2.0    1
    xndummy   sg13_hv_nmos    8.0    2.0    1
    xdrv      sg13_hv_nmos    6.0    0.5    4
    xcc       cap_cmim       20.0   20.0    1
    xcf       cap_cmim       17.3   17.3    1
    xrz       rppd            1.0   40.0    1
    xrf       rppd            1.0   89.2    1
    xrs       rsil            0.5   75.45   1
}

drc off
load summer_draw -force

# ---- drawing helpers ---------------------------------------------------------
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# horizontal or vertical wire of the given width between two points
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# one cut between metal N and N+1, with pads large enough for the area rules
proc via {level x y} {
    set metals {m1 m2 m3 m4 m5}
    rect [lindex $metals [expr {$level - 1}]] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect [lindex $metals $level] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {via $level $x $y}
}

# via2 onto a generator's 0.2 um source or drain stripe, which must not widen
proc tap_stripe {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc label_port {name layer x y} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c $layer
    port make
}

proc place {name device x y {orient 0} args} {
    set cell [magic::gencell_makecell sg13g2::$device {*}$args doports 0]
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [grid $x]um [grid $y]um
    identify $name
}

foreach {name device w l nf} $sizes {
    set size($name) [dict create device $device w $w l $l nf $nf]
}

proc param {name key} {
    return [dict get $::size($name) $key]
}

# Every MOS gets poly contacts at both ends with a Metal2 pad on each finger,
# so a Metal3 bus above or below picks the gate up. Metal2 stripes on the
# source and drain take Metal3 tracks that run across the device.
proc mos {instance name x y} {
    place $instance [param $name device] $x $y 0 w [param $name w] l [param $name l] \
        nf [param $name nf] guard 0 conn_gates 0 topc 1 botc 1 viagate 100 viasrc 100 viadrn 100
}

proc stripe_x {name x index} {
    return [expr {$x + ($index - [param $name nf] / 2.0) * ([param $name l] + 0.38)}]
}

proc gate_x {name x index} {
    return [expr {$x + ($index + 0.5 - [param $name nf] / 2.0) * ([param $name l] + 0.38)}]
}

proc half_width {name} {
    return [expr {[param $name nf] * ([param $name l] + 0.38) / 2.0 + 0.15}]
}

# height of the gate pads above or below the row centre
proc gate_y {name} {
    return [expr {[param $name w] / 2.0 + 0.22}]
}

# ---- floorplan -----------------------------------------------------------------
# PMOS row on top in one n-well: the input pair at the left, where SUM meets
# the left end of R_F, the tail beside it to keep the tail node small, and
# the output source at the right. NMOS row below: the mirror straight under
# the pair, so n1 and n2 drop short, and the driver under the source. The
# capacitors sit at the right beside OUT. R_F runs along the bottom across
# the whole width, with R_Z under it from n2 to the C_C top plate. The rsil
# section of R_F lies under R_Z in two segments, from SUM and back to the
# left end of the rppd part.
# Units are um; rows are given by their centres.
set row_p      0.0
set row_n    -18.0
set tap_p      8.0
set tap_n    -25.0
set track      0.4
set bus        0.4

# ---- input pair ------------------------------------------------------------------
# SUM drives xinn (A), VZERO drives xinp (B)
set pair_units {xpdummy xinn xinp xinp xinn xpdummy}
set x 1.0
set pair_x {}
foreach unit $pair_units {
    set x [expr {$x + [half_width $unit]}]
    lappend pair_x $x
    mos xpair[llength $pair_x] $unit $x $row_p
    set x [expr {$x + [half_width $unit] + 0.6}]
}
set pair_right [expr {$x - 0.6}]

# ---- tail and output source ------------------------------------------------------
set tail_x [expr {$pair_right + 1.5 + [half_width xtail]}]
mos xtail xtail $tail_x $row_p
set source_x [expr {$tail_x + [half_width xtail] + 1.5 + [half_width xsrc]}]
mos xsrc xsrc $source_x $row_p
set row_p_right [expr {$source_x + [half_width xsrc]}]

# ---- mirror load -----------------------------------------------------------------
# xldn is the diode (drain n1), xldp drives n2. The second unit of each
# device is wired mirrored, so the drains sit symmetrically about the centre.
set mirror_units {xndummy xldn xldp xldp xldn xndummy}
set x 1.0
set mirror_x {}
foreach unit $mirror_units {
    set x [expr {$x + [half_width $unit]}]
    lappend mirror_x $x
    mos xmirror[llength $mirror_x] $unit $x $row_n
    set x [expr {$x + [half_width $unit] + 0.6}]
}

# ---- output driver ---------------------------------------------------------------
set driver_x [expr {$source_x - 7.0}]
mos xdrv xdrv $driver_x $row_n

# ---- wells and substrate ties ------------------------------------------------------
rect nwell 0.0 -6.4 [expr {$row_p_right + 1.0}] [expr {$tap_p + 1.2}]
rect hvnsd 0.8 [expr {$tap_p - 0.5}] [expr {$row_p_right + 0.2}] [expr {$tap_p + 0.5}]
rect hvnsc 1.0 [expr {$tap_p - 0.3}] [expr {$row_p_right + 0.0}] [expr {$tap_p + 0.3}]
rect m1 0.6 [expr {$tap_p - 0.4}] [expr {$row_p_right + 0.4}] [expr {$tap_p + 0.4}]

set tap_n_right [expr {$driver_x + 3.0}]
rect hvpsd 0.6 [expr {$tap_n - 0.5}] $tap_n_right [expr {$tap_n + 0.5}]
rect hvpsc 0.8 [expr {$tap_n - 0.3}] [expr {$tap_n_right - 0.2}] [expr {$tap_n + 0.3}]
rect m1 0.6 [expr {$tap_n - 0.4}] $tap_n_right [expr {$tap_n + 0.4}]

# ---- pair wiring -----------------------------------------------------------------
set y_n1    [expr {$row_p + 2.5}]
set y_n2    [expr {$row_p + 0.0}]
set y_tail  [expr {$row_p - 2.5}]
set y_gtop  [expr {$row_p + [gate_y xinn]}]
set y_gbot  [expr {$row_p - [gate_y xinp]}]

set a_first [lindex $pair_x 1]
set a_last  [lindex $pair_x 4]
set b_first [lindex $pair_x 2]
set b_last  [lindex $pair_x 3]
foreach unit $pair_units center $pair_x {
    if {$unit eq "xpdummy"} continue
    tap_stripe [stripe_x $unit $center 0] $y_tail
    tap_stripe [stripe_x $unit $center 2] $y_tail
    if {$unit eq "xinn"} {
        tap_stripe [stripe_x $unit $center 1] $y_n1
        foreach finger {0 1} {tap_stripe [gate_x $unit $center $finger] $y_gtop}
    } else {
        tap_stripe [stripe_x $unit $center 1] $y_n2
        foreach finger {0 1} {tap_stripe [gate_x $unit $center $finger] $y_gbot}
    }
}
wire m3 $track [stripe_x xinn $a_first 1] $y_n1 [stripe_x xinn $a_last 1] $y_n1
wire m3 $track [stripe_x xinp $b_first 1] $y_n2 [stripe_x xinp $b_last 1] $y_n2
wire m3 $bus [gate_x xinn $a_first 0] $y_gtop [gate_x xinn $a_last 1] $y_gtop
wire m3 $bus [gate_x xinp $b_first 0] $y_gbot [gate_x xinp $b_last 1] $y_gbot

# Pair dummies: one Metal3 plate over the whole device ties drain, source
# and gate to the n-well tap above.
foreach index {0 5} {
    set center [lindex $pair_x $index]
    set left  [stripe_x xpdummy $center 0]
    set right [stripe_x xpdummy $center 1]
    rect m3 [expr {$left - 0.2}] [expr {$row_p + 1.2}] [expr {$right + 0.2}] [expr {$tap_p + 0.2}]
    tap_stripe $left [expr {$row_p + 1.6}]
    tap_stripe $right [expr {$row_p + 1.6}]
    tap_stripe $center $y_gtop
    foreach dx {-0.35 0.35} {
        stack 1 3 [expr {$center + $dx}] $tap_p
    }
}
set dummy_right [lindex $pair_x 5]

# ---- tail and source wiring ------------------------------------------------------
set y_vdda [expr {$row_p + 2.5}]
set y_out  [expr {$row_p + 0.0}]
for {set i 0} {$i <= [param xtail nf]} {incr i} {
    if {$i % 2 == 0} {
        tap_stripe [stripe_x xtail $tail_x $i] $y_vdda
    } else {
        tap_stripe [stripe_x xtail $tail_x $i] $y_tail
    }
}
for {set i 0} {$i < [param xtail nf]} {incr i} {tap_stripe [gate_x xtail $tail_x $i] $y_gtop}
for {set i 0} {$i <= [param xsrc nf]} {incr i} {
    if {$i % 2 == 0} {
        tap_stripe [stripe_x xsrc $source_x $i] $y_vdda
    } else {
        tap_stripe [stripe_x xsrc $source_x $i] $y_out
    }
}
for {set i 0} {$i < [param xsrc nf]} {incr i} {tap_stripe [gate_x xsrc $source_x $i] $y_gtop}

set tail_last   [expr {[param xtail nf] - 1}]
set source_last [expr {[param xsrc nf] - 1}]
wire m3 $track [stripe_x xinn $a_first 0] $y_tail [stripe_x xtail $tail_x $tail_last] $y_tail
wire m3 $track $dummy_right $y_vdda [stripe_x xsrc $source_x [param xsrc nf]] $y_vdda
wire m3 $track [stripe_x xsrc $source_x 1] $y_out [stripe_x xsrc $source_x $source_last] $y_out
wire m3 $bus [gate_x xtail $tail_x 0] $y_gtop [gate_x xsrc $source_x $source_last] $y_gtop

# VDDA track to the n-well tap, over the bias bus on Metal4
for {set i 1} {$i < [param xsrc nf]} {incr i 4} {
    set x [gate_x xsrc $source_x $i]
    via 3 $x $y_vdda
    wire m4 $track $x $y_vdda $x $tap_p
    stack 1 4 $x $tap_p
}

# ---- mirror wiring ---------------------------------------------------------------
set y_mn1   [expr {$row_n + 2.0}]
set y_mn2   [expr {$row_n + 0.0}]
set y_vss   [expr {$row_n - 2.0}]
set y_mgtop [expr {$row_n + [gate_y xldn]}]
set y_mgbot [expr {$row_n - [gate_y xndummy]}]

# drain side of each unit: A1 right, B1 left, B2 right, A2 left
set mirror_drain {none 1 0 1 0 none}
foreach unit $mirror_units center $mirror_x side $mirror_drain {
    set left  [stripe_x $unit $center 0]
    set right [stripe_x $unit $center 1]
    if {$unit eq "xndummy"} {
        tap_stripe $left $y_vss
        tap_stripe $right $y_vss
        tap_stripe $center $y_mgbot
        wire m3 1.0 $center $y_mgbot $center $tap_n
        stack 1 3 $center $tap_n
        continue
    }
    if {$side == 1} {set drain $right; set source $left} else {set drain $left; set source $right}
    tap_stripe $source $y_vss
    if {$unit eq "xldn"} {tap_stripe $drain $y_mn1} else {tap_stripe $drain $y_mn2}
    tap_stripe $center $y_mgtop
}
set ma1 [lindex $mirror_x 1]
set ma2 [lindex $mirror_x 4]
set mb1 [lindex $mirror_x 2]
set mb2 [lindex $mirror_x 3]
wire m3 $track [stripe_x xldn $ma1 1] $y_mn1 [stripe_x xldn $ma2 0] $y_mn1
wire m3 $track [stripe_x xldp $mb1 0] $y_mn2 [stripe_x xldp $mb2 1] $y_mn2
wire m3 $bus $ma1 $y_mgtop $ma2 $y_mgtop

# ---- driver wiring ---------------------------------------------------------------
# The 0.5 um gates have narrow Metal2 pads, which are lengthened outwards for
# the area rule and the via enclosure.
set y_dgate  [expr {$row_n + [gate_y xdrv] + 0.08}]
set y_dout   [expr {$row_n + 1.5}]
for {set i 0} {$i <= [param xdrv nf]} {incr i} {
    if {$i % 2 == 0} {
        tap_stripe [stripe_x xdrv $driver_x $i] $y_vss
    } else {
        tap_stripe [stripe_x xdrv $driver_x $i] $y_dout
    }
}
for {set i 0} {$i < [param xdrv nf]} {incr i} {
    set x [gate_x xdrv $driver_x $i]
    foreach side {1 -1} {
        set inner [expr {$row_n + $side * ([gate_y xdrv] - 0.145)}]
        set outer [expr {$row_n + $side * ([gate_y xdrv] + 0.445)}]
        rect m2 [expr {$x - 0.14}] [expr {min($inner, $outer)}] [expr {$x + 0.14}] [expr {max($inner, $outer)}]
    }
    tap_stripe $x $y_dgate
}
wire m3 $track [stripe_x xdrv $driver_x 1] $y_dout [stripe_x xdrv $driver_x 3] $y_dout

# VSS track through the mirror and the driver, down to the substrate tap
wire m3 $track [stripe_x xndummy [lindex $mirror_x 0] 0] $y_vss [stripe_x xdrv $driver_x [param xdrv nf]] $y_vss
foreach x [list 24.0 32.0 [expr {$driver_x - 4.0}]] {
    wire m3 $track $x $y_vss $x $tap_n
    stack 1 3 $x $tap_n
}

# ---- inner nets between the rows ----------------------------------------------------
# n1 on Metal4 from the pair drains to the diode drain and the mirror gates
set x_n1 [expr {[stripe_x xldn $ma1 1] + 0.4}]
wire m4 $track $x_n1 $y_n1 $x_n1 $y_mn1
via 3 $x_n1 $y_n1
via 3 $x_n1 $y_mn1
via 3 $x_n1 $y_mgtop

# n2 from the pair drains to the mirror, the driver gate and R_Z
set y_rz   -32.0
set x_n2 [expr {($b_first + $b_last) / 2.0}]
wire m4 $track $x_n2 $y_n2 $x_n2 $y_rz
via 3 $x_n2 $y_n2
via 3 $x_n2 $y_mn2
via 3 $x_n2 $y_dgate
wire m3 $track $x_n2 $y_dgate [gate_x xdrv $driver_x 3] $y_dgate

# OUT spine from the source drains to the driver drains
set y_out_channel  -9.0
set y_sum_channel -11.0
set x_out $driver_x
wire m4 $track $x_out $y_out $x_out $y_dout
via 3 $x_out $y_out
via 3 $x_out $y_dout
via 3 $x_out $y_out_channel

# ---- capacitors ----------------------------------------------------------------
set cf_x [expr {$row_p_right + 15.0}]
set cf_y 3.5
set cc_x [expr {$row_p_right + 17.0}]
set cc_y -17.5
set cc_half [expr {[param xcc w] / 2.0}]
place xcf cap_cmim $cf_x $cf_y 0 w [param xcf w] l [param xcf l]
place xcc cap_cmim $cc_x $cc_y 0 w [param xcc w] l [param xcc l]

# ---- resistors -----------------------------------------------------------------
# R_F runs SUM, rsil section, mid, rppd part, OUT. The rppd part ends at the
# OUT column on the right edge.
set y_rf  -29.0
set y_rs1 -34.5
set y_rs2 -36.5
set rf_l  [param xrf l]
set rz_l  [param xrz l]
set rs_l  [param xrs l]
set x_sum [expr {[gate_x xinn $a_first 0] + 0.1}]
set x_mid [expr {$x_sum + 3.0}]
set rf_x  [expr {$x_mid + $rf_l / 2.0 + 0.28}]
set rz_x  [expr {$x_n2 + $rz_l / 2.0 + 0.28}]
place xrf rppd $rf_x $y_rf 90 w [param xrf w] l $rf_l bar 0 guard 0
place xrz rppd $rz_x $y_rz 90 w [param xrz w] l $rz_l bar 0 guard 0
set rf_right [expr {$rf_x + $rf_l / 2.0 + 0.28}]
set rz_right [expr {$rz_x + $rz_l / 2.0 + 0.28}]
if {$rf_right < $cc_x + $cc_half + 3.0} {error "R_F ends under C_C"}

# the first segment from SUM to the right, the second back to mid, 3 um
# further right so that the mid column clears the SUM column
set rs1_x [expr {$x_sum + $rs_l / 2.0 + 0.2}]
set rs2_x [expr {$x_mid + $rs_l / 2.0 + 0.2}]
place xrs1 rsil $rs1_x $y_rs1 90 w [param xrs w] l $rs_l bar 0 guard 0
place xrs2 rsil $rs2_x $y_rs2 90 w [param xrs w] l $rs_l bar 0 guard 0
set rs1_right [expr {$rs1_x + $rs_l / 2.0 + 0.2}]
set rs2_right [expr {$rs2_x + $rs_l / 2.0 + 0.2}]
stack 2 3 $rs1_right $y_rs1
stack 2 3 $rs2_right $y_rs2
wire m3 $track $rs1_right $y_rs1 $rs1_right $y_rs2
wire m3 $track $rs1_right $y_rs2 $rs2_right $y_rs2

stack 2 4 $x_mid $y_rs2
wire m4 $track $x_mid $y_rs2 $x_mid $y_rf
stack 2 4 $x_mid $y_rf

# ---- SUM -------------------------------------------------------------------------
# from the channel down to the rsil section, and along the channel to the
# C_F bottom plate. The pair gates stay on a pin of their own (gate), which
# the channel ties to SUM, so that a testbench can break the loop there.
set x_cf_tab [expr {$cf_x - [param xcf w] / 2.0 - 3.6}]
wire m4 $track $x_sum $y_sum_channel $x_sum $y_rs1
via 3 $x_sum $y_sum_channel
stack 2 4 $x_sum $y_rs1
wire m3 $track $x_sum $y_sum_channel $x_cf_tab $y_sum_channel
via 3 $x_cf_tab $y_sum_channel
wire m4 $track $x_cf_tab $y_sum_channel $x_cf_tab $cf_y
via 4 $x_cf_tab $cf_y
wire m5 1.0 $x_cf_tab $cf_y [expr {$cf_x - [param xcf w] / 2.0 + 0.3}] $cf_y

# ---- OUT -------------------------------------------------------------------------
# channel line to the right edge, down to R_F, into the C_C bottom plate and
# up to the C_F top plate
set x_out_right $rf_right
wire m3 $track $x_out $y_out_channel $x_out_right $y_out_channel
via 3 $x_out_right $y_out_channel
wire m4 $track $x_out_right $cf_y $x_out_right $y_rf
stack 2 4 $x_out_right $y_rf
via 4 $x_out_right $cc_y
wire m5 1.0 [expr {$cc_x + $cc_half}] $cc_y $x_out_right $cc_y
via 4 $x_out_right $cf_y
rect m5 [expr {$x_out_right - 0.6}] [expr {$cf_y - 0.6}] [expr {$x_out_right + 0.6}] [expr {$cf_y + 0.6}]
rect via5 [expr {$x_out_right - 0.31}] [expr {$cf_y - 0.31}] [expr {$x_out_right + 0.31}] [expr {$cf_y + 0.31}]
rect m6 [expr {$cf_x + [param xcf w] / 2.0 - 1.3}] [expr {$cf_y - 0.9}] [expr {$x_out_right + 0.9}] [expr {$cf_y + 0.9}]

# ---- Miller branch -------------------------------------------------------------
# R_Z from n2 to the C_C top plate, which leaves the capacitor on TopMetal1
stack 2 4 $x_n2 $y_rz
set y_ccm [expr {$cc_y - $cc_half / 2.0}]
set x_ccm [expr {$cc_x - $cc_half - 2.6}]
stack 2 4 $rz_right $y_rz
wire m4 $track $rz_right $y_rz $rz_right $y_ccm
wire m4 $track $rz_right $y_ccm $x_ccm $y_ccm
via 4 $x_ccm $y_ccm
rect m5 [expr {$x_ccm - 0.6}] [expr {$y_ccm - 0.6}] [expr {$x_ccm + 0.6}] [expr {$y_ccm + 0.6}]
rect via5 [expr {$x_ccm - 0.31}] [expr {$y_ccm - 0.31}] [expr {$x_ccm + 0.31}] [expr {$y_ccm + 0.31}]
rect m6 [expr {$x_ccm - 0.9}] [expr {$y_ccm - 0.9}] [expr {$cc_x - $cc_half + 1.0}] [expr {$y_ccm + 0.9}]

# ---- ports -----------------------------------------------------------------------
label_port gate  m3 [expr {($a_first + $a_last) / 2.0}] $y_gtop
label_port sum   m3 [expr {$x_sum + 2.0}] $y_sum_channel
label_port vzero m3 [expr {($b_first + $b_last) / 2.0}] $y_gbot
label_port out   m3 [expr {$x_out + 4.0}] $y_out_channel
label_port vbp   m3 $tail_x $y_gtop
label_port vdda  m1 [expr {$row_p_right / 2.0}] $tap_p
label_port vss   m1 16.0 $tap_n

# ---- output ----------------------------------------------------------------------
# The design cell is flattened into summer so that the thick-oxide and well
# layers are generated once over the whole block.
select top cell
flatten summer
load summer
select top cell
gds write summer_magic

# Magic writes rppd without EXTBlock, which the DRC deck and the extraction
# both need. It is added over each resistor's pSD, as the kit's PCell draws
# it, and only then is summer.gds written, so a failure leaves no GDS.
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
exec python3 -c $extblock summer_magic.gds summer.gds
file delete summer_magic.gds
quit -noprompt
