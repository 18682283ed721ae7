units microns
drc off

set out [lindex $argv end]

# DRAWING HELPERS

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Contacts are painted as their metal overlap, so the cut sits in the middle.
proc via1 {x y} { rect via1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}] }
proc via1_flat {x y} { rect via1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}] }
proc via2 {x y} { rect via2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}] }
proc via2_track {x y} { rect via2 [expr {$x - 0.185}] [expr {$y - 0.17}] [expr {$x + 0.185}] [expr {$y + 0.17}] }
proc via3 {x y} { rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }

proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# A generated device, moved so that its own origin (the middle of its box) lands on x y.
proc device {kind name x y args} {
    box values $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2.0}]
    set dy [expr {$y - ($y1 + $y2) / 2.0}]
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
    select clear
}

# Sources down to the guard ring's bottom metal, drains up to a metal2 bar through via1.
proc fingers {x y nf pitch strip_bottom rail_top} {
    set first [expr {$x - $nf * $pitch / 2.0}]
    set via_y [expr {$y - 0.18}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$first + $i * $pitch}]
        if {$i % 2 == 0} {
            rect metal1 [expr {$xs - 0.115}] [expr {$y + $rail_top - 0.05}] [expr {$xs + 0.115}] [expr {$y + $strip_bottom}]
        } else {
            via1 $xs $via_y
        }
    }
    rect metal2 [expr {$first + $pitch - 0.13}] [expr {$via_y - 0.185}] [expr {$first + ($nf - 1) * $pitch + 0.13}] [expr {$via_y + 0.185}]
}

# DELAY CELL GEOMETRY
# Tail at the bottom, the pair on the tail's guard ring, bias loads then diode loads above.
# Finger widths as drawn; every height below follows from them. The pair's source and drain vias
# sit 1.8 below and 1.3 above its middle, so pair_w must stay 4 or more.
set tail_w 1.3
set pair_w 5.2
set load_w 0.81
set tail_half [expr {$tail_w / 2.0}]
set pair_half [expr {$pair_w / 2.0}]
set load_half [expr {$load_w / 2.0}]
set tail_y [expr {0.9 + $tail_half}]
set pair_y [expr {$tail_y + $tail_half + 1.26 + $pair_half}]
set bias_y [expr {$pair_y + $pair_half + 2.315 + $load_half}]
set diode_y [expr {$bias_y + 1.84 + 2 * $load_half}]
set cell_top [expr {$diode_y + 0.92 + $load_half}]
set pair_dx 1.5
set load_dx 3.395
set out_dx 4.0

set tail_pitch 0.79
set load_pitch 0.64

