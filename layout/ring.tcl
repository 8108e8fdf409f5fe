# ------------------------------------------------------------------------------
# ring.tcl  four-stage ring drawn with the kit generators
# ------------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ring.tcl
# Lengths are in um. Writes build/layout/ring.gds and the .mag views.

set output build/layout
file mkdir $output

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
# A half drawn mirrored sets axis; every x then passes through X.
set axis ""

proc X {x} {
    global axis
    if {$axis eq ""} { return $x }
    return [expr {2.0 * $axis - $x}]
}

proc r {layer x1 y1 x2 y2} {
    set xa [X $x1]
    set xb [X $x2]
    if {$xa > $xb} { lassign [list $xb $xa] xa xb }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [format %.3fum $xa] [format %.3fum $y1] [format %.3fum $xb] [format %.3fum $y2]
    paint $layer
}

proc pad {layer x y width height} {
    r $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
             [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# wires of a given width along x or y
proc hwire {layer y x1 x2 {width 0.3}} { r $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}] }
proc vwire {layer x y1 y2 {width 0.3}} { r $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2 }

# vias, each with its own landing pads
proc mcon {x y} { pad locali $x $y 0.29 0.33; pad metal1 $x $y 0.29 0.35; pad mcon $x $y 0.23 0.23 }
proc via1 {x y} { pad metal1 $x $y 0.32 0.32; pad metal2 $x $y 0.32 0.32; pad via1 $x $y 0.26 0.26 }
proc via1s {x y} { pad metal1 $x $y 0.26 0.32; pad metal2 $x $y 0.26 0.32; pad via1 $x $y 0.26 0.26 }
proc via2 {x y} { pad metal2 $x $y 0.4 0.4; pad metal3 $x $y 0.4 0.6; pad via2 $x $y 0.28 0.28 }
proc via2h {x y} { pad metal2 $x $y 0.4 0.4; pad metal3 $x $y 0.6 0.4; pad via2 $x $y 0.28 0.28 }
proc via3 {x y} { pad metal3 $x $y 0.4 0.6; pad metal4 $x $y 0.4 0.6; pad via3 $x $y 0.32 0.32 }
proc via3h {x y} { pad metal3 $x $y 0.6 0.4; pad metal4 $x $y 0.6 0.4; pad via3 $x $y 0.32 0.32 }
proc via12 {x y} { via1 $x $y; via2 $x $y }
proc via13 {x y} { via1 $x $y; via2 $x $y; via3 $x $y }
proc via23 {x y} { via2 $x $y; via3 $x $y }

# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------
# One cell per parameter set, placed by its origin. Top-contact transistors
# sit 0.155 above their diffusion centre and bottom-contact ones 0.155 below,
# so callers give the diffusion centre and contact side.
array set made {}

proc generated {device parameters} {
    global made
    set key "$device $parameters"
    if {![info exists made($key)]} {
        box 0 0 0 0
        magic::gencell sky130::$device scratch_device {*}$parameters
        select cell scratch_device
        set made($key) [lindex [lindex [lindex [what -list] 2] 0] 1]
        delete
    }
    return $made($key)
}

proc place {device x y orientation parameters} {
    set cell [generated $device $parameters]
    box [format %.3fum [X $x]] [format %.3fum $y] [format %.3fum [X $x]] [format %.3fum $y]
    if {$orientation eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orientation child 0 0
    }
}

# single-finger transistor, gate contact on top unless told otherwise
proc finger {device x y width length {side top}} {
    if {$side eq "top"} {
        place $device $x [expr {$y + 0.155}] "" [list w $width l $length nf 1 guard 0 topc 1 botc 0]
    } else {
        place $device $x [expr {$y - 0.155}] "" [list w $width l $length nf 1 guard 0 topc 0 botc 1]
    }
}

# ------------------------------------------------------------------------------
# Floorplan of one slice
# ------------------------------------------------------------------------------
# One slice holds a stage, its band bank and its injection switch. The bank
# halves are mirror images about the slice centre, with the band bits and
# supplies running between them. The slice is built outwards from its left
# edge, so its width follows the bank's unit.

# capacitor arrays from the bottom: name, unit size, columns, rows, switch width
set arrays {
    f 2.0   1 1 0
    0 1.265 1 1 0.42
    1 1.15  2 1 0.5
    2 1.15  4 1 1
    3 1.15  4 2 2
    4 1.15  4 4 4
    5 1.15  4 8 8
}

