# ccarray: Magic Tcl procs that draw matched arrays of unit nfets on SKY130 from parameters.
#
# A unit is one nfet finger on its own diffusion island: source contact column on the left, drain on
# the right, both on metal1, and the gate poly brought out below the island to one poly contact on
# metal1. Units stand in rows at one pitch; below each row lies a channel of horizontal metal2 tracks,
# and below that a substrate tap bar. Metal1 drops join each terminal to its track, and vertical
# metal3 straps join the tracks of a net from channel to channel. A closed tap ring surrounds it all.
#
# Lengths are in um, and every one is computed from the parameters and the rules below. The rule
# values are those of Magic's sky130A.tech, which draws licon, mcon and poly contacts as the cut and
# via1 and via2 with their metal enclosure (the cut itself comes out in CIF).
# Only the nfet on the bare p substrate is drawn here; a pfet would need its nwell and an ntap ring.

namespace eval ccarray {
    variable grid              0.005 ;# x.1b: every vertex on the 5 nm grid
    variable diff_space        0.27  ;# difftap.3: diff or tap to diff or tap
    variable cont              0.17  ;# licon.1, mcon.1 (ct.1): licon and mcon cut
    variable cont_space        0.17  ;# licon.2: licon to licon
    variable mcon_space        0.19  ;# mcon.2 (ct.2): mcon to mcon
    variable diffc_gate_space  0.055 ;# licon.11: diffusion contact to gate
    variable diff_encl_cont    0.04  ;# licon.5a: diffusion around its contact
    variable diff_encl_cont_end 0.06 ;# licon.5c: the same, in one direction
    variable diff_over_gate    0.25  ;# poly.7: diffusion beyond the gate
    variable tap_encl_cont     0.12  ;# licon.7: tap around its contact, in one direction
    variable poly_space        0.21  ;# poly.2
    variable poly_endcap       0.13  ;# poly.8: poly beyond the diffusion
    variable poly_tap_space    0.055 ;# poly.5: poly to tap
    variable pc_diff_space     0.19  ;# licon.14: poly contact to diffusion
    variable poly_encl_pc      0.05  ;# licon.8: poly around its contact
    variable poly_encl_pc_end  0.08  ;# licon.8a: the same, in one direction
    variable li_space          0.17  ;# li.3
    variable li_encl_cont_end  0.08  ;# li.5: li around a licon, in one direction
    variable li_area           0.0561 ;# li.6: least li area
    variable m1_width          0.14  ;# met1.1
    variable m1_space          0.14  ;# met1.2
    variable m1_encl_mcon      0.03  ;# met1.4: metal1 around mcon
    variable m1_encl_mcon_end  0.06  ;# met1.5: the same, in one direction
    variable via1_size         0.26  ;# via.1a + 2 * via.4a: Magic's via1, cut and metal enclosure
    variable via1_encl_end     0.03  ;# via.5a - via.4a, met2.5 - met2.4: more metal, in one direction
    variable m2_width          0.14  ;# met2.1
    variable m2_space          0.14  ;# met2.2
    variable via2_size         0.28  ;# via2.1a + 2 * via2.4: Magic's via2, cut and metal2 enclosure
    variable via2_encl_end     0.045 ;# via2.4a - via2.4: more metal2, in one direction
    variable m3_encl_via2      0.025 ;# met3.4 beyond Magic's via2
    variable m3_width          0.3   ;# met3.1
    variable m3_space          0.3   ;# met3.2

    # Sizes that follow from the rules.
    # A source or drain strip holds one contact column between the gate and the island's edge.
    variable sd_w [expr {max($diffc_gate_space + $cont + $diff_encl_cont, $diff_over_gate)}]
    # Metal1 columns and drops are wide enough to land a via1.
    variable col_w [expr {max($cont + 2 * $m1_encl_mcon, $via1_size, $m1_width)}]
    # How far a contact column's metal1 reaches beyond the island's side.
    variable col_over [expr {max(0.0, $col_w / 2.0 - $diff_encl_cont - $cont / 2.0)}]
    # Below the island the gate poly holds its contact, clear of the diffusion.
    variable gate_ext [expr {max($pc_diff_space + $cont + $poly_encl_pc, $poly_endcap)}]
    # The li over the poly contact: wide enough for li.5, tall enough for li.6.
    variable pc_li_w [expr {$cont + 2 * $li_encl_cont_end}]
    variable pc_li_h [expr {max($cont, ceil($li_area / $pc_li_w / $grid - 1e-6) * $grid)}]
    # A track lands a via1 from below and a via2 from above.
    variable track_w [expr {max($m2_width, $via1_size, $via2_size)}]
    variable track_pitch [expr {$track_w + $m2_space}]
    # A strap lands on via2.
    variable strap_w [expr {max($m3_width, $via2_size + 2 * $m3_encl_via2)}]
    variable strap_pitch [expr {$strap_w + $m3_space}]
    # The tap ring and bars: one contact line with its tap enclosure, li and metal1 over it all.
    variable ring_w [expr {max($cont + 2 * $tap_encl_cont, $cont + 2 * $m1_encl_mcon_end)}]
    # Contact lines that meet are kept apart, so that each line's cuts are spaced by the rules.
    variable line_gap [expr {max($cont_space, $mcon_space)}]
}

