# ==============================================================================
# core_draw.tcl               Drawing procedures of the rectifier cores
# ==============================================================================

# ------------------------------------------------------------------------------
# Spacing
# ------------------------------------------------------------------------------
set track_pitch    1.0
set track_width    0.4
set channel_gap    0.6    ;# tallest transistor to the lowest track
set capacitor_gap  1.5    ;# top track to the MIMs, capm.11 asks 1.34 um
set centre_gap     1.6    ;# each half's inner edge to the centre line
set resistor_gap   1.0    ;# transistor row to the resistor block
set riser_width    0.4
set landing        0.5    ;# RF crossover vias, beyond each half's inner edge

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
# Table rows, with comments dropped
proc rows {table} {
    set result {}
    foreach line [split $table "\n"] {
        set line [string trim [lindex [split $line "#"] 0]]
        if {$line ne ""} { lappend result $line }
    }
    return $result
}

proc internal {value} {
    return [expr {round($value * $::scale)}]
}

proc microns {values} {
    return [lmap value $values {expr {$value / double($::scale)}}]
}

proc draw {layer x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}

proc cut {layer x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $layer]
    draw $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Bounding box of one layer inside an area, read from the expanded cells
proc extent {layer area} {
    box values {*}[lmap value $area {internal $value}]
    select clear
    select area $layer
    set found [select bbox]
    select clear
    if {[lindex $found 2] - [lindex $found 0] <= 1} {
        error "no $layer inside $area"
    }
    return [microns $found]
}

proc place {cell orient x y} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [internal $x] [internal $y]
    expand
    return [microns [box values]]
}

# Outline of a cell in its own coordinates, from an instance placed and removed
proc outline {cell {orient 0}} {
    box values 0 0 0 0
    set instance [getcell $cell $orient child 0 0 parent 0 0]
    set area [microns [box values]]
    select cell $instance
    delete
    return $area
}

# Places a generated cell with its outline's right edge at x and its bottom,
# centre or top at y, and returns the outline
proc place_left_of {cell x y align {orient 0}} {
    lassign [outline $cell $orient] x1 y1 x2 y2
    set dy [dict get [dict create bottom [expr {$y - $y1}] \
        centre [expr {$y - ($y1 + $y2) / 2.0}] top [expr {$y - $y2}]] $align]
    return [place $cell $orient [expr {$x - $x2}] $dy]
}

# ------------------------------------------------------------------------------
# Transistor
# ------------------------------------------------------------------------------
# Returns the outline and the exits {net layer x y width}: every diffusion
# column, the gate unless it is tied, and the guard ring's bottom bar, each
# for a via1 and a metal2 strap up to the track. The guard ring is the body,
# on the stage's low rail for an nfet and on its high rail for a pfet.
proc transistor {model W L nf right gate even odd rails} {
    set finger [expr {$W / double($nf)}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w $finger l $L nf $nf topc 1 botc 0 guard 1 viagb 100]
    set area [place_left_of $cell $right 0 centre]

    if {[string match n* $model]} {
        lassign [list ndiffc psubdiffcont [lindex $rails 0]] diffusion tap body
    } else {
        lassign [list pdiffc nsubdiffcont [lindex $rails 1]] diffusion tap body
    }
    lassign [extent $diffusion $area] dx1 dy1 dx2 dy2
    lassign [extent polycont $area] px1 py1 px2 py2
    lassign [extent $tap $area] tx1 ty1 tx2 ty2

    set exits {}
    set pitch [expr {($dx2 - $dx1 - 0.17) / $nf}]
    set tied {}
    for {set column 0} {$column <= $nf} {incr column} {
        set x [expr {$dx1 + 0.085 + $column * $pitch}]
        set net [expr {$column % 2 ? $odd : $even}]
        lappend exits [list $net metal2 $x [expr {($dy1 + $dy2) / 2.0}] 0.32]
        if {$net eq $gate} { set tied $x }
    }

    # gate bar over every finger's pad
    set bar1 [expr {$px1 - 0.06}]
    set bar2 [expr {$px2 + 0.06}]
    set bar_top [expr {$py2 + 0.03}]
    if {$tied ne ""} {
        draw metal1 [expr {$tied - 0.115}] $dy2 [expr {$tied + 0.115}] $bar_top
        set bar1 [expr {min($bar1, $tied - 0.115)}]
        set bar2 [expr {max($bar2, $tied + 0.115)}]
    } else {
        set x [expr {$dx2 - 0.085 + 0.5}]
        set bar2 [expr {$x + 0.16}]
        lappend exits [list $gate metal2 $x [expr {($py1 + $py2) / 2.0}] 0.32]
    }
    draw metal1 $bar1 [expr {$py1 - 0.03}] $bar2 $bar_top

    lappend exits [list $body metal2 [expr {$tx1 + 0.085}] [expr {$ty1 + 0.085}] 0.32]
    return [list $area $exits]
}

