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
proc fingers {x y nf pitch strip_bottom strip_top rail_top} {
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
set tail_y 1.4
set pair_y 5.16
set pair_dx 1.5
set bias_y 9.79
set diode_y 12.26
set load_dx 3.395
set out_dx 4.0
set cell_top 13.495

set tail_pitch 0.79
set load_pitch 0.64

proc delay_cell {stage x} {
    global tail_y pair_y pair_dx bias_y diode_y load_dx out_dx tail_pitch load_pitch

    # Tail, sixteen 1 um fingers
    device nfet_01v8 tail_$stage $x $tail_y w 1 l 0.5 nf 16 botc 0 viagb 100
    fingers $x $tail_y 16 $tail_pitch -0.655 0.345 -1.015
    set bar_top [expr {$tail_y - 0.18 + 0.185}]

    # Input pair on the tail's ring
    # The pair's ring shares its bottom side with the tail's top side, which alone is contacted.
    foreach side {n p} sign {-1 1} {
        set xp [expr {$x + $sign * $pair_dx}]
        device nfet_01v8 pair_${side}_$stage $xp $pair_y w 4 l 0.15 nf 1 botc 0 gbc 0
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
        rect metal1 [expr {$xp - 0.145}] [expr {$pair_y + 2.005}] [expr {$xp + 0.145}] [expr {$pair_y + 2.54}]
        via1 $xp [expr {$pair_y + 2.35}]
        rect metal2 [expr {$xp - 0.185}] [expr {$pair_y + 2.19}] [expr {$xp + 0.185}] [expr {$pair_y + 3.04}]
        via2 $xp [expr {$pair_y + 2.855}]
    }

    # Symmetric loads
    foreach side {n p} sign {-1 1} {
        set xl [expr {$x + $sign * $load_dx}]
        set xo [expr {$x + $sign * $out_dx}]
        device pfet_01v8_lvt bias_${side}_$stage $xl $bias_y w 0.625 l 0.35 nf 8 botc 0 viagb 100
        fingers $xl $bias_y 8 $load_pitch -0.495 0.135 -0.855
        via2 $xo [expr {$bias_y - 0.18}]

        device pfet_01v8_lvt diode_${side}_$stage $xl $diode_y w 0.625 l 0.35 nf 8 botc 0 viagb 100
        fingers $xl $diode_y 8 $load_pitch -0.495 0.135 -0.855
        via2 $xo [expr {$diode_y - 0.18}]

        # diode gate bar down to its own drains
        rect metal1 [expr {$xl - 2.395}] [expr {$diode_y + 0.31}] [expr {$xl + 2.395}] [expr {$diode_y + 0.57}]
        set xg [expr {$xl - 1.6}]
        via1_flat $xg [expr {$diode_y + 0.44}]
        rect metal2 [expr {$xg - 0.16}] [expr {$diode_y - 0.365}] [expr {$xg + 0.16}] [expr {$diode_y + 0.57}]
    }
}

# BAND SLICE
# Caps at the bottom (top plates joined in metal4 down to the pins), switches, band straps, hold
# pfets, then the hold resistors. Each side is a column of half the slice's width. Bottom plates
# leave the caps in metal2, because metal3 must keep 1.2 um from a bottom plate and 1.34 um from
# an unrelated MIM.
set slice_width 16.0
set slice_base 16.1

proc slice_side {xc top_plate} {
    global slice_base
    set b $slice_base

    # caps
    foreach bit {4 2 1} w {4.88 3.41 2.37} cy {3.64 9.385 14.875} riser {6.6 5.15 4.2} {
        set half [expr {($w + 1.86) / 2.0}]
        device cap_mim_m3_1 cap${bit}_$top_plate [expr {$xc + 0.3 + $half}] $cy w $w l $w
        set riser_x($bit) [expr {$xc + $riser}]
        via2 $riser_x($bit) $cy
        set riser_y($bit) $cy
    }
    rect metal4 [expr {$xc + 0.8}] 0 [expr {$xc + 1.6}] 15.6
    pin $top_plate metal4 [expr {$xc + 0.8}] 0 [expr {$xc + 1.6}] 0.6

    # switches on the vss rail, gates up to their band strap
    foreach bit {1 2 4} w {1.57 3.15 6.3} x {1.2 3.5 5.8} jog {1.5 2.3 3.1} strap {8.8 9.5 10.2} {
        set jog [expr {$b + $jog}]
        set strap [expr {$b + $strap}]
        set xs [expr {$xc + $x}]
        set ys [expr {$b + ($w + 1.79) / 2.0}]
        device nfet_01v8 sw${bit}_$top_plate $xs $ys w $w l 0.15 nf 1 botc 0 viagb 100
        rect metal1 [expr {$xs - 0.335}] [expr {$b + 0.15}] [expr {$xs - 0.105}] [expr {$ys - $w / 2.0 - 0.155}]
        set xd [expr {$xs + 0.22}]
        via1 $xd $jog
        rect metal2 [expr {$xd - 0.185}] [expr {$jog - 0.185}] [expr {$riser_x($bit) + 0.185}] [expr {$jog + 0.185}]
        rect metal2 [expr {$riser_x($bit) - 0.185}] $riser_y($bit) [expr {$riser_x($bit) + 0.185}] [expr {$jog + 0.185}]
        via2 $riser_x($bit) $jog
        set riser_y($bit) $jog
        rect metal1 [expr {$xs - 0.145}] [expr {$ys + $w / 2.0}] [expr {$xs + 0.145}] [expr {$b + 11.8}]
        via1 $xs $strap
        set gate_x($bit) $xs
    }

    # hold pfets under the vdd rail, gates down to the same straps
    foreach bit {1 2 4} {
        set xh $gate_x($bit)
        device pfet_01v8 hold${bit}_$top_plate $xh [expr {$b + 12.03}] w 0.42 l 0.15 nf 1 topc 0 botc 1 viagt 100
        rect metal1 [expr {$xh - 0.335}] [expr {$b + 12.4}] [expr {$xh - 0.105}] [expr {$b + 12.85}]
        via1 [expr {$xh + 0.22}] [expr {$b + 12.2}]
        set drain_x($bit) [expr {$xh + 0.22}]
    }

    # hold resistors: 1C on four segments, 2C on two, 4C on one
    set xa [expr {$xc + 4.0}]
    set ya [expr {$b + 31.18}]
    device res_xhigh_po_0p35 hold_r_$top_plate $xa $ya l 29.25 nx 7
    for {set j 0} {$j < 7} {incr j} { set seg($j) [expr {$xa + ($j - 3) * 0.83}] }
    foreach {a b_seg y} {0 1 16.47 2 3 16.47 4 5 16.47 1 2 -16.48} {
        set y [expr {$ya + $y}]
        rect metal1 [expr {$seg($a) - 0.125}] [expr {$y - 0.15}] [expr {$seg($b_seg) + 0.125}] [expr {$y + 0.15}]
    }

    # resistor ends to the risers, which go on in metal3
    foreach bit {1 2 4} j {0 4 6} y {-14.98 -15.58 -16.18} {
        set y [expr {$ya + $y}]
        via1 $seg($j) $y
        via2 $riser_x($bit) $y
        rect metal2 [expr {min($seg($j), $riser_x($bit)) - 0.185}] [expr {$y - 0.185}] [expr {max($seg($j), $riser_x($bit)) + 0.185}] [expr {$y + 0.185}]
        rect metal3 [expr {$riser_x($bit) - 0.2}] [expr {$riser_y($bit) - 0.185}] [expr {$riser_x($bit) + 0.2}] [expr {$y + 0.185}]
    }

    # resistor ends to the hold drains
    set y0 [expr {$b + 12.2}]
    set y1 [expr {$b + 13.35}]
    set y2 [expr {$b + 14.05}]
    set yv [expr {$ya - 16.28}]
    via1 $seg(3) $yv
    rect metal2 [expr {$seg(3) - 0.15}] [expr {$y2 - 0.15}] [expr {$seg(3) + 0.15}] [expr {$yv + 0.16}]
    rect metal2 [expr {$drain_x(1) - 0.15}] [expr {$y2 - 0.15}] [expr {$seg(3) + 0.15}] [expr {$y2 + 0.15}]
    rect metal2 [expr {$drain_x(1) - 0.15}] [expr {$y0 - 0.16}] [expr {$drain_x(1) + 0.15}] [expr {$y2 + 0.15}]
    via1 $seg(5) $yv
    rect metal2 [expr {$seg(5) - 0.15}] [expr {$y1 - 0.15}] [expr {$seg(5) + 0.15}] [expr {$yv + 0.16}]
    rect metal2 [expr {$drain_x(2) - 0.15}] [expr {$y1 - 0.15}] [expr {$seg(5) + 0.15}] [expr {$y1 + 0.15}]
    rect metal2 [expr {$drain_x(2) - 0.15}] [expr {$y0 - 0.16}] [expr {$drain_x(2) + 0.15}] [expr {$y1 + 0.15}]
    set yt [expr {$ya + 16.22}]
    via1 $seg(6) $yt
    set xr [expr {$xc + 7.6}]
    rect metal2 [expr {$seg(6) - 0.15}] [expr {$yt - 0.16}] [expr {$xr + 0.15}] [expr {$yt + 0.16}]
    rect metal2 [expr {$xr - 0.15}] [expr {$y0 - 0.16}] [expr {$xr + 0.15}] [expr {$yt + 0.16}]
    rect metal2 [expr {$drain_x(4) - 0.15}] [expr {$y0 - 0.16}] [expr {$xr + 0.15}] [expr {$y0 + 0.16}]
}

proc draw_band_slice {} {
    global slice_width slice_base
    set b $slice_base
    load band_slice -silent
    slice_side 0 outn
    slice_side [expr {$slice_width / 2.0}] outp

    # straps across the slice
    rect metal1 0 [expr {$b + 0.15}] $slice_width [expr {$b + 0.38}]
    pin vss metal1 0 [expr {$b + 0.15}] 0.4 [expr {$b + 0.38}]
    foreach net {band0 band1 band2} y {8.8 9.5 10.2} {
        set y [expr {$b + $y}]
        rect metal2 0 [expr {$y - 0.15}] $slice_width [expr {$y + 0.15}]
        pin $net metal2 0 [expr {$y - 0.15}] 0.4 [expr {$y + 0.15}]
    }
    rect metal1 0 [expr {$b + 12.78}] $slice_width [expr {$b + 13.01}]
    pin vdd metal1 0 [expr {$b + 12.78}] 0.4 [expr {$b + 13.01}]
    rect nwell 0 [expr {$b + 10.9}] $slice_width [expr {$b + 13.16}]
}

# SLICE PINS
# Each pin as {layer x1 y1 x2 y2} relative to the slice's lower-left corner.
proc slice_pins {} {
    load band_slice
    select top cell
    lassign [box values] bx1 by1 bx2 by2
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
draw_band_slice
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
set vss_rail [list [expr {$tail_y - 1.245}] [expr {$tail_y - 1.015}]]
set vbn_line [list [expr {$tail_y + 0.505}] [expr {$tail_y + 0.735}]]
set vbp_line [list [expr {$bias_y + 0.34}] [expr {$bias_y + 0.57}]]
set vdd_rails [list [list [expr {$bias_y - 1.085}] [expr {$bias_y - 0.855}]] \
                    [list [expr {$diode_y - 1.085}] [expr {$diode_y - 0.855}]]]
rect metal1 $row_left [lindex $vss_rail 0] $row_right [lindex $vss_rail 1]
rect metal1 [expr {$row_left + 1.0}] [lindex $vbn_line 0] [expr {$row_right - 1.0}] [lindex $vbn_line 1]
rect metal1 [expr {$row_left + 1.0}] [lindex $vbp_line 0] [expr {$row_right - 1.0}] [lindex $vbp_line 1]
foreach rail $vdd_rails {
    rect metal1 $row_left [lindex $rail 0] $row_right [lindex $rail 1]
}
rect nwell [expr {$stage_x(0) - 7.0}] [expr {$bias_y - 1.235}] [expr {$stage_x(2) + 7.0}] [expr {$diode_y + 1.235}]

# RING NODES
# One metal2 track per node above the stages, every track as long as the longest, so every
# node carries the same wire.
set nodes {}
foreach stage {0 1 2 3 4} {
    set next [expr {($stage + 1) % 5}]
    set to_inp [expr {$stage_x($next) - $pair_dx}]
    set to_inn [expr {$stage_x($next) + $pair_dx}]
    if {$stage == 4} { lassign [list $to_inn $to_inp] to_inp to_inn }
    lappend nodes [list outp$stage [expr {$stage_x($stage) + $out_dx}] $to_inp]
    lappend nodes [list outn$stage [expr {$stage_x($stage) - $out_dx}] $to_inn]
}
set span 0
foreach node $nodes {
    lassign $node net from to
    set span [expr {max($span, abs($to - $from))}]
}

# Tracks are stacked in phase order, so neighbours are 36 degrees apart and never a stage's
# two outputs.
set phase_order {outp0 outp1 outp2 outp3 outp4 outn0 outn1 outn2 outn3 outn4}
set track_y0 [expr {$cell_top + 0.8}]
set track_pitch 0.8
set slice_y [expr {$track_y0 + 10 * $track_pitch + 1.4}]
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
    via2_track $from $y
    via2_track $to $y

    # input line down to the pair's gate
    rect metal3 [expr {$to - 0.185}] [expr {$pair_y + 2.67}] [expr {$to + 0.185}] [expr {$y + 0.17}]
}

# BAND SLICES
# Each output line runs up past the tracks and jogs to its slice's pin below the slice.
foreach stage {0 1 2 3 4} {
    set sx [expr {$stage_x($stage) - $slice_w / 2.0}]
    box values $sx $slice_y $sx $slice_y
    getcell band_slice
    foreach net {outp outn} sign {1 -1} jog {1.2 0.6} {
        lassign [dict get $pins $net] layer x1 y1 x2 y2
        set xo [expr {$stage_x($stage) + $sign * $out_dx}]
        set xp [expr {$sx + ($x1 + $x2) / 2.0}]
        set yj [expr {$slice_y - $jog}]
        set yp [expr {$slice_y + ($y1 + $y2) / 2.0}]
        rect metal3 [expr {$xo - 0.185}] [expr {$pair_y + 1.115}] [expr {$xo + 0.185}] [expr {$yj + 0.185}]
        if {$layer eq "metal3"} {
            rect metal3 [expr {min($xo, $xp) - 0.185}] [expr {$yj - 0.185}] [expr {max($xo, $xp) + 0.185}] [expr {$yj + 0.185}]
            rect metal3 [expr {$xp - 0.185}] [expr {$yj - 0.185}] [expr {$xp + 0.185}] $yp
        } elseif {$layer eq "metal4"} {
            via3 $xo $yj
            rect metal4 [expr {min($xo, $xp) - 0.2}] [expr {$yj - 0.2}] [expr {max($xo, $xp) + 0.2}] [expr {$yj + 0.2}]
            rect metal4 [expr {$xp - 0.2}] [expr {$yj - 0.2}] [expr {$xp + 0.2}] $yp
        } else {
            error "band_slice pin $net on $layer, not on metal3 or metal4"
        }
    }
}

# SLICE STRAPS
# Straps run through every slice; they are drawn again across the row so gaps between slices
# (a slice narrower than a stage) are closed too.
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

riser [expr {$row_left + 0.6}] [list $vss_rail] $strap(vss)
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