# The generator spaces the units of an array by 3.06 um along x, so the
# top-plate columns take the pitch of the switched unit.
foreach {name size columns lines switch} $arrays {
    if {$name eq "5"} { set unit $size }
}
set column_pitch [expr {$unit + 3.06}]

# bank columns of the left half, from the outer edge of its units
set bank_margin  0.56
set node_x       [expr {$bank_margin + $unit / 2.0 + 3 * $column_pitch}]
set array_edge   [expr {$node_x + $unit / 2.0 + 1.66}]
set pswitch_x    [expr {$array_edge + 3.0}]
set nswitch_x    [expr {$array_edge + 4.6}]
set junction_x   [expr {$array_edge + 3.8}]
set tap_x        [expr {$array_edge + 5.8}]
set strap_via_x  [expr {$array_edge + 6.6}]
set bank_bottom  18.8

set centre       [expr {$array_edge + 10.75}]
set slice_width  [expr {2.0 * $centre}]

# innermost stripe of the left half of the stage rows
set inner        [expr {$centre - 1.1}]

# bank bus: vss, b0 to b5, vdd
set bus_x {}
for {set line 0} {$line < 8} {incr line} { lappend bus_x [expr {$centre - 3.15 + 0.9 * $line}] }
set vss_bus [lindex $bus_x 0]
set vdd_bus [lindex $bus_x 7]

# Slice ports on its bottom edge. The ring ports keep to the corners, so the
# channel routes do not change with the slice width.
set port_x [dict create \
    inp   1.0 \
    inn   2.0 \
    outp  [expr {$slice_width - 2.0}] \
    outn  [expr {$slice_width - 1.0}] \
    vctrl [expr {$centre - 11.085}] \
    g     [expr {$centre + 5.85}] \
    nbias [expr {$centre + 17.85}]]