# ------------------------------------------------------------------------------
# MIM capacitor
# ------------------------------------------------------------------------------
# Returns the outline and the exits of the top plate and of the bottom plate's
# metal4 strip, each for a metal4 strap down to the track.
proc capacitor {W L right bottom_edge top bottom} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $W l $L]
    set area [place_left_of $cell $right $bottom_edge bottom]
    lassign [extent mimcc $area] cx1 cy1 cx2 cy2
    lassign [extent via3 $area] sx1 sy1 sx2 sy2
    set exits [list \
        [list $top metal4 [expr {($cx1 + $cx2) / 2.0}] [expr {$cy1 + 0.3}] 0.6] \
        [list $bottom metal4 [expr {($sx1 + $sx2) / 2.0}] [expr {$sy1 + 0.3}] 0.48]]
    return [list $area $exits]
}

# ------------------------------------------------------------------------------
# Bleed resistor
# ------------------------------------------------------------------------------
# Magic extracts a snake of nx fingers of length l as nx l + 0.13 (nx - 1) +
# 1.2 um, so the finger is solved for the schematic's l, on the 0.01 um grid.
proc finger_length {L nx} {
    return [expr {round(($L - 1.2 - 0.13 * ($nx - 1)) / $nx * 100) / 100.0}]
}

# Returns the outline, the exits of the ends that face the transistor row,
# each for a via stack and a metal4 riser up to the track, and the guard
# ring's metal1 bar, which is on top once flipped. The guard ring is the body.
proc resistor {L nx right top_edge outer inner body} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p35 \
        w 0.35 l [finger_length $L $nx] nx $nx snake 1 guard 1 viagb 100]
    set area [place_left_of $cell $right $top_edge top v]
    lassign $area x1 y1 x2 y2
    lassign [extent xpolycontact $area] cx1 cy1 cx2 cy2
    set bar [extent metal1 $area]

    set exits {}
    foreach net [list $outer $inner] strip [list \
            [list $cx1 $y1 [expr {$cx1 + 0.35}] $y2] \
            [list [expr {$cx2 - 0.35}] $y1 $cx2 $y2]] {
        lassign [extent xpolycontact $strip] px1 py1 px2 py2
        set x [expr {($px1 + $px2) / 2.0}]
        set y [expr {($py1 + $py2) / 2.0}]
        if {$py1 > ($y1 + $y2) / 2.0 && $net eq $body} {
            # top end onto the ring's bar above it
            cut mcon $x $y
            draw metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [lindex $bar 3]
        } elseif {$py1 > ($y1 + $y2) / 2.0} {
            lappend exits [list $net locali $x $y $::riser_width]
        } elseif {$net eq $body} {
            # bottom end onto the ring's bar below it
            lassign [extent psubdiffcont [list $px1 [expr {$y1 - 0.5}] $px2 $py1]] rx1 ry1 rx2 ry2
            draw locali $px1 [expr {($ry1 + $ry2) / 2.0}] $px2 $py1
        } else {
            error "resistor end on $net at the bottom of its block"
        }
    }
    return [list $area $exits $bar]
}

