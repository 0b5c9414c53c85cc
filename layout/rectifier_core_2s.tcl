# ==============================================================================
# rectifier_core_2s.tcl       Drawn two-stage rectifier core
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] core_draw.tcl]

# ------------------------------------------------------------------------------
# Lower stage, VSS to VM
# ------------------------------------------------------------------------------
# The tables read as those of layout/rectifier_core.tcl, with the two-stage
# sizes. Half B mirrors half A with RFP and RFN, G1 and G3, G2 and G4, G5 and
# G6 exchanged. The guard ring is the body, on VSS for an nfet and on VM for a
# pfet, whose n-well sits on VM.
set lower_transistors {
    # name  mirror  model          W      L      nf   gap    gate  even  odd
    M1      M3      nfet_01v8_lvt  10     0.35   4    1.0    G1    VSS   RFP
    M5      M6      nfet_01v8_lvt  0.42   4      1    0.6    G5    RFP   G2
    M2      M4      pfet_01v8_lvt  9      0.4    4    0.8    G2    VM    RFP
    D7      D8      pfet_01v8      6      0.5    4    1.4    G2    RFP   G2
    D1      D2      nfet_01v8      0.5    0.5    1    0.8    G1    G1    VSS
    D3      D4      nfet_01v8_lvt  1      0.35   1    0.6    VSS   G1    VSS
    D5      D6      nfet_01v8_lvt  10     0.35   4    0.6    G5    VSS   G5
}

set lower_capacitors {
    # name  mirror  W      L      gap    top   bottom
    C1      C3      6      6      1.2    RFN   G1      # strap clear of the RF crossover
    C2      C4      9      9      1.3    RFN   G2
    C5      C6      2      2      1.3    RFN   G5
    C7      C8      6      6      1.8    VSS   G5
}

set lower_resistors {
    # name  mirror  L      nx   gap    outer  inner
    RG2     RG4     406    8    2.0    G2     RFN      # RFN riser clear of C1's strap
    RG5     RG6     1084   20   0.6    G5     G1
    RG1     RG3     1084   20   0.6    VM     G1
}

set lower_tracks {RFP VSS VM G1 G2 G5 RFN}

# ------------------------------------------------------------------------------
# Upper stage, VM to VDD
# ------------------------------------------------------------------------------
# The same devices on RFPU and RFNU, with the rails VM and VDD. The gate
# coupling MIMs take their top plates from RFN itself, on a track of its own
# beyond RFNU, which only RG2U's inner end uses. NMOS and resistor bodies are
# on VM, in the isolated p-well.
set upper_transistors {
    # name  mirror  model          W      L      nf   gap    gate  even  odd
    M1U     M3U     nfet_01v8_lvt  10     0.35   4    1.0    G1U   VM    RFPU
    M5U     M6U     nfet_01v8_lvt  0.42   4      1    0.6    G5U   RFPU  G2U
    M2U     M4U     pfet_01v8_lvt  9      0.4    4    0.8    G2U   VDD   RFPU
    D7U     D8U     pfet_01v8      6      0.5    4    1.4    G2U   RFPU  G2U
    D1U     D2U     nfet_01v8      0.5    0.5    1    0.8    G1U   G1U   VM
    D3U     D4U     nfet_01v8_lvt  1      0.35   1    0.6    VM    G1U   VM
    D5U     D6U     nfet_01v8_lvt  10     0.35   4    0.6    G5U   VM    G5U
}

set upper_capacitors {
    # name  mirror  W      L      gap    top   bottom
    C1U     C3U     6      6      1.2    RFN   G1U
    C2U     C4U     9      9      1.3    RFN   G2U
    C5U     C6U     2      2      1.3    RFN   G5U
    C7U     C8U     6      6      1.8    VM    G5U
}

set upper_resistors {
    # name  mirror  L      nx   gap    outer  inner
    RG2U    RG4U    406    8    2.0    G2U    RFNU
    RG5U    RG6U    1084   20   0.6    G5U    G1U
    RG1U    RG3U    1084   20   0.6    VDD    G1U
}

set upper_tracks {RFPU VM VDD G1U G2U G5U RFNU RFN}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# The upper stage is placed upside down above the lower one, so the two MIM
# rows face each other across the row of the feed capacitors: CF2 (RFN to
# RFNU) on the left and CF1 mirrored on the right. Their plates are strapped
# down to two feed tracks, which run out to risers beyond the MIM rows: RFNU up
# to the upper stage's RFNU track, RFN from the lower stage's RFN track to the
# upper one's. VM rises beyond the resistor blocks, outside every resistor
# riser.
set feed_size      20     ;# CF1 and CF2, W = L
set stage_gap      2.0    ;# feed capacitors to the upper MIM row, capm.2b asks 1.2 um
set riser_pitch    0.8