# ------------------------------------------------------------------------------
# Band bank, one half
# ------------------------------------------------------------------------------
# The arrays share four columns, and every top-plate column runs on metal 4
# through all the arrays above it. The top plates are the ring node, and over
# the arrays they are shielded by the bottom plates, so the node carries no
# bars in the open. The column nearest the switches goes on down to the
# stage. Bottom plates drop to metal 3 in the gap under their array and run to
# the switch pair.
proc bank_half {} {
    global arrays array_edge pswitch_x nswitch_x junction_x tap_x node_x
    global strap_via_x bus_x vss_bus vdd_bus bank_bottom axis column_pitch

    # The bus is shared by both halves, so its x must not be mirrored.
    set vss_line [X $vss_bus]
    set vdd_line [X $vdd_bus]

    # column centres, from the outside in
    set columns_x {}
    for {set column 0} {$column < 4} {incr column} {
        lappend columns_x [expr {$node_x - (3 - $column) * $column_pitch}]
    }

    set yc ""
    set previous 0
    set rows {}
    foreach {name unit columns lines switch} $arrays {
        set pitch_x [expr {$unit + 3.06}]
        set pitch_y [expr {$unit + 1.6}]
        set half [expr {$lines * $pitch_y / 2.0}]
        if {$yc eq ""} {
            set yc [expr {$bank_bottom + 0.8 + $half}]
        } else {
            set yc [expr {$yc + $previous + 1.9 + $half}]
        }
        set previous $half

        # array
        set last [expr {$array_edge - $unit / 2.0 - 1.66}]
        set centres {}
        for {set column 0} {$column < $columns} {incr column} {
            lappend centres [expr {$last - ($columns - 1 - $column) * $pitch_x}]
        }
        set middle [expr {($last + [lindex $centres 0]) / 2.0}]
        set orientation [expr {$axis eq "" ? "" : "h"}]
        place sky130_fd_pr__cap_mim_m3_1 [expr {$middle + 0.73}] $yc $orientation \
            [list w $unit l $unit nx $columns ny $lines wmin 1 lmin 1]

        # lowest unit of every column in use
        set low_unit [expr {$yc - $half + $pitch_y / 2.0}]
        for {set column [expr {4 - $columns}]} {$column < 4} {incr column} {
            if {![info exists column_low($column)]} { set column_low($column) $low_unit }
        }

        # Bottom plates to metal 3, midway in the gap, which keeps the bar
        # 1.2 um from the plates on either side (capm.2b).
        set bar [expr {$yc - $half - 0.95}]
        foreach x $centres {
            set xb [expr {$x + $unit / 2.0 + 1.4}]
            r metal4 [expr {$xb - 0.26}] [expr {$bar - 0.2}] [expr {$xb + 0.26}] $low_unit
            via3h $xb $bar
        }
        set first_bottom [expr {[lindex $centres 0] + $unit / 2.0 + 1.4}]
        hwire metal3 $bar [expr {$first_bottom - 0.2}] $junction_x 0.4
        via2h $junction_x $bar

        lappend rows $name $bar $switch
    }
    set top [expr {$yc + $previous + 0.8}]

    # top-plate columns and the bar that joins them above the bank
    for {set column 0} {$column < 4} {incr column} {
        set x [lindex $columns_x $column]
        set low [expr {$column == 3 ? 15.0 : $column_low($column)}]
        vwire metal4 $x $low $top 0.52
    }
    r metal4 [expr {[lindex $columns_x 0] - 0.26}] [expr {$top - 0.5}] [expr {$node_x + 0.26}] $top

    # The pfet sources take the node from a metal 2 line beside the well,
    # because metal 3 in the gaps must keep 1.2 um from the plates.
    set source_x [expr {$pswitch_x - 0.8}]
    set rows_top [lindex $rows end-1]
    vwire metal2 $source_x 15.2 $rows_top 0.3

    foreach {name bar switch} $rows {
        if {$name eq "f"} {
            # fixed capacitor to vss
            hwire metal2 $bar $junction_x $vss_line
            via2 $vss_line $bar
            set fixed_bar $bar
            continue
        }

        # switch pair
        finger sky130_fd_pr__pfet_01v8 $pswitch_x $bar 0.42 0.15
        finger sky130_fd_pr__nfet_01v8 $nswitch_x $bar $switch 0.15

        # bottom plate to both drains
        r metal1 [expr {$pswitch_x + 0.1}] [expr {$bar - 0.15}] [expr {$nswitch_x - 0.1}] [expr {$bar + 0.15}]
        via1 $junction_x $bar

        # pfet source to the node line
        via1 $source_x $bar
        r metal1 [expr {$source_x - 0.15}] [expr {$bar - 0.15}] [expr {$pswitch_x - 0.12}] [expr {$bar + 0.15}]

        # nfet source to vss
        r metal1 [expr {$nswitch_x + 0.12}] [expr {$bar - 0.15}] [expr {$tap_x + 0.15}] [expr {$bar + 0.15}]
        mcon $tap_x $bar
        via1 $tap_x $bar
        hwire metal2 $bar $tap_x $vss_line
        via2 $vss_line $bar

        # gates to the band bit
        set pgate [expr {$bar + 0.485}]
        set ngate [expr {$bar + $switch / 2.0 + 0.275}]
        set strap [expr {max($ngate, $bar + 0.6)}]
        vwire metal1 $pswitch_x $pgate $strap 0.29
        vwire metal1 $nswitch_x $ngate $strap 0.29
        hwire metal1 $strap [expr {$pswitch_x - 0.145}] [expr {$strap_via_x + 0.16}] 0.23
        via1 $strap_via_x $strap
        set bit_x [X [lindex $bus_x [expr {$name + 1}]]]
        hwire metal2 $strap $strap_via_x $bit_x
        via2 $bit_x $strap
        set top_strap $strap
        set top_bar $bar
        if {$name eq "0"} { set low_bar $bar }
    }

    # substrate taps of the switch column
    set tap_low [expr {$low_bar - 1.0}]
    set tap_high [expr {$top_strap + 0.6}]
    r psubdiff [expr {$tap_x - 0.3}] $tap_low [expr {$tap_x + 0.3}] $tap_high
    r psubdiffcont [expr {$tap_x - 0.085}] [expr {$tap_low + 0.12}] [expr {$tap_x + 0.085}] [expr {$tap_high - 0.12}]
    r locali [expr {$tap_x - 0.145}] [expr {$tap_low + 0.04}] [expr {$tap_x + 0.145}] [expr {$tap_high - 0.04}]

    # Well of the switch pfets, tied to vdd below every pfet. One tap at the
    # bottom alone leaves the upper pfets beyond the 15 um of LU.3.
    set well_taps [list [expr {$fixed_bar + 2.5}]]
    foreach {name bar switch} $rows {
        if {$name ne "f"} { lappend well_taps [expr {$bar - 1.0}] }
    }
    r nwell [expr {$pswitch_x - 0.545}] [expr {[lindex $well_taps 0] - 0.6}] [expr {$pswitch_x + 0.545}] [expr {$top_bar + 0.8}]
    foreach well_tap $well_taps {
        r nsubdiff [expr {$pswitch_x - 0.3}] [expr {$well_tap - 0.3}] [expr {$pswitch_x + 0.3}] [expr {$well_tap + 0.3}]
        r nsubdiffcont [expr {$pswitch_x - 0.085}] [expr {$well_tap - 0.085}] [expr {$pswitch_x + 0.085}] [expr {$well_tap + 0.085}]
        mcon $pswitch_x $well_tap
        via1 $pswitch_x $well_tap
        hwire metal2 $well_tap $pswitch_x $vdd_line
        via2 $vdd_line $well_tap
    }

    return $top
}