# ------------------------------------------------------------------------------
# Straps
# ------------------------------------------------------------------------------
proc pad {layer x y width height} {
    draw $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Pads and vias from metal1 up to metal3
proc up_to_metal3 {x y} {
    pad metal1 $x $y 0.32 0.32
    cut via1 $x $y
    pad metal2 $x $y 0.32 0.5
    cut via2 $x $y
}

proc strap {exit track} {
    lassign $exit net layer x y width
    set half [expr {$width / 2.0}]
    switch $layer {
        metal2 {
            pad metal1 $x $y 0.32 0.32
            cut via1 $x $y
            draw metal2 [expr {$x - $half}] [expr {$y - 0.16}] [expr {$x + $half}] [expr {$track + 0.185}]
            cut via2 $x $track
        }
        metal4 {
            draw metal4 [expr {$x - $half}] [expr {$track - 0.2}] [expr {$x + $half}] $y
            cut via3 $x $track
        }
        locali - metal1 {
            # via stack, then a riser over the transistor row
            if {$layer eq "locali"} { cut mcon $x $y }
            up_to_metal3 $x $y
            pad metal3 $x $y 0.5 0.5
            cut via3 $x $y
            draw metal4 [expr {$x - $half}] [expr {$y - 0.2}] [expr {$x + $half}] [expr {$track + 0.2}]
            cut via3 $x $track
        }
    }
}

# Vertical metal4 of every strap and riser, {net x1 y1 x2 y2}
proc metal4_span {exit track} {
    lassign $exit net layer x y width
    set half [expr {$width / 2.0}]
    switch $layer {
        metal2  { return {} }
        metal4  { return [list $net [expr {$x - $half}] [expr {$track - 0.2}] [expr {$x + $half}] $y] }
        default { return [list $net [expr {$x - $half}] [expr {$y - 0.2}] [expr {$x + $half}] [expr {$track + 0.2}]] }
    }
}

# Risers cross the channel beside the MIM straps, so every pair on different
# nets is held 0.3 um apart (m4.2), and clear of the RF crossover, whose metal4
# reaches landing + 0.2 um past the inner edge.
proc check_metal4 {spans crossover_bottom} {
    set crossover_edge [expr {-$::landing - 0.2}]
    foreach first $spans {
        lassign $first net x1 y1 x2 y2
        if {$x2 > $crossover_edge - 0.3 && $y2 > $crossover_bottom} {
            error "metal4 of $net at x $x1 runs into the RF crossover"
        }
        foreach second $spans {
            lassign $second other u1 v1 u2 v2
            if {$net eq $other} continue
            if {$x1 < $u2 + 0.3 && $u1 < $x2 + 0.3 && $y1 < $v2 + 0.3 && $v1 < $y2 + 0.3} {
                error "metal4 of $net at x $x1 meets $other at x $u1"
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Half A of a stage
# ------------------------------------------------------------------------------
# A stage is a dict: the half's cell name, its tables (transistors, capacitors,
# resistors), its tracks, its pins {own opposite} and its rails {low high}.
# The own pin's track comes first. Returns the tracks' heights.
proc draw_half {stage} {
    global track_pitch track_width channel_gap capacitor_gap resistor_gap
    dict with stage {}

    box values 0 0 0 0
    load $half -silent

    # transistor row
    set exits {}
    set edge 0.0
    set row_top 0.0
    set row_bottom 0.0
    foreach row [rows $transistors] {
        lassign $row name mirror model W L nf gap gate even odd
        lassign [transistor $model $W $L $nf [expr {$edge - $gap}] $gate $even $odd $rails] area found
        set edge [lindex $area 0]
        set row_bottom [expr {min($row_bottom, [lindex $area 1])}]
        set row_top [expr {max($row_top, [lindex $area 3])}]
        lappend exits {*}$found
    }

    # resistor block
    set body [lindex $rails 0]
    set edge 0.0
    set bars {}
    foreach row [rows $resistors] {
        lassign $row name mirror L nx gap outer inner
        lassign [resistor $L $nx [expr {$edge - $gap}] [expr {$row_bottom - $resistor_gap}] \
            $outer $inner $body] area found bar
        set edge [lindex $area 0]
        lappend exits {*}$found
        lappend bars $bar
    }

    # guard rings joined on metal1, one riser to the low rail
    lassign [lindex $bars 0] bx1 by1 bx2 by2
    foreach bar $bars {
        if {abs([lindex $bar 1] - $by1) > 0.001} { error "guard ring bars out of line" }
    }
    draw metal1 [lindex $bars end 0] $by1 $bx2 $by2
    lappend exits [list $body metal1 [expr {($bx1 + $bx2) / 2.0}] [expr {($by1 + $by2) / 2.0}] \
        $::riser_width]

    # channel
    set track_y [dict create]
    set y [expr {$row_top + $channel_gap + $track_width / 2.0}]
    foreach net $tracks {
        dict set track_y $net $y
        set y [expr {$y + $track_pitch}]
    }

    # MIM array
    set edge 0.0
    set bottom_edge [expr {$y - $track_pitch + $track_width / 2.0 + $capacitor_gap}]
    foreach row [rows $capacitors] {
        lassign $row name mirror W L gap top bottom
        lassign [capacitor $W $L [expr {$edge - $gap}] $bottom_edge $top $bottom] area found
        set edge [lindex $area 0]
        lappend exits {*}$found
    }

    set spans {}
    foreach exit $exits {
        set span [metal4_span $exit [dict get $track_y [lindex $exit 0]]]
        if {$span ne ""} { lappend spans $span }
    }
    check_metal4 $spans [expr {[dict get $track_y [lindex $pins 0]] - 0.5}]

    set reach [dict create]
    foreach exit $exits {
        set net [lindex $exit 0]
        strap $exit [dict get $track_y $net]
        dict lappend reach $net [lindex $exit 2]
    }

    # pin and rail tracks run on to the inner edge for the top cell
    set half_width [expr {$track_width / 2.0}]
    dict for {net y} $track_y {
        set xs [dict get $reach $net]
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        if {$net in [concat $pins $rails]} { set right 0.0 }
        draw metal3 $left [expr {$y - $half_width}] $right [expr {$y + $half_width}]
    }
    return $track_y
}

# ------------------------------------------------------------------------------
# Both halves of a stage
# ------------------------------------------------------------------------------
# Places half A left of the centre line and its mirror right of it, with the
# halves' y = 0 at base and, for flip -1, upside down. Returns the tracks'
# heights in the parent.
proc place_stage {stage track_y base flip} {
    global centre_gap track_width landing

    set orients [dict get {1 {0 h} -1 {v 180}} $flip]
    place [dict get $stage half] [lindex $orients 0] [expr {-$centre_gap}] $base
    place [dict get $stage half] [lindex $orients 1] $centre_gap $base
    set heights [dict map {net y} $track_y {expr {$base + $flip * $y}}]
    set half [expr {$track_width / 2.0}]

    # rails straight across
    foreach net [dict get $stage rails] {
        set y [dict get $heights $net]
        draw metal3 [expr {-$centre_gap - 0.3}] [expr {$y - $half}] \
            [expr {$centre_gap + 0.3}] [expr {$y + $half}]
    }

    # Each half's own-pin track meets the other half's opposite-pin track at
    # the centre, the own pin crossing on metal4 and the opposite on metal2.
    lassign [dict get $stage pins] own_pin opposite_pin
    set own [dict get $heights $own_pin]
    set opposite [dict get $heights $opposite_pin]
    set land [expr {$centre_gap + $landing}]
    foreach {layer via from to} [list metal4 via3 $own $opposite metal2 via2 $opposite $own] {
        cut $via [expr {-$land}] $from
        cut $via $land $to
        draw $layer [expr {-$land - 0.2}] [expr {$from - $half}] 0.25 [expr {$from + $half}]
        draw $layer -0.25 [expr {min($from, $to) - $half}] 0.25 [expr {max($from, $to) + $half}]
        draw $layer -0.25 [expr {$to - $half}] [expr {$land + 0.2}] [expr {$to + $half}]
    }
    return $heights
}

# Ports {net layer x y}, labelled and numbered in order
proc label_ports {ports} {
    set index 0
    foreach {net layer x y} $ports {
        box values [internal $x] [internal $y] [internal $x] [internal $y]
        label $net c $layer
        port make [incr index]
    }
}

# The pins' ports on the RF crossover of a stage whose own pin is RFP
proc pin_ports {heights} {
    set land [expr {$::centre_gap + $::landing}]
    set own [dict get $heights RFP]
    return [list RFP metal4 [expr {-$land / 2.0}] $own RFN metal2 [expr {$land / 2.0}] $own]
}
