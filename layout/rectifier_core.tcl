# ==============================================================================
# rectifier_core.tcl          Drawn rectifier core, two mirrored halves
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] core_draw.tcl]

# ------------------------------------------------------------------------------
# Devices of half A
# ------------------------------------------------------------------------------
# One row a device, under its schematic name and its half B mirror's. Half B is
# this half mirrored left to right, so its rows read with RFP and RFN, G1 and
# G3, G2 and G4, G5 and G6 exchanged. Rows are placed outward from the centre
# line in table order, each a gap (um) beyond the last one's outline.
#
# W is the schematic's total width, split evenly over nf fingers. The nets are
# the gate's, the even diffusion columns' (the outer ones) and the odd ones'.
# A gate on a net of its own columns is tied to them inside the device. The
# guard ring is the body, on VSS for an nfet and on VDD for a pfet. Separate
# n-wells must be 1.27 um apart.
set transistors {
    # name  mirror  model          W      L      nf   gap    gate  even  odd
    M1      M3      nfet_01v8_lvt  10     0.35   4    1.0    G1    VSS   RFP
    M5      M6      nfet_01v8_lvt  0.42   4      1    0.6    G5    RFP   G2
    M2      M4      pfet_01v8_lvt  8      0.35   4    0.8    G2    VDD   RFP
    D7      D8      pfet_01v8      8      0.5    4    1.4    G2    RFP   G2
    D1      D2      nfet_01v8      2      0.5    1    0.8    G1    G1    VSS
    D3      D4      nfet_01v8_lvt  1      0.35   1    0.6    VSS   G1    VSS
    D5      D6      nfet_01v8_lvt  10     0.35   4    0.6    G5    VSS   G5
}

# The MIM array, one row above the channel. The top plate is the schematic's
# first terminal, and the bottom plate is on the gate side. Bottom plates must
# be 1.2 um apart.
set capacitors {
    # name  mirror  W      L      gap    top   bottom
    C1      C3      6      6      1.2    RFN   G1      # strap clear of the RF crossover
    C2      C4      9      9      1.3    RFN   G2
    C5      C6      2      2      1.3    RFN   G5
    C7      C8      6      6      1.8    VSS   G5
}

# Bleed resistors, in a block below the transistor row, packed outward from the
# centre line like the transistors. L is the schematic's l, drawn as a snake of
# nx fingers, and the nets are those of the outer and the inner end. The snake
# is flipped, so both ends of an even one face the transistor row. An odd one
# has its inner end at the bottom, which must be VSS. An end on VSS is tied to
# the guard ring, and every other end rises on metal4 to its track.
set resistors {
    # name  mirror  L      nx   gap    outer  inner
    RG2     RG4     406    8    2.0    G2     RFN      # RFN riser clear of C1's strap
    RG5     RG6     1084   20   0.6    G5     G1
    RG1     RG3     1084   20   0.6    VDD    G1
}

# Channel tracks on metal3, from the transistors up to the capacitors. Every
# terminal is strapped straight to its net's track, up on metal2 from a
# transistor, down on metal4 from a MIM and up on metal4 from a resistor. The
# RF tracks lie at the ends, each beside one other track only.
set tracks {RFP VSS VDD G1 G2 G5 RFN}

# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------
proc draw_top {stage track_y} {
    box values 0 0 0 0
    load rectifier_core -silent
    set heights [place_stage $stage $track_y 0 1]
    label_ports [concat [pin_ports $heights] \
        VDD metal3 0 [dict get $heights VDD] \
        VSS metal3 0 [dict get $heights VSS]]
}

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
# The generators name their cells by a hash of the parameters, so old .mag
# files are removed first. Magic would load them again otherwise.
set output [file join [pwd] build layout]
file mkdir $output
cd $output
file delete {*}[glob -nocomplain *.mag] rectifier_core.gds

box values 0 0 1um 1um
set scale [lindex [box values] 2]

set stage [dict create \
    half         rectifier_core_half \
    transistors  $transistors \
    capacitors   $capacitors \
    resistors    $resistors \
    tracks       $tracks \
    pins         {RFP RFN} \
    rails        {VSS VDD}]

if {[catch {draw_top $stage [draw_half $stage]} message]} {
    puts stderr "rectifier_core.tcl: $message"
    exit 1
}
cellname delete "(UNNAMED)"
select top cell
writeall force
gds write rectifier_core
quit -noprompt