# Deep n-well. Every upper device lies in the ring's hole, well_clearance from
# the ring's n-well, and the upper PMOS n-wells join the deep n-well on VDD.
# The ring reaches ring_inside into the deep n-well and ring_outside beyond it
# (nwell.5a asks 1.03 and 0.4 um). Its bottom side lies under the upper VDD
# track, which taps it at both ends. The lower stage's n-wells, on VM, lie
# beyond both MIM rows, well past the 4.5 um of nwell.7.
set well_clearance 1.4
set ring_inside    1.1
set ring_outside   0.5

# ------------------------------------------------------------------------------
# Side cell
# ------------------------------------------------------------------------------
# Metal3 from a riser at x to the left end of the half's track at y
proc extend_track {x y} {
    set half [expr {$::track_width / 2.0}]
    lassign [extent metal3 [list [expr {$x - 1.0}] [expr {$y - 0.05}] 0 [expr {$y + 0.05}]]] x1
    return [list [expr {$x - 0.3}] [expr {$y - $half}] [expr {$x1 + $half}] [expr {$y + $half}]]
}

# Metal4 riser at x through tracks at the given heights, with a via on each
proc riser {x heights} {
    set half [expr {$::riser_width / 2.0}]
    draw metal4 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$heights] - 0.2}] \
        [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$heights] + 0.2}]
    foreach y $heights { cut via3 $x $y }
}