# ------------------------------------------------------------------------------
# Folded transistor row, left half
# ------------------------------------------------------------------------------
# Fingers of 2 um share their diffusion, sources on even stripes and drains on
# odd ones. At L=0.15 the kit puts the gate contacts of odd fingers on top and
# of even ones below, so every gate group gets a strap on each side, joined
# beyond the end stripe of its side of the row.
proc folded_row {device y fingers groups} {
    global inner
    set centre_x [expr {$inner - $fingers * 0.24}]
    set orientation [expr {[X 0] == 0 ? "" : "h"}]
    place $device $centre_x $y $orientation [list w 2 l 0.15 nf $fingers guard 0]

    for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
        set x [expr {$centre_x + ($stripe - $fingers / 2.0) * 0.48}]
        if {$stripe % 2 == 0} { via1s $x [expr {$y - 0.6}] } else { via1s $x [expr {$y + 0.6}] }
    }

    set first_stripe [expr {$centre_x - $fingers * 0.24}]
    foreach {net from to} $groups {
        set top {}
        set bottom {}
        for {set finger $from} {$finger <= $to} {incr finger} {
            set x [expr {$centre_x + ($finger - ($fingers - 1) / 2.0) * 0.48}]
            if {$finger % 2} { lappend top $x } else { lappend bottom $x }
        }
        set join ""
        if {[llength $top] && [llength $bottom]} {
            set join [expr {$from == 0 ? $first_stripe - 0.42 : $inner + 0.42}]
            vwire metal1 $join [expr {$y - 1.39}] [expr {$y + 1.39}] 0.23
        }
        foreach {pads low high} [list $top 1.16 1.39 $bottom -1.39 -1.16] {
            if {![llength $pads]} { continue }
            set xs [lsort -real [concat $pads [expr {$join eq "" ? [lindex $pads 0] : $join}]]]
            r metal1 [expr {[lindex $xs 0] - 0.145}] [expr {$y + $low}] [expr {[lindex $xs end] + 0.145}] [expr {$y + $high}]
        }
    }
}