proc delay_cell {stage x} {
    global tail_y pair_y pair_dx bias_y diode_y load_dx out_dx tail_pitch load_pitch
    global tail_w pair_w load_w tail_half pair_half load_half

    # Tail, sixteen fingers
    device nfet_01v8 tail_$stage $x $tail_y w $tail_w l 0.5 nf 16 botc 0 viagb 100
    fingers $x $tail_y 16 $tail_pitch [expr {-0.155 - $tail_half}] [expr {-0.515 - $tail_half}]
    set bar_top [expr {$tail_y - 0.18 + 0.185}]

    # Input pair on the tail's ring
    # The pair's ring shares its bottom side with the tail's top side, which alone is contacted.
    foreach side {n p} sign {1 -1} {
        set xp [expr {$x + $sign * $pair_dx}]
        device nfet_01v8 pair_${side}_$stage $xp $pair_y w $pair_w l 0.15 nf 1 botc 0 gbc 0
        set xs [expr {$xp - $sign * 0.22}]
        set xd [expr {$xp + $sign * 0.22}]
        set xo [expr {$x + $sign * $out_dx}]

        # source to the tail's drain bar
        via1 $xs [expr {$pair_y - 1.8}]
        rect metal2 [expr {$xs - 0.15}] [expr {$tail_y - 0.3}] [expr {$xs + 0.15}] [expr {$pair_y - 1.64}]

        # drain to the output line
        set yd [expr {$pair_y + 1.3}]
        via1 $xd $yd
        rect metal2 [expr {min($xo, $xd) - 0.185}] [expr {$yd - 0.185}] [expr {max($xo, $xd) + 0.185}] [expr {$yd + 0.185}]
        via2 $xo $yd

        # gate up to the input line
        set yg [expr {$pair_y + $pair_half}]
        rect metal1 [expr {$xp - 0.145}] [expr {$yg + 0.005}] [expr {$xp + 0.145}] [expr {$yg + 0.54}]
        via1 $xp [expr {$yg + 0.35}]
        rect metal2 [expr {$xp - 0.185}] [expr {$yg + 0.19}] [expr {$xp + 0.185}] [expr {$yg + 1.04}]
        via2 $xp [expr {$yg + 0.855}]
    }

    # Symmetric loads
    foreach side {n p} sign {1 -1} {
        set xl [expr {$x + $sign * $load_dx}]
        set xo [expr {$x + $sign * $out_dx}]
        device pfet_01v8_lvt bias_${side}_$stage $xl $bias_y w $load_w l 0.35 nf 8 botc 0 viagb 100
        fingers $xl $bias_y 8 $load_pitch [expr {-0.18 - $load_half}] [expr {-0.54 - $load_half}]
        via2 $xo [expr {$bias_y - 0.18}]

        device pfet_01v8_lvt diode_${side}_$stage $xl $diode_y w $load_w l 0.35 nf 8 botc 0 viagb 100
        fingers $xl $diode_y 8 $load_pitch [expr {-0.18 - $load_half}] [expr {-0.54 - $load_half}]
        via2 $xo [expr {$diode_y - 0.18}]

        # diode gate bar down to its own drains
        set yb [expr {$diode_y + $load_half}]
        rect metal1 [expr {$xl - 2.395}] [expr {$yb - 0.005}] [expr {$xl + 2.395}] [expr {$yb + 0.255}]
        set xg [expr {$xl - 1.6}]
        via1_flat $xg [expr {$yb + 0.125}]
        rect metal2 [expr {$xg - 0.16}] [expr {$diode_y - 0.365}] [expr {$xg + 0.16}] [expr {$yb + 0.255}]
    }
}

# BAND SLICE
# coordinates in um on the 5 nm grid
set band_width 14.6

proc band_units {value} {
    return [expr {int(round($value * 200.0))}]
}

proc band_rect {layer x1 y1 x2 y2} {
    box values [band_units $x1] [band_units $y1] [band_units $x2] [band_units $y2]
    paint $layer
}

# outp half on the left, mirrored about the centre line for outn
proc band_pair {layer x1 y1 x2 y2} {
    global band_width
    band_rect $layer $x1 $y1 $x2 $y2
    band_rect $layer [expr {$band_width - $x2}] $y1 [expr {$band_width - $x1}] $y2
}