# Round to the manufacturing grid.
proc ccarray::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# Paint layer over a box given by two corners in um.
proc ccarray::rect {layer x0 y0 x1 y1} {
    set x0 [snap $x0]; set y0 [snap $y0]; set x1 [snap $x1]; set y1 [snap $y1]
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "ccarray: empty $layer box ($x0 $y0 $x1 $y1)"
    }
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# A box of width w centred on x.
proc ccarray::vrect {layer x w y0 y1} {
    set x0 [snap [expr {$x - $w / 2.0}]]
    rect $layer $x0 $y0 [expr {$x0 + $w}] $y1
}

# A box of height h centred on y.
proc ccarray::hrect {layer x0 x1 y h} {
    set y0 [snap [expr {$y - $h / 2.0}]]
    rect $layer $x0 $y0 $x1 [expr {$y0 + $h}]
}

# The width of a unit's diffusion island, and the pitch of units in a row.
proc ccarray::unit_width {l} {
    variable sd_w
    return [snap [expr {2 * $sd_w + $l}]]
}

proc ccarray::unit_pitch {l} {
    variable diff_space
    variable m1_space
    variable col_over
    return [snap [expr {[unit_width $l] + max($diff_space, $m1_space + 2 * $col_over)}]]
}

# How far a unit's layers reach above the top of its island, as {layer reach}.
proc ccarray::unit_reach_top {} {
    variable poly_endcap
    variable li_encl_cont_end
    variable diff_encl_cont_end
    variable m1_encl_mcon_end
    return [list poly $poly_endcap \
                 li [expr {$li_encl_cont_end - $diff_encl_cont_end}] \
                 m1 [expr {$m1_encl_mcon_end - $diff_encl_cont_end}]]
}

# How far the outermost metal1 and li of a unit reach beyond the island's side.
proc ccarray::unit_reach_side {} {
    variable col_over
    variable diff_encl_cont
    return [list m1 $col_over li [expr {-$diff_encl_cont}]]
}

# The gap from a unit's island to a tap (bar or ring) above or beside it.
proc ccarray::tap_gap {side} {
    variable diff_space
    variable poly_tap_space
    variable li_space
    variable m1_space
    set reach [expr {$side eq "top" ? [unit_reach_top] : [unit_reach_side]}]
    set gap $diff_space
    foreach {layer over} $reach {
        switch $layer {
            poly { set gap [expr {max($gap, $over + $poly_tap_space)}] }
            li   { set gap [expr {max($gap, $over + $li_space)}] }
            m1   { set gap [expr {max($gap, $over + $m1_space)}] }
        }
    }
    return [snap $gap]
}