# ------------------------------------------------------------------------------
# Stage
# ------------------------------------------------------------------------------
# Rows from the bottom: port tracks, tail resistor, tail source, nmos row with
# the control device, the injection switch and the bias resistor, pmos row.
# The left half of every row drives outn and the right half outp.
proc stage {} {
    global centre port_x vss_bus vdd_bus node_x slice_width axis inner

    # rows
    set tap_y     3.0
    set r2_y      4.9
    set m9_y      7.4
    set nrow_y    11.0
    set prow_y    14.6
    set ntap_y    16.8

    # vertical nets on metal 3
    set inp_x       [expr {$centre - 4.25}]
    set outn_x      [expr {$centre - 2.4}]
    set outp_gate_x [expr {$centre - 0.85}]
    set tail_x      $centre
    set outn_gate_x [expr {$centre + 0.85}]
    set outp_x      [expr {$centre + 2.4}]
    set inn_x       [expr {$centre + 4.25}]
    set r1_x        [dict get $port_x nbias]
    set r1_y        9.0
    set m10_x       [expr {$centre - 9.15}]
    set switch_x    [dict get $port_x g]
    set tie_x       [expr {$centre - 15.65}]

    # port tracks on metal 2
    hwire metal2 0.5 [dict get $port_x inp] $inp_x
    hwire metal2 1.5 [dict get $port_x inn] $inn_x
    hwire metal2 0.5 $outp_x [dict get $port_x outp]
    hwire metal2 2.5 $outn_x [dict get $port_x outn]
    foreach {net y} {inp 0.5 inn 1.5 outp 0.5 outn 2.5} {
        set x [dict get $port_x $net]
        via23 $x $y
        vwire metal4 $x 0 [expr {$y + 0.3}] 0.4
    }
    via2 $inp_x 0.5
    via2 $inn_x 1.5
    via2 $outp_x 0.5
    via2 $outn_x 2.5

    # substrate tap strip
    r psubdiff     [expr {$centre - 15.95}] [expr {$tap_y - 0.3}]   [expr {$centre + 15.85}] [expr {$tap_y + 0.3}]
    r psubdiffcont [expr {$centre - 15.75}] [expr {$tap_y - 0.085}] [expr {$centre + 15.65}] [expr {$tap_y + 0.085}]
    r locali       [expr {$centre - 15.83}] [expr {$tap_y - 0.165}] [expr {$centre + 15.73}] [expr {$tap_y + 0.165}]

    # tail degeneration resistor, lying along x
    place sky130_fd_pr__res_high_po_1p41 $centre $r2_y 90 {w 1.41 l 25 guard 0}
    set r2_left  [expr {$centre - 13.5}]
    set r2_right [expr {$centre + 13.5}]
    via12 $r2_left $r2_y
    vwire metal3 $r2_left $r2_y 11.6 0.4
    vwire metal1 $r2_right $tap_y 6.9 0.3
    mcon $r2_right $tap_y
    via1 $r2_right 6.9
    vwire metal1 $tie_x $tap_y 6.9 0.3
    mcon $tie_x $tap_y
    via1 $tie_x 6.9

    # tail source, 30 fingers
    place sky130_fd_pr__nfet_01v8 $centre [expr {$m9_y + 0.155}] "" {w 2 l 0.5 nf 30 guard 0 topc 1 botc 0}
    for {set stripe 0} {$stripe <= 30} {incr stripe} {
        set x [expr {$centre + ($stripe - 15) * 0.79}]
        if {$stripe % 2 == 0} { via1s $x [expr {$m9_y - 0.5}] } else { via1s $x [expr {$m9_y + 0.5}] }
    }
    hwire metal2 [expr {$m9_y - 0.5}] $tie_x $r2_right 0.42
    hwire metal2 [expr {$m9_y + 0.5}] [expr {$centre - 14 * 0.79}] [expr {$centre + 14 * 0.79}] 0.42
    r metal1 [expr {$centre - 11.85}] [expr {$m9_y + 1.16}] [expr {$r1_x + 0.125}] [expr {$m9_y + 1.39}]
    r metal1 [expr {$r1_x - 0.125}] [expr {$r1_y - 0.7}] [expr {$r1_x + 0.125}] [expr {$m9_y + 1.39}]
    via23 $vss_bus [expr {$m9_y - 0.5}]
    via2 $tail_x [expr {$m9_y + 0.5}]

    # bias resistor from nbias to the tail source gates
    place sky130_fd_pr__res_high_po_0p35 $r1_x $r1_y "" {w 0.35 l 1.2 guard 0}
    via13 $r1_x [expr {$r1_y + 2.2}]
    vwire metal4 $r1_x 0 [expr {$r1_y + 2.2}] 0.4

    # control device
    place sky130_fd_pr__nfet_01v8 $m10_x [expr {$nrow_y + 0.155}] "" {w 2.5 l 1 nf 4 guard 0 topc 1 botc 0}
    for {set stripe 0} {$stripe <= 4} {incr stripe} {
        set x [expr {$m10_x + ($stripe - 2) * 1.29}]
        if {$stripe % 2 == 0} { via1s $x [expr {$nrow_y - 0.6}] } else { via1s $x [expr {$nrow_y + 0.6}] }
    }
    hwire metal2 [expr {$nrow_y + 0.6}] $r2_left [expr {$m10_x + 1.29}] 0.42
    via2 $r2_left [expr {$nrow_y + 0.6}]
    r metal1 [expr {$m10_x - 2.1}] [expr {$nrow_y + 1.41}] [expr {$m10_x + 2.1}] [expr {$nrow_y + 1.64}]
    set vctrl_x [dict get $port_x vctrl]
    via13 $vctrl_x [expr {$nrow_y + 1.56}]
    vwire metal4 $vctrl_x 0 [expr {$nrow_y + 1.56}] 0.4

    # nmos row: M3 and M7 share a diffusion, and M8 and M4 mirror them
    foreach half {left right} {
        set axis [expr {$half eq "left" ? "" : $centre}]
        folded_row sky130_fd_pr__nfet_01v8 $nrow_y 4 {inp 0 2 outp 3 3}
    }
    set axis ""
    hwire metal2 [expr {$nrow_y - 0.6}] [expr {$m10_x - 2.58}] [expr {$slice_width - $inner + 4 * 0.48}] 0.42
    hwire metal2 [expr {$nrow_y + 0.6}] [expr {$inner - 3 * 0.48}] [expr {$inner - 0.48}] 0.42
    hwire metal2 [expr {$nrow_y + 0.6}] [expr {$slice_width - $inner + 0.48}] [expr {$switch_x + 0.22}] 0.42
    set gate_y [expr {$nrow_y + 1.16}]
    r metal1 [expr {$inp_x - 0.15}] $gate_y [expr {$inner - 4 * 0.48 - 0.42}] [expr {$gate_y + 0.23}]
    r metal1 [expr {$inner - 0.385}] $gate_y [expr {$outp_gate_x + 0.15}] [expr {$gate_y + 0.23}]
    r metal1 [expr {$outn_gate_x - 0.15}] $gate_y [expr {$slice_width - $inner + 0.385}] [expr {$gate_y + 0.23}]
    r metal1 [expr {$slice_width - $inner + 4 * 0.48 + 0.42}] $gate_y [expr {$inn_x + 0.15}] [expr {$gate_y + 0.23}]
    foreach x [list $inp_x $outp_gate_x $outn_gate_x $inn_x] { via12 $x [expr {$gate_y + 0.16}] }
    via2 $tail_x [expr {$nrow_y - 0.6}]
    via2 $outn_x [expr {$nrow_y + 0.6}]
    via2 $outp_x [expr {$nrow_y + 0.6}]

    # injection switch, gate contact below
    finger sky130_fd_pr__nfet_01v8_lvt $switch_x $nrow_y 2.5 0.15 bottom
    via1s [expr {$switch_x + 0.22}] [expr {$nrow_y + 0.6}]
    vwire metal1 [expr {$switch_x - 0.22}] [expr {$nrow_y + 0.5}] 13.06 0.23
    via1 [expr {$switch_x - 0.22}] 12.9
    set g_x [dict get $port_x g]
    via13 $g_x 9.4
    vwire metal4 $g_x 0 9.4 0.4

    # cross-coupling
    hwire metal2 12.9 $outn_x [expr {$switch_x - 0.22}]
    hwire metal2 13.4 $outp_gate_x $outp_x
    via2 $outn_x 12.9
    via2 $outn_gate_x 12.9
    via2 $outp_gate_x 13.4
    via2 $outp_x 13.4

    # pmos row: M1 and M5 share a diffusion, and M6 and M2 mirror them
    foreach half {left right} {
        set axis [expr {$half eq "left" ? "" : $centre}]
        folded_row sky130_fd_pr__pfet_01v8 $prow_y 8 {inp 0 5 outp 6 7}
    }
    set axis ""
    hwire metal2 [expr {$prow_y - 0.6}] [expr {$inner - 8 * 0.48}] [expr {$slice_width - $inner + 8 * 0.48}] 0.42
    hwire metal2 [expr {$prow_y + 0.6}] $node_x [expr {$inner - 0.48}] 0.42
    hwire metal2 [expr {$prow_y + 0.6}] [expr {$slice_width - $inner + 0.48}] [expr {$slice_width - $node_x}] 0.42
    set gate_y [expr {$prow_y + 1.16}]
    foreach x [list $inp_x $outp_gate_x $outn_gate_x $inn_x] { via12 $x [expr {$gate_y + 0.16}] }
    via23 $vdd_bus [expr {$prow_y - 0.6}]
    via2 $outn_x [expr {$prow_y + 0.6}]
    via2 $outp_x [expr {$prow_y + 0.6}]
    via23 $node_x [expr {$prow_y + 0.6}]
    via23 [expr {$slice_width - $node_x}] [expr {$prow_y + 0.6}]

    # metal 3 verticals
    vwire metal3 $inp_x 0.5 [expr {$prow_y + 1.32}] 0.4
    vwire metal3 $inn_x 1.5 [expr {$prow_y + 1.32}] 0.4
    vwire metal3 $outn_x 2.5 [expr {$prow_y + 0.6}] 0.4
    vwire metal3 $outp_x 0.5 [expr {$prow_y + 0.6}] 0.4
    vwire metal3 $outn_gate_x [expr {$nrow_y + 1.32}] [expr {$prow_y + 1.32}] 0.4
    vwire metal3 $outp_gate_x [expr {$nrow_y + 1.32}] [expr {$prow_y + 1.32}] 0.4
    vwire metal3 $tail_x [expr {$m9_y + 0.5}] [expr {$nrow_y - 0.6}] 0.4

    # well and its tap strip
    set reach [expr {$centre - $inner + 8 * 0.48 + 0.3}]
    r nwell [expr {$centre - $reach - 0.4}] 13.1 [expr {$centre + $reach + 0.4}] 17.3
    r nsubdiff [expr {$centre - $reach}] [expr {$ntap_y - 0.3}] [expr {$centre + $reach}] [expr {$ntap_y + 0.3}]
    r nsubdiffcont [expr {$centre - $reach + 0.2}] [expr {$ntap_y - 0.085}] [expr {$centre + $reach - 0.2}] [expr {$ntap_y + 0.085}]
    r locali [expr {$centre - $reach + 0.12}] [expr {$ntap_y - 0.165}] [expr {$centre + $reach - 0.12}] [expr {$ntap_y + 0.165}]
    mcon $vdd_bus $ntap_y
    via13 $vdd_bus $ntap_y

    # supplies from the bank bus
    vwire metal4 $vss_bus [expr {$m9_y - 0.5}] 18.25 0.4
    vwire metal4 $vdd_bus [expr {$prow_y - 0.6}] 18.25 0.4
}