proc band_via1 {x y} {
    band_pair via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    band_pair metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# kit device: generated once, then placed by its origin
proc band_generate {device args} {
    box values 0 0 0 0
    magic::gencell sky130::$device band_scratch {*}$args
    load band_slice
    set def [instance list celldef band_scratch]
    select cell band_scratch
    delete
    return $def
}

proc band_place {def name x y orient} {
    box values [band_units $x] [band_units $y] [band_units $x] [band_units $y]
    getcell $def $orient child 0 0
    identify $name
    select clear
}

proc band_place_pair {def name x y orient mirror} {
    global band_width
    band_place $def ${name}_p $x $y $orient
    band_place $def ${name}_n [expr {$band_width - $x}] $y $mirror
}

proc band_port {name index layer x1 y1 x2 y2} {
    box values [band_units $x1] [band_units $y1] [band_units $x2] [band_units $y2]
    label $name center $layer
    port make $index
}

proc draw_band_slice {} {
    global band_width
    set w $band_width

    cellname create band_slice
    load band_slice
    set snap_before [snap]
    snap internal

    # SECTIONS
    # name, resistor length, switch width, switch drain x, gate strap y. The resistor stands
    # straight above its switch's drain, and its hold end comes back down to the pfet on a metal1
    # line 0.51 right of it.
    set sections {
        4 12 6.3   1.36 2.38
        1 39 1.57  3.2  7.11
        2 22 3.15  5.0  5.53
    }
    set drain_top 9.0
    set pfet_y 1.2
    set res_bottom 10.35

    # outline 1.265 above the longest resistor's top, room for the guard ring
    set longest 0
    foreach {name length - - -} $sections { set longest [expr {max($longest, $length)}] }
    set h [expr {$res_bottom + 4.32 + round(($longest - 0.16) * 100.0) / 100.0 + 1.265}]
    set pfet [band_generate sky130_fd_pr__pfet_01v8 w 0.42 l 0.15 guard 0 topc 1 botc 0]

    # N-WELL AND VDD
    band_rect nwell 0 0 $w 1.8
    band_rect nsubdiff 0.18 0.19 [expr {$w - 0.18}] 0.53
    band_rect nsc 0.3 0.275 [expr {$w - 0.3}] 0.445
    band_rect locali 0 0.195 $w 0.525
    band_rect viali 0.3 0.275 [expr {$w - 0.3}] 0.445
    band_rect metal1 0 0.1 $w 0.62

    # SUBSTRATE TAPS AND GUARD RING
    band_rect psubdiff 0.14 9.3 [expr {$w - 0.14}] 9.71
    band_rect psc 0.26 9.42 [expr {$w - 0.26}] 9.59
    band_rect locali 0 9.34 $w 9.67
    # 0.14 inside the outline, so the implant stays within it and abutted taps keep their spacing
    band_pair psubdiff 0.14 9.3 0.55 [expr {$h - 0.14}]
    band_pair psc 0.26 9.42 0.43 [expr {$h - 0.26}]
    band_pair locali 0 9.34 0.51 [expr {$h - 0.18}]
    band_rect psubdiff 0.14 [expr {$h - 0.55}] [expr {$w - 0.14}] [expr {$h - 0.14}]
    band_rect psc 0.26 [expr {$h - 0.43}] [expr {$w - 0.26}] [expr {$h - 0.26}]
    band_rect locali 0 [expr {$h - 0.51}] $w [expr {$h - 0.18}]

    # STRAPS
    band_rect metal2 0 9.25 $w 9.75
    foreach y {7.11 5.53 2.38} {
        band_rect metal2 0 [expr {$y - 0.2}] $w [expr {$y + 0.2}]
    }

    foreach {name length width drain strap} $sections {
        set source [expr {$drain - 0.44}]
        set gate_x [expr {$drain - 0.22}]
        set pfet_drain [expr {$gate_x + 0.53}]
        set hold [expr {$pfet_drain + 0.2}]

        # SWITCH
        # top-aligned so every drain meets its resistor, gate contact below on the strap
        set def [band_generate sky130_fd_pr__nfet_01v8 w $width l 0.15 guard 0 topc 0 botc 1]
        set origin_y [expr {$drain_top - $width / 2.0 - 0.155}]
        band_place_pair $def xsw$name $gate_x $origin_y 0 0
        set pad_top [expr {$drain_top - $width - 0.16}]
        band_pair metal1 [expr {$gate_x - 0.145}] [expr {$pad_top - 0.32}] [expr {$gate_x + 0.145}] $pad_top
        band_pair via1 [expr {$gate_x - 0.13}] [expr {$strap - 0.13}] [expr {$gate_x + 0.13}] [expr {$strap + 0.13}]

        # source to the tap row and the vss strap
        band_pair metal1 [expr {$source - 0.115}] [expr {$drain_top - 0.1}] [expr {$source + 0.115}] 9.66
        band_pair metal1 [expr {$source - 0.5}] 9.34 [expr {$source + 0.13}] 9.66
        band_pair viali [expr {$source - 0.085}] 9.42 [expr {$source + 0.085}] 9.59
        band_pair via1 [expr {$source - 0.43}] 9.37 [expr {$source - 0.17}] 9.63

        # HOLD PFET
        # gate contact under the switch's gate, source down to vdd, drain across to the hold line
        band_place_pair $pfet xhold$name [expr {$pfet_drain - 0.18}] $pfet_y 270 90
        band_pair metal1 [expr {$pfet_drain - 0.115}] 0.55 [expr {$pfet_drain + 0.115}] 0.95
        band_pair metal1 [expr {$gate_x - 0.115}] 1.1 [expr {$gate_x + 0.115}] [expr {$pad_top - 0.3}]
        band_pair metal1 [expr {$pfet_drain - 0.115}] 1.4 [expr {$hold + 0.115}] 1.83

        # RESISTOR
        set def [band_generate sky130_fd_pr__res_xhigh_po_0p35 l $length nx 1 guard 0]
        set half [expr {round(($length - 0.16) * 100.0) / 200.0}]
        set centre_y [expr {$res_bottom + 2.16 + $half}]
        set res_top [expr {$centre_y + $half + 2.16}]
        band_place_pair $def xhold${name}_r $drain $centre_y 0 0

        # switch node: drain up to the resistor's bottom head
        band_pair metal1 [expr {$drain - 0.115}] [expr {$drain_top - 0.1}] [expr {$drain + 0.115}] 10.6

        # hold node: top head across to the hold line, down to the pfet
        band_pair metal1 [expr {$drain - 0.125}] [expr {$res_top - 0.35}] [expr {$hold + 0.115}] [expr {$res_top - 0.03}]
        band_pair metal1 [expr {$hold - 0.115}] 1.6 [expr {$hold + 0.115}] [expr {$res_top - 0.03}]
    }

    # MIM CAPACITORS
    # 4C over the switches, turned so that its bottom-plate strip runs along its lower edge. 2C and
    # 1C above it keep their strips at the slice's outer edge, so one metal4 spine joins the three
    # top plates and the outp and outn spines run side by side only below 4C.
    set cap4 [band_generate sky130_fd_pr__cap_mim_m3_1 w 4.88 l 4.88]
    set cap2 [band_generate sky130_fd_pr__cap_mim_m3_1 w 3.41 l 3.41]
    set cap1 [band_generate sky130_fd_pr__cap_mim_m3_1 w 2.37 l 2.37]
    band_place_pair $cap4 xcap4 3.24 7.07 90 90
    band_place_pair $cap2 xcap2 2.935 13.485 h 0
    band_place_pair $cap1 xcap1 2.415 17.915 h 0

    # 4C bottom plate: drain, via1, metal2, via2 between the band straps
    band_via1 1.36 4.0
    band_pair metal2 1.16 3.84 1.56 4.56
    band_pair via2 1.22 4.22 1.5 4.5

    # 2C and 1C bottom plates: metal2 from the resistor's head out to the strip
    band_pair metal1 4.37 10.84 5.0 11.16
    band_via1 4.5 11.0
    band_pair metal2 0.7 10.84 4.7 11.16
    band_pair metal2 0.7 10.84 1.1 12.4
    band_pair via2 0.76 12.06 1.04 12.34
    band_pair metal1 2.57 11.54 3.2 11.86
    band_via1 2.7 11.7
    band_pair metal2 1.3 11.5 2.9 11.9
    band_pair metal2 1.3 11.5 1.7 17.4
    band_pair via2 1.36 17.06 1.64 17.34

    # ring node: a spine through the top plates, a tab from 4C to the pin at the bottom edge
    band_pair metal4 2.9 7.55 3.4 18.2
    band_pair metal4 5.28 7.55 6.42 8.05
    band_pair metal4 6.12 0 6.42 8.05

    # PORTS
    band_port outp 1 metal4 6.12 0 6.42 1.2
    band_port outn 2 metal4 [expr {$w - 6.42}] 0 [expr {$w - 6.12}] 1.2
    band_port band0 3 metal2 0 6.91 $w 7.31
    band_port band1 4 metal2 0 5.33 $w 5.73
    band_port band2 5 metal2 0 2.18 $w 2.58
    band_port vdd 6 metal1 0 0.1 $w 0.62
    band_port vss 7 metal2 0 9.25 $w 9.75

    property FIXED_BBOX "0 0 [band_units $w] [band_units $h]"
    select top cell
    snap $snap_before
}

# SLICE PINS
# Each pin as {layer x1 y1 x2 y2} relative to the slice's lower-left corner.
proc slice_pins {} {
    load band_slice
    lassign [property FIXED_BBOX] bx1 by1 bx2 by2
    set pins [dict create bbox [list 0 0 [expr {$bx2 - $bx1}] [expr {$by2 - $by1}]]]
    foreach net {outp outn band0 band1 band2 vdd vss} {
        findlabel $net
        lassign [box values] x1 y1 x2 y2
        select area
        set layer ""
        foreach entry [lindex [what -list] 1] {
            if {[lindex $entry 0] eq $net} { set layer [lindex $entry 1] }
        }
        select clear
        dict set pins $net [list $layer [expr {$x1 - $bx1}] [expr {$y1 - $by1}] [expr {$x2 - $bx1}] [expr {$y2 - $by1}]]
    }
    return $pins
}

# FLOORPLAN
# The ring is folded (stages 0 4 1 3 2 from the left), so no ring node spans more than two
# pitches and the last stage needs no wire back across the row.
# The slice is drawn in internal units (5 nm).
units internal
draw_band_slice
units microns
set pins [slice_pins]
lassign [dict get $pins bbox] - - slice_w slice_h
set pitch [expr {max(14.6, $slice_w)}]
set order {0 4 1 3 2}
foreach stage {0 1 2 3 4} {
    set stage_x($stage) [expr {([lsearch $order $stage] + 0.5) * $pitch}]
}
set row_left -2.0
set row_right [expr {5 * $pitch + 2.0}]

load vco -silent

# RING STAGES
foreach stage {0 1 2 3 4} {
    delay_cell $stage $stage_x($stage)
}

# BIAS AND SUPPLY LINES
set vss_rail [list [expr {$tail_y - 0.745 - $tail_half}] [expr {$tail_y - 0.515 - $tail_half}]]
set vbn_line [list [expr {$tail_y + 0.005 + $tail_half}] [expr {$tail_y + 0.235 + $tail_half}]]
set vbp_line [list [expr {$bias_y + 0.025 + $load_half}] [expr {$bias_y + 0.255 + $load_half}]]
set vdd_rails {}
foreach y [list $bias_y $diode_y] {
    lappend vdd_rails [list [expr {$y - 0.77 - $load_half}] [expr {$y - 0.54 - $load_half}]]
}
rect metal1 $row_left [lindex $vss_rail 0] $row_right [lindex $vss_rail 1]
rect metal1 [expr {$row_left + 1.0}] [lindex $vbn_line 0] [expr {$row_right - 1.0}] [lindex $vbn_line 1]
rect metal1 [expr {$row_left + 1.0}] [lindex $vbp_line 0] [expr {$row_right - 1.0}] [lindex $vbp_line 1]
foreach rail $vdd_rails {
    rect metal1 $row_left [lindex $rail 0] $row_right [lindex $rail 1]
}
rect nwell [expr {$stage_x(0) - 7.0}] [expr {$bias_y - 0.92 - $load_half}] [expr {$stage_x(2) + 7.0}] [expr {$cell_top}]

# RING NODES
# One metal2 track per node above the stages, every track as long as the longest, so every
# node carries the same wire.
set nodes {}
foreach stage {0 1 2 3 4} {
    set next [expr {($stage + 1) % 5}]
    set to_inp [expr {$stage_x($next) + $pair_dx}]
    set to_inn [expr {$stage_x($next) - $pair_dx}]
    if {$stage == 4} { lassign [list $to_inn $to_inp] to_inp to_inn }
    lappend nodes [list outp$stage [expr {$stage_x($stage) - $out_dx}] $to_inp]
    lappend nodes [list outn$stage [expr {$stage_x($stage) + $out_dx}] $to_inn]
}
set span 0
foreach node $nodes {
    lassign $node net from to
    set span [expr {max($span, abs($to - $from))}]
}

# Tracks are stacked in phase order, so neighbours are 36 degrees apart and never a stage's
# two outputs. A grounded track at each edge of the stack gives outp0 and outn4 a second
# neighbour, as every other track has.
set phase_order {outp0 outp1 outp2 outp3 outp4 outn0 outn1 outn2 outn3 outn4}
set track_pitch 0.8
set track_y0 [expr {$cell_top + 0.8 + $track_pitch}]
set slice_y [expr {$track_y0 + 11 * $track_pitch + 1.4}]
foreach node $nodes {
    lassign $node net from to
    set y [expr {$track_y0 + [lsearch $phase_order $net] * $track_pitch}]
    set x1 [expr {min($from, $to) - 0.185}]
    set x2 [expr {$x1 + $span + 0.37}]
    if {$x2 > $row_right - 1.0} {
        set x2 [expr {max($from, $to) + 0.185}]
        set x1 [expr {$x2 - $span - 0.37}]
    }
    rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    pin $net metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    set track_end($net) $x2
    via2_track $from $y
    via2_track $to $y

    # input line down to the pair's gate
    rect metal3 [expr {$to - 0.185}] [expr {$pair_y + $pair_half + 0.67}] [expr {$to + 0.185}] [expr {$y + 0.17}]
}

# EDGE SHIELDS
# Each runs from the vss riser, where it takes its via2, to the end of the track it guards, so
# that it crosses no more output and input lines than it must.
set vss_riser_x [expr {$row_left + 0.6}]
foreach y [list [expr {$track_y0 - $track_pitch}] [expr {$track_y0 + 10 * $track_pitch}]] net {outp0 outn4} {
    rect metal2 [expr {$vss_riser_x - 0.185}] [expr {$y - 0.15}] [expr {$track_end($net) + 0.5}] [expr {$y + 0.15}]
    via2_track $vss_riser_x $y
}

# BAND SLICES
# Each output line runs up past the tracks and jogs to its slice's pin below the slice.
foreach stage {0 1 2 3 4} {
    set sx [expr {$stage_x($stage) - $slice_w / 2.0}]
    box values $sx $slice_y $sx $slice_y
    getcell band_slice child 0 0
    foreach net {outp outn} sign {-1 1} jog {2.0 1.2} {
        lassign [dict get $pins $net] layer x1 y1 x2 y2
        set xo [expr {$stage_x($stage) + $sign * $out_dx}]
        set xp [expr {$sx + ($x1 + $x2) / 2.0}]
        set yj [expr {$slice_y - $jog}]
        set yp [expr {$slice_y + ($y1 + $y2) / 2.0}]
        rect metal3 [expr {$xo - 0.185}] [expr {$pair_y + 1.115}] [expr {$xo + 0.185}] [expr {$yj + 0.185}]
        if {$layer ne "metal4"} {
            error "band_slice pin $net on $layer, not on metal4"
        }
        via3 $xo $yj
        rect metal4 [expr {min($xo, $xp) - 0.2}] [expr {$yj - 0.2}] [expr {max($xo, $xp) + 0.2}] [expr {$yj + 0.2}]
        rect metal4 [expr {$xp - 0.2}] [expr {$yj - 0.2}] [expr {$xp + 0.2}] $yp
    }
}

# SLICE STRAPS
# The straps are drawn again across the whole row, which closes the gaps between slices that
# are narrower than a stage and reaches the supply risers.
foreach net {band0 band1 band2 vdd vss} {
    lassign [dict get $pins $net] layer x1 y1 x2 y2
    rect $layer $row_left [expr {$slice_y + $y1}] $row_right [expr {$slice_y + $y2}]
    set strap($net) [list $layer [expr {$slice_y + $y1}] [expr {$slice_y + $y2}]]
}

# SUPPLY RISERS
# A metal3 riser at each end of the row joins the stages' rails to the slices' straps.
proc rail_tap {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via1 $x $y
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.785}]
    via2 $x [expr {$y + 0.6}]
}