# n-tap on the ring under a metal3 track, stacked up to it
proc ring_tap {x y} {
    draw nsubdiff [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    draw nsubdiffcont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    pad locali $x $y 0.33 0.5
    cut mcon $x $y
    up_to_metal3 $x $y
}

# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------
proc draw_top {lower lower_heights upper upper_heights} {
    global centre_gap track_pitch track_width capacitor_gap channel_gap
    global feed_size stage_gap riser_pitch well_clearance ring_inside ring_outside

    box values 0 0 0 0
    load rectifier_core_2s -silent
    set low [place_stage $lower $lower_heights 0 1]

    # feed row above the lower MIMs
    lassign [outline [dict get $lower half]] x1 y1 x2 y2
    set outer_edge [expr {-$centre_gap + $x1}]
    set feed_rfnu [expr {$y2 + $capacitor_gap + $track_width / 2.0}]
    set feed_rfn [expr {$feed_rfnu + $track_pitch}]
    set feed_bottom [expr {$feed_rfn + $track_width / 2.0 + $capacitor_gap}]
    set feed_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $feed_size l $feed_size]
    lassign [outline $feed_cell] feed_x1 feed_y1 feed_x2 feed_y2
    set feed_top [expr {$feed_bottom + $feed_y2 - $feed_y1}]

    # upper stage, upside down
    lassign [outline [dict get $upper half]] upper_x1 upper_y1 upper_x2 upper_y2
    set base [expr {$feed_top + $stage_gap + $upper_y2}]
    set high [place_stage $upper $upper_heights $base -1]

    # Risers: RFNU and RFN clear of the MIM rows' metal4, VM clear of every
    # metal4 in the channels.
    set mims [extent metal4 [list $outer_edge [expr {[dict get $low RFN] + 0.5}] \
        0 [expr {[dict get $high RFN] - 0.5}]]]
    set lower_channel [extent metal4 [list $outer_edge [dict get $low RFP] 0 [dict get $low RFN]]]
    set upper_channel [extent metal4 [list $outer_edge [dict get $high RFN] 0 [dict get $high RFPU]]]
    set feed_edge [expr {-$centre_gap - ($feed_x2 - $feed_x1)}]
    set rfnu_x [expr {min([lindex $mims 0], $feed_edge) - 0.3 - $::riser_width / 2.0 - 0.1}]
    set rfn_x [expr {$rfnu_x - $riser_pitch}]
    set vm_x [expr {min([lindex $lower_channel 0], [lindex $upper_channel 0]) - 0.3 - $::riser_width}]
    if {$vm_x > $rfn_x - $riser_pitch} { set vm_x [expr {$rfn_x - $riser_pitch}] }

    # deep n-well, its hole over the upper devices
    set row_low [expr {[dict get $high RFPU] + $channel_gap + $track_width / 2.0}]
    set dnwell_bottom [expr {[dict get $high VDD] + ($ring_outside - $ring_inside) / 2.0}]
    if {$dnwell_bottom + $ring_inside > $row_low - $well_clearance} {
        error "ring under the upper VDD track runs into the upper transistor row"
    }
    set dnwell_side [expr {$outer_edge - $well_clearance - $ring_inside}]
    set dnwell_top [expr {$base - $upper_y1 + $well_clearance + $ring_inside}]
    set tap_x [expr {$dnwell_side + ($ring_inside - $ring_outside) / 2.0}]
    set extensions [list \
        [extend_track $rfn_x [dict get $low RFN]] \
        [extend_track $vm_x [dict get $low VM]] \
        [extend_track $rfn_x [dict get $high RFN]] \
        [extend_track $rfnu_x [dict get $high RFNU]] \
        [extend_track $vm_x [dict get $high VM]] \
        [extend_track $tap_x [dict get $high VDD]]]

    # left side: CF2 and its feed tracks, risers, track ends and ring tap
    box values 0 0 0 0
    load rectifier_core_2s_side -silent
    lassign [capacitor $feed_size $feed_size [expr {-$centre_gap}] $feed_bottom RFNU RFN] \
        area exits
    set feed_y [dict create RFNU $feed_rfnu RFN $feed_rfn]
    set reach [dict create RFNU $rfnu_x RFN $rfn_x]
    set half [expr {$track_width / 2.0}]
    foreach exit $exits {
        lassign $exit net layer x
        set y [dict get $feed_y $net]
        strap $exit $y
        draw metal3 [expr {[dict get $reach $net] - 0.3}] [expr {$y - $half}] \
            [expr {$x + 0.3}] [expr {$y + $half}]
    }
    foreach extension $extensions { draw metal3 {*}$extension }
    riser $rfnu_x [list $feed_rfnu [dict get $high RFNU]]
    riser $rfn_x [list [dict get $low RFN] $feed_rfn [dict get $high RFN]]
    riser $vm_x [list [dict get $low VM] [dict get $high VM]]
    ring_tap $tap_x [dict get $high VDD]

    box values 0 0 0 0
    load rectifier_core_2s -silent
    place rectifier_core_2s_side 0 0 0
    place rectifier_core_2s_side h 0 0

    # deep n-well and its n-well ring
    set outside [list [expr {$dnwell_side - $ring_outside}] [expr {$dnwell_bottom - $ring_outside}] \
        [expr {-$dnwell_side + $ring_outside}] [expr {$dnwell_top + $ring_outside}]]
    set hole [list [expr {$dnwell_side + $ring_inside}] [expr {$dnwell_bottom + $ring_inside}] \
        [expr {-$dnwell_side - $ring_inside}] [expr {$dnwell_top - $ring_inside}]]
    draw dnwell $dnwell_side $dnwell_bottom [expr {-$dnwell_side}] $dnwell_top
    lassign $outside o1 o2 o3 o4
    lassign $hole h1 h2 h3 h4
    draw nwell $o1 $o2 $o3 $h2
    draw nwell $o1 $h4 $o3 $o4
    draw nwell $o1 $h2 $h1 $h4
    draw nwell $h3 $h2 $o3 $h4

    label_ports [concat [pin_ports $low] \
        VDD metal3 0 [dict get $high VDD] \
        VSS metal3 0 [dict get $low VSS]]
}

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
# The cells are written to a folder of their own, so that neither core's build
# removes the other's .mag files. The generators name their cells by a hash of
# the parameters, and Magic would load old files again.
set output [file join [pwd] build layout]
file mkdir [file join $output rectifier_core_2s]
cd [file join $output rectifier_core_2s]
file delete {*}[glob -nocomplain *.mag] [file join $output rectifier_core_2s.gds]

box values 0 0 1um 1um
set scale [lindex [box values] 2]

set lower [dict create \
    half         rectifier_core_2s_lower \
    transistors  $lower_transistors \
    capacitors   $lower_capacitors \
    resistors    $lower_resistors \
    tracks       $lower_tracks \
    pins         {RFP RFN} \
    rails        {VSS VM}]

set upper [dict create \
    half         rectifier_core_2s_upper \
    transistors  $upper_transistors \
    capacitors   $upper_capacitors \
    resistors    $upper_resistors \
    tracks       $upper_tracks \
    pins         {RFPU RFNU} \
    rails        {VM VDD}]

if {[catch {draw_top $lower [draw_half $lower] $upper [draw_half $upper]} message]} {
    puts stderr "rectifier_core_2s.tcl: $message"
    exit 1
}
cellname delete "(UNNAMED)"
select top cell
writeall force
gds write [file join $output rectifier_core_2s]
quit -noprompt