# ------------------------------------------------------------------------------
# Slice cell
# ------------------------------------------------------------------------------
load ring_slice -silent
box 0 0 0 0
set axis ""
set slice_height [bank_half]
set axis $centre
bank_half
set axis ""
stage

# bank bus: band bits from their lowest strap, supplies down to the stage
set bus_low [list 17.65 23.0 23.0 23.0 23.0 23.0 23.0 17.65]
foreach x $bus_x low $bus_low { vwire metal3 $x $low $slice_height 0.4 }
via3 $vss_bus 17.95
via3 $vdd_bus 17.95

# ------------------------------------------------------------------------------
# Ring
# ------------------------------------------------------------------------------
# Four slices around a channel: stages 1 and 2 above it, 3 and 4 below it and
# turned by 180 degrees, so every stage faces the channel with its inputs at
# one corner and its outputs at the other. Stage 4 then lies straight below
# the inputs of stage 1, and the crossed connection is two straight wires.
load ring -silent
set gap      3.0
set channel  13.0
set half_gap [expr {$gap / 2.0}]
set edge     [expr {$channel / 2.0}]
set left     [expr {-$half_gap - $slice_width}]
set right    [expr {$half_gap + $slice_width}]

proc slice_at {name x y orientation} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell ring_slice $orientation child 0 0
    identify $name
}
slice_at xslice1 $left $edge 0
slice_at xslice2 $half_gap $edge 0
slice_at xslice3 $right [expr {-$edge}] 180
slice_at xslice4 [expr {-$half_gap}] [expr {-$edge}] 180