# One unit nfet, width w and length l, its island's lower left corner at (x, y): the island, the gate,
# source and drain contact columns on metal1, the gate's poly contact on metal1 below the island.
# Returns {s {x y} g {x y} d {x y}}: where each terminal's metal1 column is centred in x, and the
# lowest y it already covers, from which a drop may run down.
proc ccarray::unit {x y w l} {
    variable sd_w
    variable col_w
    variable cont
    variable diffc_gate_space
    variable diff_encl_cont_end
    variable li_encl_cont_end
    variable m1_encl_mcon_end
    variable gate_ext
    variable pc_diff_space
    variable pc_li_w
    variable pc_li_h
    variable poly_endcap

    set width [unit_width $l]
    set gate_x0 [snap [expr {$x + $sd_w}]]
    set gate_x1 [snap [expr {$gate_x0 + $l}]]
    set top [snap [expr {$y + $w}]]
    rect ndiff $x $y [expr {$x + $width}] $top
    # Poly over the island becomes the transistor; below it, room for the gate contact.
    rect poly $gate_x0 [expr {$y - $gate_ext}] $gate_x1 [expr {$top + $poly_endcap}]

    # Contact columns: licon, li, mcon and metal1 stacked, one on each side of the gate.
    set cy0 [snap [expr {$y + $diff_encl_cont_end}]]
    set cy1 [snap [expr {$top - $diff_encl_cont_end}]]
    set s_x [snap [expr {$gate_x0 - $diffc_gate_space - $cont / 2.0}]]
    set d_x [snap [expr {$gate_x1 + $diffc_gate_space + $cont / 2.0}]]
    foreach cx [list $s_x $d_x] {
        vrect ndc $cx $cont $cy0 $cy1
        vrect li $cx $cont [expr {$cy0 - $li_encl_cont_end}] [expr {$cy1 + $li_encl_cont_end}]
        vrect mcon $cx $cont $cy0 $cy1
        vrect m1 $cx $col_w [expr {$cy0 - $m1_encl_mcon_end}] [expr {$cy1 + $m1_encl_mcon_end}]
    }

    # The gate's contact: licon on the poly with mcon stacked on it, and li around for li.5 and li.6.
    set g_x [snap [expr {($gate_x0 + $gate_x1) / 2.0}]]
    set py1 [snap [expr {$y - $pc_diff_space}]]
    set py0 [snap [expr {$py1 - $cont}]]
    vrect pc $g_x $cont $py0 $py1
    vrect li $g_x $pc_li_w [expr {$py1 - $pc_li_h}] $py1
    vrect mcon $g_x $cont $py0 $py1
    vrect m1 $g_x $col_w $py0 [expr {$py1 + $m1_encl_mcon_end}]

    return [list s [list $s_x [snap [expr {$cy0 - $m1_encl_mcon_end}]]] \
                 g [list $g_x $py0] \
                 d [list $d_x [snap [expr {$cy0 - $m1_encl_mcon_end}]]]]
}

# A metal1 drop of column width at x, from y_top down to y_bottom.
proc ccarray::drop {x y_top y_bottom} {
    variable col_w
    vrect m1 $x $col_w $y_bottom $y_top
}

# A drop from a terminal {x y} down to a track at y_track, with its via1.
proc ccarray::drop_to_track {terminal y_track} {
    variable via1_size
    variable via1_encl_end
    lassign $terminal x y
    set via_y0 [snap [expr {$y_track - $via1_size / 2.0}]]
    if {$via_y0 + $via1_size > $y} {
        error "ccarray: a track at $y_track lies above the terminal it serves (at $x, $y)"
    }
    drop $x $y [expr {$via_y0 - $via1_encl_end}]
    vrect via1 $x $via1_size $via_y0 [expr {$via_y0 + $via1_size}]
}

# A dummy: a unit whose terminals all drop onto the tap bar below it, whose top is at y_bar.
proc ccarray::dummy {x y w l y_bar} {
    variable ring_w
    set terminals [unit $x $y $w $l]
    foreach {name terminal} $terminals {
        lassign $terminal tx ty
        drop $tx $ty [expr {$y_bar - $ring_w / 2.0}]
    }
    return $terminals
}

# A row from x, island bottoms at y: dummies at both ends, then one unit for each entry of devices.
# Returns one {device terminals} for each unit, device 0 for a dummy, from left to right.
proc ccarray::row {x y w l devices dummies y_bar} {
    set pitch [unit_pitch $l]
    set entries [concat [lrepeat $dummies 0] $devices [lrepeat $dummies 0]]
    set placed {}
    set n 0
    foreach device $entries {
        set ux [snap [expr {$x + $n * $pitch}]]
        if {$device == 0} {
            lappend placed [list 0 [dummy $ux $y $w $l $y_bar]]
        } else {
            lappend placed [list $device [unit $ux $y $w $l]]
        }
        incr n
    }
    return $placed
}

# The length of a row of n units.
proc ccarray::row_length {l n} {
    return [snap [expr {($n - 1) * [unit_pitch $l] + [unit_width $l]}]]
}