proc strap_tap {x y layer} {
    switch $layer {
        metal1 {
            via2 $x [expr {$y - 0.6}]
            rect metal2 [expr {$x - 0.185}] [expr {$y - 0.785}] [expr {$x + 0.185}] [expr {$y + 0.185}]
            via1 $x $y
            rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
        metal2 {
            via2 $x $y
        }
        metal3 {}
        metal4 {
            via3 $x $y
            rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
}

proc riser {x rails strap} {
    lassign $strap layer y1 y2
    set top [expr {($y1 + $y2) / 2.0}]
    set bottom $top
    foreach rail $rails {
        set y [expr {([lindex $rail 0] + [lindex $rail 1]) / 2.0}]
        rail_tap $x $y
        set bottom [expr {min($bottom, $y + 0.6)}]
    }
    set top_end [expr {$layer eq "metal1" ? $top - 0.6 : $top}]
    rect metal3 [expr {$x - 0.185}] [expr {$bottom - 0.185}] [expr {$x + 0.185}] [expr {$top_end + 0.185}]
    strap_tap $x $top $layer
}

riser $vss_riser_x [list $vss_rail] $strap(vss)
riser [expr {$row_right - 0.6}] $vdd_rails $strap(vdd)

# PORTS
pin vss metal1 $row_left [lindex $vss_rail 0] [expr {$row_left + 0.4}] [lindex $vss_rail 1]
set rail [lindex $vdd_rails 0]
pin vdd metal1 [expr {$row_right - 0.4}] [lindex $rail 0] $row_right [lindex $rail 1]
pin vbn metal1 [expr {$row_left + 1.0}] [lindex $vbn_line 0] [expr {$row_left + 1.4}] [lindex $vbn_line 1]
pin vbp metal1 [expr {$row_left + 1.0}] [lindex $vbp_line 0] [expr {$row_left + 1.4}] [lindex $vbp_line 1]
foreach net {band0 band1 band2} {
    lassign $strap($net) layer y1 y2
    pin $net $layer [expr {$row_left + 1.0}] $y1 [expr {$row_left + 1.4}] $y2
}

gds write $out
quit -noprompt
