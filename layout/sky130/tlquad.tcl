# tlquad: the matched translinear loop quad, drawn in Magic from build/layout/tlquad_params.tcl.
#
# Run from build/layout (see the Makefile's layout target) with PARAMS, GDS_OUT and LEF_OUT set.
# The pattern's rows stand bottom to top, its entries left to right; unit (r, c) belongs to device
# pattern[r][c]. Each row has dummies_per_row_end dummies at each end, a channel of metal2 tracks
# below it and a tap bar below that; the ring's bottom side is the first row's bar. Metal3 straps over
# the dummy columns join each net's tracks and carry it out over the ring's top side, where its port
# is labelled. vsub is the ring, labelled on its metal1; the dummies' terminals drop onto the bars.
# The script checks Magic's full DRC rules and writes GDS and LEF; it exits non-zero on any error.

crashbackups stop

if {[catch {
    source [file join [file dirname [file normalize [info script]]] ccarray.tcl]
    foreach name {PARAMS GDS_OUT LEF_OUT} {
        if {![info exists ::env($name)]} { error "the environment gives no $name" }
    }
    source $::env(PARAMS)
    foreach name {unit_w unit_l dummies_per_row_end pattern} {
        if {![info exists $name]} { error "$::env(PARAMS) sets no $name" }
    }

    set cell tlquad
    # Metal3 beyond the ring's top side, where each signal port is labelled.
    set pin_len $ccarray::strap_w

    # Devices and ports: d, g, s of each device in turn, then the substrate.
    set devices [lsort -integer -unique [concat {*}$pattern]]
    set n_devices [lindex $devices end]
    for {set i 1} {$i <= $n_devices} {incr i} { lappend expected $i }
    if {$devices ne $expected} {
        error "the pattern's devices are $devices, not 1 to $n_devices"
    }
    set ports {}
    foreach device $devices { lappend ports d$device g$device s$device }
    lappend ports vsub

    set n_rows [llength $pattern]
    set n_cols [llength [lindex $pattern 0]]
    foreach row $pattern {
        if {[llength $row] != $n_cols} { error "the pattern's rows differ in length" }
    }
    if {$dummies_per_row_end < 1} {
        error "the straps run over the dummy columns: dummies_per_row_end must be at least 1"
    }

    # Each row's tracks, lowest first: the gates, whose metal1 starts below the island at the poly
    # contact and so must reach lower than the sources' and drains', then the sources, then the drains.
    set row_nets {}
    set n_tracks 0
    foreach row $pattern {
        set here [lsort -integer -unique $row]
        set nets {}
        foreach kind {g s d} { foreach device $here { lappend nets $kind$device } }
        lappend row_nets $nets
        set n_tracks [expr {max($n_tracks, [llength $nets])}]
    }

    # Sizes of the array.
    set ring_w $ccarray::ring_w
    set side_gap [ccarray::tap_gap side]
    set top_gap [ccarray::tap_gap top]
    set channel_h [ccarray::channel_height $n_tracks]
    set units_per_row [expr {$n_cols + 2 * $dummies_per_row_end}]
    set row_len [ccarray::row_length $unit_l $units_per_row]
    set row_pitch [ccarray::snap [expr {$ring_w + $channel_h + $unit_w + $top_gap}]]
    set x_array [ccarray::snap [expr {$ring_w + $side_gap}]]
    set x_ring [ccarray::snap [expr {$x_array + $row_len + $side_gap + $ring_w}]]
    set y_ring [ccarray::snap [expr {$n_rows * $row_pitch + $ring_w}]]
    set y_top [ccarray::snap [expr {$y_ring + $pin_len}]]

    cellname create $cell
    load $cell
    drc off

    # The ring, and a bar below every row but the first, which the ring's bottom side serves.
    ccarray::tap_ring 0 0 $x_ring $y_ring
    for {set r 1} {$r < $n_rows} {incr r} {
        ccarray::tap_bar 0 $x_ring [expr {$r * $row_pitch}]
    }

    # Rows, their channels, and the drops from each unit to its tracks.
    set tracks {}
    for {set r 0} {$r < $n_rows} {incr r} {
        set y_bar [ccarray::snap [expr {$r * $row_pitch + $ring_w}]]
        set y_row [ccarray::snap [expr {$y_bar + $channel_h}]]
        set here [ccarray::channel $x_array [expr {$x_array + $row_len}] $y_bar [lindex $row_nets $r]]
        lappend tracks $here
        set placed [ccarray::row $x_array $y_row $unit_w $unit_l [lindex $pattern $r] $dummies_per_row_end $y_bar]
        foreach entry $placed {
            lassign $entry device terminals
            if {$device == 0} { continue }
            foreach {kind terminal} $terminals {
                ccarray::drop_to_track $terminal [dict get $here $kind$device]
            }
        }
    }

    # Straps: the first half of the signal ports over the left dummies, the rest over the right ones,
    # spread evenly over each dummy column's width.
    set signals [lrange $ports 0 end-1]
    set half [expr {([llength $signals] + 1) / 2}]
    set dummy_len [ccarray::row_length $unit_l $dummies_per_row_end]
    set spans [list [list $x_array [lrange $signals 0 $half-1]] \
                    [list [expr {$x_array + $row_len - $dummy_len}] [lrange $signals $half end]]]
    set index 0
    foreach span $spans {
        lassign $span x0 nets
        set step [expr {$dummy_len / [llength $nets]}]
        if {$step < $ccarray::strap_pitch} {
            error "[llength $nets] straps do not fit over $dummy_len um of dummies"
        }
        set k 0
        foreach net $nets {
            set x [ccarray::snap [expr {$x0 + ($k + 0.5) * $step}]]
            set lows {}
            foreach here $tracks {
                if {[dict exists $here $net]} {
                    ccarray::via2 $x [dict get $here $net]
                    lappend lows [dict get $here $net]
                }
            }
            if {$lows eq {}} { error "no channel holds a track of $net" }
            ccarray::strap $x [tcl::mathfunc::min {*}$lows] $y_top
            set half_w [expr {$ccarray::strap_w / 2.0}]
            ccarray::port_label $net [expr {[lsearch -exact $ports $net] + 1}] m3 \
                [expr {$x - $half_w}] $y_ring [expr {$x + $half_w}] $y_top
            incr k
        }
    }
    # vsub: the ring's metal1, labelled along its bottom side.
    ccarray::port_label vsub [llength $ports] m1 0 0 $x_ring $ring_w ground

    # Magic's full rules.
    select top cell
    drc euclidean on
    drc style drc(full)
    drc check
    drc catchup
    drc count total
    set errors [drc list count total]
    if {$errors eq ""} { set errors 0 }
    if {$errors > 0} {
        units microns
        foreach {why boxes} [drc listall why] {
            puts stderr "DRC: [llength $boxes] of $why, the first at [lindex $boxes 0]"
        }
        error "$errors DRC errors in $cell"
    }
    puts "tlquad: no DRC error (Magic, drc(full)); [format %.3f $x_ring] x [format %.3f $y_top] um"

    gds write $::env(GDS_OUT)
    lef write $::env(LEF_OUT)
    foreach name {GDS_OUT LEF_OUT} {
        if {![file exists $::env($name)] || [file size $::env($name)] == 0} {
            error "Magic wrote no $::env($name)"
        }
    }
} problem]} {
    puts stderr "tlquad: $problem"
    exit 1
}
quit -noprompt