# x of a slice port in the ring cell
proc port_at {slice x} {
    global left half_gap right
    switch $slice {
        1 { return [expr {$left + $x}] }
        2 { return [expr {$half_gap + $x}] }
        3 { return [expr {$right - $x}] }
        4 { return [expr {-$half_gap - $x}] }
    }
}

# drop from a slice edge to a channel track
proc drop {slice net y} {
    global port_x edge
    set x [port_at $slice [dict get $port_x $net]]
    set from [expr {$slice <= 2 ? $edge : -$edge}]
    vwire metal4 $x $from $y 0.4
    via3h $x $y
    return $x
}

# ring connections
proc hop {from_slice from_net to_slice to_net y} {
    set x1 [drop $from_slice $from_net $y]
    set x2 [drop $to_slice $to_net $y]
    hwire metal3 $y $x1 $x2 0.4
}
hop 1 outp 2 inp 3.35
hop 1 outn 2 inn 2.65
hop 3 outp 4 inp -2.65
hop 3 outn 4 inn -3.35

# Stage 2 to 3 swaps the pair, so s2n steps down to metal 2 for the crossing.
set s2p_top [port_at 2 [dict get $port_x outp]]
set s2n_top [port_at 2 [dict get $port_x outn]]
vwire metal4 $s2p_top $edge -0.5 0.4
via3h $s2p_top -0.5
hwire metal3 -0.5 $s2p_top $s2n_top 0.4
via3h $s2n_top -0.5
vwire metal4 $s2n_top -0.5 [expr {-$edge}] 0.4
vwire metal4 $s2n_top $edge 0.5 0.4
via23 $s2n_top 0.5
hwire metal2 0.5 $s2p_top $s2n_top 0.4
vwire metal2 $s2p_top 0.5 [expr {-$edge + 0.5}] 0.4
via23 $s2p_top [expr {-$edge + 0.5}]
vwire metal4 $s2p_top [expr {-$edge + 0.5}] [expr {-$edge}] 0.4