# A straight tap line over the box (x0, y0)-(x1, y1), running along its longer side: psubdiff, li and
# metal1 over all of it, and a contact line down its middle with mcon stacked on the licons.
# inset is how far the contact line stops short of the box's ends.
proc ccarray::tap_line {x0 y0 x1 y1 inset} {
    variable cont
    variable tap_encl_cont
    rect psubdiff $x0 $y0 $x1 $y1
    rect li $x0 $y0 $x1 $y1
    rect m1 $x0 $y0 $x1 $y1
    if {$x1 - $x0 > $y1 - $y0} {
        set cy [expr {($y0 + $y1) / 2.0}]
        set cx0 [expr {$x0 + $inset}]
        set cx1 [expr {$x1 - $inset}]
        hrect psc $cx0 $cx1 $cy $cont
        hrect mcon $cx0 $cx1 $cy $cont
    } else {
        set cx [expr {($x0 + $x1) / 2.0}]
        set cy0 [expr {$y0 + $inset}]
        set cy1 [expr {$y1 - $inset}]
        vrect psc $cx $cont $cy0 $cy1
        vrect mcon $cx $cont $cy0 $cy1
    }
}

# The inset of a horizontal line's contacts where it meets the ring's sides.
proc ccarray::bar_inset {} {
    variable ring_w
    variable cont
    variable line_gap
    return [expr {($ring_w + $cont) / 2.0 + $line_gap}]
}

# A closed substrate tap ring whose outer edge is the box (x0, y0)-(x1, y1).
proc ccarray::tap_ring {x0 y0 x1 y1} {
    variable ring_w
    variable tap_encl_cont
    tap_line $x0 $y0 [expr {$x0 + $ring_w}] $y1 $tap_encl_cont
    tap_line [expr {$x1 - $ring_w}] $y0 $x1 $y1 $tap_encl_cont
    tap_line $x0 $y0 $x1 [expr {$y0 + $ring_w}] [bar_inset]
    tap_line $x0 [expr {$y1 - $ring_w}] $x1 $y1 [bar_inset]
}

# A tap bar across the ring, from its outer left edge x0 to its outer right edge x1, bottom at y.
proc ccarray::tap_bar {x0 x1 y} {
    variable ring_w
    tap_line $x0 $y $x1 [expr {$y + $ring_w}] [bar_inset]
}

# The height of a channel of n tracks above a tap bar, up to the island bottoms of the row it serves:
# the lowest via1's metal1 clears the bar, and the gate contact clears the bar too.
proc ccarray::channel_height {n} {
    variable m1_space
    variable via1_size
    variable via1_encl_end
    variable track_w
    variable track_pitch
    variable m2_space
    variable gate_ext
    variable poly_tap_space
    variable pc_diff_space
    variable cont
    variable pc_li_h
    variable li_space
    set base [expr {$m1_space + max(0.0, $via1_size / 2.0 + $via1_encl_end - $track_w / 2.0)}]
    set tracks [expr {$base + $n * $track_pitch - $m2_space}]
    set poly [expr {$gate_ext + $poly_tap_space}]
    set li [expr {$pc_diff_space + $pc_li_h + $li_space}]
    return [snap [expr {max($tracks, $poly, $li)}]]
}

# The metal2 tracks of a channel from x0 to x1, above a tap bar whose top is at y: one for each net,
# the first lowest. Returns {net y} for each track's centre.
proc ccarray::channel {x0 x1 y nets} {
    variable m1_space
    variable via1_size
    variable via1_encl_end
    variable track_w
    variable track_pitch
    set base [snap [expr {$y + $m1_space + max(0.0, $via1_size / 2.0 + $via1_encl_end - $track_w / 2.0)}]]
    set tracks {}
    set n 0
    foreach net $nets {
        set ty0 [snap [expr {$base + $n * $track_pitch}]]
        rect m2 $x0 $ty0 $x1 [expr {$ty0 + $track_w}]
        lappend tracks $net [snap [expr {$ty0 + $track_w / 2.0}]]
        incr n
    }
    return $tracks
}

# A via2 from a track at y_track up to a strap centred on x.
proc ccarray::via2 {x y_track} {
    variable via2_size
    set y0 [snap [expr {$y_track - $via2_size / 2.0}]]
    vrect via2 $x $via2_size $y0 [expr {$y0 + $via2_size}]
}

# A metal3 strap centred on x from its lowest track at y_low up to y_top.
proc ccarray::strap {x y_low y_top} {
    variable strap_w
    variable via2_size
    variable m3_encl_via2
    vrect m3 $x $strap_w [expr {$y_low - $via2_size / 2.0 - $m3_encl_via2}] $y_top
}

# Label a port on metal over the box (x0, y0)-(x1, y1): its name, its index in the port order, its use.
proc ccarray::port_label {name index layer x0 y0 x1 y1 {use signal}} {
    set x0 [snap $x0]; set y0 [snap $y0]; set x1 [snap $x1]; set y1 [snap $y1]
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    select clear
    select area label
    port make $index
    port use $use
    port class inout
    select clear
}