# stage 4 to stage 1, straight
foreach net {outp outn} {
    set x [port_at 4 [dict get $port_x $net]]
    vwire metal4 $x [expr {-$edge}] $edge 0.4
}

# control lines in the channel
set pin_end [expr {$left - 0.5}]
set channel_lines {vctrl 5.0 inj 5.8 nbias -5.0 vss -5.8}
foreach {net y} $channel_lines { set line_ends($net) [list $pin_end $pin_end] }
proc extend {net x} {
    global line_ends
    lassign $line_ends($net) low high
    set line_ends($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}
foreach slice {1 2 3 4} {
    extend vctrl [drop $slice vctrl 5.0]
    extend nbias [drop $slice nbias -5.0]
}
extend inj [drop 1 g 5.8]
foreach slice {2 3 4} { extend vss [drop $slice g -5.8] }

# ------------------------------------------------------------------------------
# Supplies and band bits
# ------------------------------------------------------------------------------
# The slice bus leaves through the far edge of each slice. Lines above and
# below the ring meet in a strip on the left.
set bus_names {vss b0 b1 b2 b3 b4 b5 vdd}
set far [expr {$edge + $slice_height}]
for {set line 0} {$line < 8} {incr line} {
    set strip_x [expr {$left - 2.0 - 0.9 * $line}]
    set offset [expr {1.2 + 0.9 * $line}]
    set top_y [expr {$far + $offset}]
    set bottom_y [expr {-$far - $offset}]
    set local [lindex $bus_x $line]
    foreach slice {1 2} {
        set x [port_at $slice $local]
        vwire metal3 $x [expr {$far - 0.2}] $top_y 0.4
        via3 $x $top_y
    }
    foreach slice {3 4} {
        set x [port_at $slice $local]
        vwire metal3 $x [expr {-$far + 0.2}] $bottom_y 0.4
        via3 $x $bottom_y
    }
    hwire metal4 $top_y $strip_x [port_at 2 $local] 0.5
    hwire metal4 $bottom_y $strip_x [port_at 3 $local] 0.5
    vwire metal3 $strip_x $bottom_y $top_y 0.4
    via3 $strip_x $top_y
    via3 $strip_x $bottom_y
    set strip([lindex $bus_names $line]) $strip_x
}
set line_ends(vss) [list $strip(vss) [lindex $line_ends(vss) 1]]
foreach {net y} $channel_lines {
    lassign $line_ends($net) low high
    hwire metal3 $y $low $high 0.4
}

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------
proc pin {name layer x y} {
    box [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] \
        [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    label $name c $layer
    port make
}
foreach {net y} $channel_lines {
    if {$net ne "vss"} { pin $net metal3 [expr {$pin_end + 0.2}] $y }
}
foreach net $bus_names { pin $net metal3 $strip($net) 0 }
pin s1p metal3 0 3.35
pin s1n metal3 0 2.65
pin s3p metal3 0 -2.65
pin s3n metal3 0 -3.35
pin s2p metal3 [expr {($s2p_top + $s2n_top) / 2.0}] -0.5
pin s2n metal2 [expr {($s2p_top + $s2n_top) / 2.0}] 0.5
pin s4p metal4 [port_at 4 [dict get $port_x outp]] 0
pin s4n metal4 [port_at 4 [dict get $port_x outn]] 0

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
# Magic writes every cell into the working folder, so step into the output.
select top cell
set project [pwd]
cd $output
writeall force
gds write ring.gds
cd $project
