# ------------------------------------------------------------------------------
# iref.tcl    meerkat_iref layout generator, SKY130
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here primitives.tcl]

set sizing_file [expr {[info exists env(SIZING_TCL)] ? $env(SIZING_TCL) : "build/sky130/iref/sizing.tcl"}]
set out_dir     [expr {[info exists env(OUT_DIR)] ? $env(OUT_DIR) : "build/gds"}]
set mag_dir     [file normalize build/mag]

# ------------------------------------------------------------------------------
# Translinear quad
# ------------------------------------------------------------------------------
# Rows bottom to top H1 H2 G1 G2 H3 H4. H rows face each other on their la/ld
# side (H1-H2, H3-H4) and face the G rows on their lc/lb side, so one pair of
# tracks in each channel serves both rows. A vss tap strip runs through every
# channel and joins the guard ring.

array set quad {
    ring         0.50
    ring_gap     0.60
    channel      1.80
    near         0.40
    far          1.40
    strap_pitch  1.20
}

proc quad_h_elements {pairs length} {
    set half {}
    for {set k 0} {$k < $pairs / 2} {incr k} {
        lappend half [expr {$k % 2 ? "B" : "A"}]
    }
    set elements [list lb [list vss $length dummy_h] lb]
    foreach pair [concat $half [lreverse $half]] {
        if {$pair eq "A"} {
            lappend elements [list la $length m17] ld [list la $length m17] lb
        } else {
            lappend elements [list lc $length m10] lc [list lc $length m10] lb
        }
    }
    lappend elements [list vss $length dummy_h] lb
    return $elements
}

proc quad_g_elements {order length} {
    set elements [list vss [list vss $length dummy_g] vss]
    foreach device $order {
        lassign [expr {$device eq "m6" ? {la la} : {lc lb}}] gate drain
        for {set pair 0} {$pair < [size $device.fingers] / 4} {incr pair} {
            lappend elements [list $gate $length $device] $drain [list $gate $length $device] vss
        }
    }
    lappend elements [list vss $length dummy_g] vss
    return $elements
}

proc centroids_agree {label devices} {
    set xs {}
    set ys {}
    foreach device $devices {
        lassign [centroid $device] cx cy
        puts [format "%s centroid %-4s x %9.4f um  y %9.4f um" $label $device $cx $cy]
        lappend xs $cx
        lappend ys $cy
    }
    foreach axis {x y} values [list $xs $ys] {
        set spread [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
        if {$spread > 0.001} {
            error [format "%s centroids differ by %.4f um in %s" $label $spread $axis]
        }
    }
}

proc quad_build {} {
    global quad rule
    same_finger m6 {m17 m10 m18 mdum}
    set w      [size m6.w]
    set length [size m6.l]
    if {[size m17.fingers] != [size m10.fingers] || [size m17.fingers] % 16 != 0} {
        error "m17 and m10 need equal finger counts, a multiple of 16"
    }
    if {[size m6.fingers] != [size m18.fingers] || [size m6.fingers] % 4 != 0} {
        error "m6 and m18 need equal finger counts, a multiple of 4"
    }
    # pairs per H row, M17 and M10 together
    set h_pairs    [expr {[size m17.fingers] / 4}]
    set h_elements [quad_h_elements $h_pairs $length]
    set row_length [expr {$rule(strip) * ($h_pairs * 2 + 3) + $length * ($h_pairs * 2 + 2)}]

    load meerkat_iref_quad
    array unset ::track_span
    array unset ::gate_boxes

    set ring    $quad(ring)
    set channel $quad(channel)
    set row_x   [expr {$ring + $quad(ring_gap)}]
    set width   [expr {$row_x + $row_length + $quad(ring_gap) + $ring}]
    set height  [expr {2 * $ring + 7 * $channel + 6 * $w}]
    set center  [expr {$width / 2.0}]
    set g_x     [expr {$center - [row_width [quad_g_elements {m6 m18} $length]] / 2.0}]

    # row bottoms and channel edges
    set rows {}
    set y [expr {$ring + $channel}]
    for {set k 0} {$k < 6} {incr k} {
        lappend rows $y
        set y [expr {$y + $w + $channel}]
    }

    # tap strips between rows, abutting the ring on both sides
    set taps {}
    lappend taps [list vss 0 $ring]
    for {set k 0} {$k < 5} {incr k} {
        set edge [expr {[lindex $rows $k] + $w}]
        lappend taps [list vss {*}[tap_strip ptap $ring [expr {$width - $ring}] \
            [expr {$edge + $channel / 2.0}] 0]]
    }
    lappend taps [list vss [expr {$height - $ring}] $height]

    # track y per channel: near is the lower track, far the upper
    set near {}
    set far  {}
    for {set k 0} {$k <= 6} {incr k} {
        if {$k == 0} {
            set edge [expr {[lindex $rows 0] - $channel}]
        } else {
            set edge [expr {[lindex $rows [expr {$k - 1}]] + $w}]
        }
        lappend near [expr {$edge + $quad(near)}]
        lappend far  [expr {$edge + $quad(far)}]
    }

    # channel 0 and 6 keep lc next to the row, lb next to the ring
    set buses [dict create \
        0 [list lc [lindex $far 0] lb [lindex $near 0]] \
        1 [list la [lindex $near 1] ld [lindex $far 1]] \
        2 [list lc [lindex $near 2] lb [lindex $far 2]] \
        3 [list la [lindex $near 3]] \
        4 [list lb [lindex $near 4] lc [lindex $far 4]] \
        5 [list la [lindex $near 5] ld [lindex $far 5]] \
        6 [list lc [lindex $near 6] lb [lindex $far 6]]]

    set names {H1 H2 G1 G2 H3 H4}
    for {set k 0} {$k < 6} {incr k} {
        set name [lindex $names $k]
        set below [dict create buses [dict get $buses $k] tap [lindex $taps $k]]
        set above [dict create buses [dict get $buses [expr {$k + 1}]] tap [lindex $taps [expr {$k + 1}]]]
        switch $name {
            G1      {set elements [quad_g_elements {m6 m18} $length]; set x $g_x}
            G2      {set elements [quad_g_elements {m18 m6} $length]; set x $g_x}
            default {set elements $h_elements; set x $row_x}
        }
        mos_row nmos $x [lindex $rows $k] $w $elements $above $below
    }

    tap_ring ptap 0 0 $width $height $ring

    # m3 straps gather each net's tracks and leave through the top edge
    set stops [dict create la {} lb {} lc {} ld {}]
    dict for {k pairs} $buses {
        foreach {net y} $pairs {
            dict lappend stops $net $y
        }
    }
    set pitch   $quad(strap_pitch)
    set strap_x [dict create \
        la [expr {$center - 2 * $pitch}] \
        lc [expr {$center - $pitch}] \
        lb [expr {$center + $pitch}] \
        ld [expr {$center + 2 * $pitch}]]
    dict for {net x} $strap_x {
        riser $net $x [dict get $stops $net] "" [expr {$height - $rule(m3_half)}]
    }
    tracks_draw

    # common centroid of the four devices, in quad cell coordinates
    centroids_agree quad {m6 m17 m10 m18}

    gates_write [file join $::out_dir meerkat_iref_quad.gates] meerkat_iref_quad \
        [dict create quad {m6 m17 m10 m18 dummy_h dummy_g}]
    cell_save meerkat_iref_quad
    return [dict create width $width height $height strap_x $strap_x]
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Bottom to top: quad, nMOS band, n-well band, switch row, resistor. vss runs
# up the left edge on m1, vdd up the right edge. Every row line has a tap on
# one side and its m2 tracks on the other; m3 risers join tracks of one net
# across the bands. Rows of short gates with different nets side by side use
# wide strips, so the widened poly heads and their m1 stubs keep spacing.

array set plan {
    trunk           1.20
    left            2.50
    quad_gap        0.60
    tap_gap         0.35
    head_gap        1.30
    pitch           0.48
    track_margin    0.30
    island_gap      1.00
    well_overlap    0.18
    well_ring       0.41
    well_gap        0.30
    resistor_gap    0.50
    resistor_inset  0.50
    unit_pitch      0.83
    i1_per_row      3
    wide_strip      0.70
    inverter_gap    0.60
    ring_inset      0.40
    ring_clear      0.20
    ndiff_well      0.34
    turn_end        0.60
    turn_width      0.30
    riser_pitch     1.20
    switch_offset   8.00
    edge_gap        1.00
    stack_inset     0.10
    well_inset      0.30
}

# Tracks of a channel between a row line facing up and the one above facing
# down: tracks of the lower line first, then tracks both lines use, then those
# of the upper line. Lower-only tracks may lie over the lower rows; tracks
# the upper line reaches start clear of the lower rows' strips, and the upper
# rows start clear of every track the lower line reaches.
proc channel_plan {lower_bottom lower_top lower shared upper upper_height {gap ""}} {
    global plan
    if {$gap eq ""} {
        set gap $plan(head_gap)
    }
    set clear 0.35
    set y [expr {$lower_bottom + $plan(track_margin)}]
    set below {}
    set above {}
    set last_below ""
    foreach net $lower {
        dict set below $net $y
        set last_below $y
        set y [expr {$y + $plan(pitch)}]
    }
    set y [expr {max($y, $lower_top + $clear)}]
    foreach net $shared {
        dict set below $net $y
        dict set above $net $y
        set last_below $y
        set y [expr {$y + $plan(pitch)}]
    }
    foreach net $upper {
        dict set above $net $y
        set y [expr {$y + $plan(pitch)}]
    }
    set last [expr {$y - $plan(pitch)}]
    set upper_top [expr {max($lower_top + $gap + $upper_height, $last + $plan(track_margin))}]
    if {$last_below ne ""} {
        set upper_top [expr {max($upper_top, $last_below + $clear + $upper_height)}]
    }
    return [dict create below $below above $above upper_top $upper_top]
}

proc tap_step {} {
    return [expr {$::plan(tap_gap) + $::rule(tap_half)}]
}

proc register_buses {buses} {
    dict for {net y} $buses {
        if {$net ni {vdd vss}} {
            dict lappend ::stops $net $y
        }
    }
}

# ------------------------------------------------------------------------------
# Device rows
# ------------------------------------------------------------------------------

proc stack_elements {drain gate source device} {
    return [series_elements $drain $gate $source [size $device.l] [size $device.series] $device]
}

# Pairs of two devices in mirrored order, first A B A B ... then ... B A.
proc mirrored_pairs {first second} {
    set pairs [expr {([size $first.fingers] + [size $second.fingers]) / 2}]
    if {[size $first.fingers] != [size $second.fingers] || $pairs % 2 != 0} {
        error "$first and $second need equal, even finger counts for a mirrored row"
    }
    set half {}
    for {set k 0} {$k < $pairs / 2} {incr k} {
        lappend half [expr {$k % 2 ? $second : $first}]
    }
    return [concat $half [lreverse $half]]
}

proc paired_elements {order gates drains source} {
    set elements [list $source]
    foreach device $order {
        set length [size $device.l]
        set gate   [dict get $gates $device]
        lappend elements [list $gate $length $device] [dict get $drains $device] \
            [list $gate $length $device] $source
    }
    return $elements
}

# MN2 over two rows back to back, the second half of the mirrored order
# under the first, so both devices centre on the tap between the rows.
proc mn2_rows {} {
    same_finger mn2d {mn2s}
    if {[size mn2d.fingers] % 4 != 0} {
        error "mn2d and mn2s need a multiple of 4 fingers for two rows"
    }
    set order [mirrored_pairs mn2d mn2s]
    set half  [expr {[llength $order] / 2}]
    set rows  {}
    foreach part [list [lrange $order 0 [expr {$half - 1}]] [lrange $order $half end]] {
        lappend rows [paired_elements $part {mn2d d2 mn2s d2} {mn2d d2 mn2s lb} vss]
    }
    return $rows
}

proc msd_elements {} {
    if {[size msd.fingers] % 2 != 0} {
        error "msd needs an even finger count, drains shared in pairs"
    }
    set order [lrepeat [expr {[size msd.fingers] / 2}] msd]
    return [paired_elements $order {msd d2} {msd su} vss]
}

proc msu_elements {} {
    return [list vss [list su [size msu.l] msu] bma]
}

proc msp_elements {} {
    return [list vdd [list i1d [size msp.l] msp] su]
}

# I1 group: MP6 pairs split to both ends, MP1 pairs in the middle.
proc i1_group_elements {} {
    same_finger mp6 {mp1}
    set outer [expr {[size mp6.fingers] / 4}]
    set inner [expr {[size mp1.fingers] / 2}]
    if {[size mp6.fingers] % 4 != 0 || [size mp1.fingers] % 2 != 0} {
        error "mp6 needs a multiple of 4 fingers and mp1 an even count"
    }
    set order [concat [lrepeat $outer mp6] [lrepeat $inner mp1] [lrepeat $outer mp6]]
    return [paired_elements $order {mp6 i1d mp1 i1d} {mp6 la mp1 i1d} vdd]
}

# I2 group: MPB1 at both ends around the MPB2 pairs; MP2D, then MP10 pairs
# around their lc drains on a second diffusion.
proc i2_elements {} {
    same_finger mpb1 {mpb2 mp10 mp2d}
    if {[size mpb1.fingers] != 2 || [size mpb2.fingers] % 2 != 0 || [size mp2d.fingers] != 1} {
        error "the I2 rows are drawn for 2 mpb1, an even mpb2 and 1 mp2d fingers"
    }
    set length [size mpb1.l]
    set main [list bma [list bma $length mpb1] vdd]
    for {set k 0} {$k < [size mpb2.fingers] / 2} {incr k} {
        lappend main [list bma $length mpb2] bmb [list bma $length mpb2] vdd
    }
    lappend main [list bma $length mpb1] bma

    set side [list d2 [list bma $length mp2d] vdd]
    for {set k 0} {$k < [size mp10.fingers] / 2} {incr k} {
        lappend side [list bma $length mp10] lc [list bma $length mp10] vdd
    }
    if {[size mp10.fingers] % 2} {
        lappend side [list bma $length mp10] lc
    }
    return [list $side $main]
}

# Output group over two rows: one MPO finger at opposite ends, MPOUT pairs between.
proc output_elements {} {
    same_finger mpo {mpout}
    if {[size mpo.fingers] != 2 || [size mpout.fingers] % 4 != 0} {
        error "the output rows are drawn for 2 mpo fingers and a multiple of 4 mpout fingers"
    }
    set length [size mpo.l]
    set row [list ld [list ld $length mpo] vdd]
    for {set k 0} {$k < [size mpout.fingers] / 4} {incr k} {
        lappend row [list ld $length mpout] iout [list ld $length mpout] vdd
    }
    return [list $row [lreverse $row]]
}

# Inverter halves in pairs sharing the rail diffusion; the last one alone.
proc inverter_islands {device rail} {
    set length [size $device.l]
    set islands {}
    for {set bit 0} {$bit < $::bits} {incr bit 2} {
        if {$bit + 1 < $::bits} {
            lappend islands [list tg$bit [list trim$bit $length $device] $rail \
                [list trim[expr {$bit + 1}] $length $device] tg[expr {$bit + 1}]]
        } else {
            lappend islands [list tg$bit [list trim$bit $length $device] $rail]
        }
    }
    return $islands
}

proc switch_zero_elements {} {
    set length [size msw0.l]
    set elements [list vss]
    for {set k 0} {$k < [size msw0.fingers]} {incr k} {
        lappend elements [list tg0 $length msw0] [expr {$k % 2 ? "vss" : "t1"}]
    }
    if {[size msw0.fingers] % 2} {
        error "msw0 needs an even finger count to end on vss"
    }
    return $elements
}

# MSW3, MSW2 and MSW1 share one diffusion: t4 t3 t2 t1 t2 t1 t2 t3.
proc switch_chain_elements {} {
    same_finger msw1 {msw2 msw3}
    if {[size msw3.fingers] != 1 || [size msw2.fingers] != 2 || [size msw1.fingers] != 4} {
        error "the switch chain is drawn for 1, 2 and 4 fingers of msw3, msw2 and msw1"
    }
    set length [size msw1.l]
    return [list t4 [list tg3 $length msw3] t3 [list tg2 $length msw2] t2 \
        [list tg1 $length msw1] t1 [list tg1 $length msw1] t2 [list tg1 $length msw1] t1 \
        [list tg1 $length msw1] t2 [list tg2 $length msw2] t3]
}

proc switch_four_elements {} {
    return [list t5 [list tg4 [size msw4.l] msw4] t4]
}

# ------------------------------------------------------------------------------
# I1 stack
# ------------------------------------------------------------------------------
# The series string folds over several rows; the diffusion turns up at the row
# ends, so the whole string is one diffusion with no contact between gates.

proc i1_rows {} {
    set count [size mi1.series]
    set per   $::plan(i1_per_row)
    set total [expr {($count + $per - 1) / $per}]
    set rows  {}
    for {set k 0} {$k < $total} {incr k} {
        set used     [expr {min($per, $count - $k * $per)}]
        set turn_in  [expr {$k == 0 ? "none" : (($k - 1) % 2 == 0 ? "right" : "left")}]
        set turn_out [expr {$k == $total - 1 ? "none" : ($k % 2 == 0 ? "right" : "left")}]
        set turns    [list $turn_in $turn_out]
        set left     [expr {$k == 0 ? "i1d" : ("left" in $turns ? "turn" : "vss")}]
        set right    [expr {"right" in $turns ? "turn" : "vss"}]
        set first    [expr {$used < $per && $turn_in eq "right" ? $per - $used : 0}]
        lappend rows [dict create row $k used $used first $first left $left right $right \
            turn_out $turn_out]
    }
    return $rows
}

proc i1_row_elements {entry base} {
    set length [size mi1.l]
    set elements {}
    set ends [dict create i1d [list i1d] turn [list [list - $::plan(turn_end)]] vss [list vss]]
    lappend elements {*}[dict get $ends [dict get $entry left]]
    for {set k 0} {$k < [dict get $entry used]} {incr k} {
        if {$k > 0} {
            lappend elements -
        }
        lappend elements [list vdd $length mi1]
    }
    lappend elements {*}[dict get $ends [dict get $entry right]]
    set first_x [expr {$base + [dict get $entry first] * ($length + $::rule(internal))}]
    set left_width [row_width [list [lindex $elements 0]]]
    return [list [expr {$first_x - $left_width}] $elements]
}

# ------------------------------------------------------------------------------
# nMOS band
# ------------------------------------------------------------------------------
# Five series stacks (M13 M13 M15 M13 M13, M15 at the centroid of M13), then
# the folded I1 string. The long stacks leave no room beside them, so MN2,
# MSD and MSU stand as islands left of the I1 rows: the two MN2 rows back to
# back on the tap between I1 rows 0 and 1, MSD and MSU back to back on the
# tap between rows 2 and 3 at the top of the band, under MSP. Each island
# shares its row's tap and channel, and its tracks cross the I1 rows to the
# risers.

proc nmos_islands {} {
    lassign [mn2_rows] upper lower
    return [dict create \
        0 [dict create elements $upper w [size mn2d.w] nets {d2 lb}] \
        1 [dict create elements $lower w [size mn2d.w] nets {d2 lb}] \
        2 [dict create elements [msd_elements] w [size msd.w] nets {su d2}] \
        3 [dict create elements [msu_elements] w [size msu.w] nets {su bma}]]
}

proc island_nets {islands k} {
    if {[dict exists $islands $k]} {
        return [dict get $islands $k nets]
    }
    return {}
}

# height of a row line: the I1 row and its island, if any
proc line_height {islands k} {
    set height [size mi1.w]
    if {[dict exists $islands $k]} {
        set height [expr {max($height, [dict get $islands $k w])}]
    }
    return $height
}

# I1 slots start where the first row's i1d strip ends, clear of the islands
proc i1_base {} {
    global plan
    set width 0.0
    dict for {k island} [nmos_islands] {
        set width [expr {max($width, [row_width [dict get $island elements]])}]
    }
    return [expr {$plan(left) + $plan(stack_inset) + $width + $plan(island_gap) + $plan(turn_end)}]
}

proc i1_span {} {
    return [expr {$::plan(i1_per_row) * [size mi1.l] + ($::plan(i1_per_row) - 1) * $::rule(internal)}]
}

proc nmos_band {bottom} {
    global plan rule
    set stack_x  [expr {$plan(left) + $plan(stack_inset)}]
    set tap_x0   $plan(trunk)
    set m13      [stack_elements bma bmb bms m13]
    set m15      [stack_elements bmb bmb vss m15]
    set stack_w  [size m13.w]
    same_finger m13 {m15}

    set i1_base [i1_base]
    set i1_span [i1_span]
    set i1_w    [size mi1.w]
    set tap_x1  [expr {$plan(width) - $plan(trunk) - $plan(edge_gap) / 2.0}]
    set islands [nmos_islands]
    set rows    [i1_rows]
    if {[llength $rows] < 4} {
        error "the nMOS islands need at least four I1 rows, mi1.series gives [llength $rows]"
    }

    # first pair: M13 facing M13
    set tap_y [expr {$bottom + $rule(tap_half)}]
    set tap   [list vss {*}[tap_strip ptap $tap_x0 $tap_x1 $tap_y]]
    set y1    [expr {$tap_y + [tap_step]}]
    set first_channel [channel_plan $y1 [expr {$y1 + $stack_w}] {} {bma bms bmb} {} $stack_w]
    set top_of_pair [dict get $first_channel upper_top]
    set next_tap_y  [expr {$top_of_pair + [tap_step]}]
    set next_tap    [list vss {*}[tap_strip ptap $tap_x0 $tap_x1 $next_tap_y]]
    mos_row nmos $stack_x $y1 $stack_w $m13 [row_side [dict get $first_channel below]] [row_side {} $tap]
    mos_row nmos $stack_x [expr {$top_of_pair - $stack_w}] $stack_w $m13 \
        [row_side {} $next_tap] [row_side [dict get $first_channel above]]
    register_buses [dict get $first_channel below]
    register_buses [dict get $first_channel above]

    # second pair: M15, then M13
    set tap $next_tap
    set y1  [expr {$next_tap_y + [tap_step]}]
    set second_channel [channel_plan $y1 [expr {$y1 + $stack_w}] {} {bmb} {bma bms} $stack_w]
    set top_of_pair [dict get $second_channel upper_top]
    set next_tap_y  [expr {$top_of_pair + [tap_step]}]
    set next_tap    [list vss {*}[tap_strip ptap $tap_x0 $tap_x1 $next_tap_y]]
    mos_row nmos $stack_x $y1 $stack_w $m15 [row_side [dict get $second_channel below]] [row_side {} $tap]
    mos_row nmos $stack_x [expr {$top_of_pair - $stack_w}] $stack_w $m13 \
        [row_side {} $next_tap] [row_side [dict get $second_channel above]]
    register_buses [dict get $second_channel below]
    register_buses [dict get $second_channel above]

    # third pair: M13, then the first I1 row and its island
    set tap $next_tap
    set y1  [expr {$next_tap_y + [tap_step]}]
    set third_channel [channel_plan $y1 [expr {$y1 + $stack_w}] {bma bms bmb} {} \
        [concat {vdd i1d} [island_nets $islands 0]] [line_height $islands 0]]
    mos_row nmos $stack_x $y1 $stack_w $m13 [row_side [dict get $third_channel below]] [row_side {} $tap]
    register_buses [dict get $third_channel below]
    register_buses [dict get $third_channel above]
    lappend ::vdd_tracks [dict get $third_channel above vdd]

    # I1 rows: even rows face down, odd rows face up; turns cross the shared
    # tap below an odd row and the channel above it. An odd last row keeps
    # its vdd track above it and ends the band. Islands line up with their
    # row on its tap side.
    set row_y [dict create 0 [expr {[dict get $third_channel upper_top] - $i1_w}]]
    set buses_below [dict create 0 [dict get $third_channel above]]
    for {set k 0} {$k < [llength $rows]} {incr k} {
        set entry [lindex $rows $k]
        set y [dict get $row_y $k]
        if {$k % 2 == 0} {
            set cut $tap_x1
            if {[dict get $entry turn_out] eq "right"} {
                set cut [expr {$i1_base + $i1_span}]
            }
            set tap_y [expr {$y + $i1_w + [tap_step]}]
            set tap   [list vss {*}[tap_strip ptap $tap_x0 $cut $tap_y]]
            set up    [row_side {} $tap]
            set down  [row_side [dict get $buses_below $k]]
            lassign [i1_row_elements $entry $i1_base] x elements
            mos_row nmos $x $y $i1_w $elements $up $down
            if {[dict exists $islands $k]} {
                set w [dict get $islands $k w]
                mos_row nmos $stack_x [expr {$y + $i1_w - $w}] $w [dict get $islands $k elements] $up $down
            }
            dict set row_y [expr {$k + 1}] [expr {$tap_y + [tap_step]}]
            set band_top [expr {$tap_y + $rule(tap_half)}]
        } else {
            set next [expr {$k + 1}]
            set channel [channel_plan $y [expr {$y + [line_height $islands $k]}] [island_nets $islands $k] \
                {vdd} [island_nets $islands $next] [line_height $islands $next]]
            set up   [row_side [dict get $channel below]]
            set down [row_side {} $tap]
            lassign [i1_row_elements $entry $i1_base] x elements
            mos_row nmos $x $y $i1_w $elements $up $down
            if {[dict exists $islands $k]} {
                mos_row nmos $stack_x $y [dict get $islands $k w] [dict get $islands $k elements] $up $down
            }
            register_buses [dict get $channel below]
            register_buses [dict get $channel above]
            dict set row_y $next [expr {[dict get $channel upper_top] - $i1_w}]
            dict set buses_below $next [dict get $channel above]
            lappend ::vdd_tracks [dict get $channel below vdd]
            set band_top [expr {[dict get $channel below vdd] + $plan(track_margin)}]
        }
    }

    # diffusion turns between rows
    set slot_end [expr {$i1_base + $i1_span}]
    for {set k 0} {$k < [llength $rows] - 1} {incr k} {
        set turn [dict get [lindex $rows $k] turn_out]
        set y0 [dict get $row_y $k]
        set y1 [dict get $row_y [expr {$k + 1}]]
        if {$turn eq "right"} {
            set x0 [expr {$slot_end + $plan(turn_end) - $plan(turn_width)}]
        } else {
            set x0 [expr {$i1_base - $plan(turn_end)}]
        }
        paint_rect ndiff $x0 [expr {min($y0, $y1)}] [expr {$x0 + $plan(turn_width)}] \
            [expr {max($y0, $y1) + $i1_w}]
    }

    centroids_agree mn2 {mn2d mn2s}
    return $band_top
}

# ------------------------------------------------------------------------------
# n-well band
# ------------------------------------------------------------------------------
# One n-well with an n-tap ring; an inner tap strip splits it into the I2, I1
# and first output rows below and the output and inverter rows above. The
# tall I2 and I1 groups share one row line. The ring's top side carries no
# m1, so inverter strips reach the channel above the well.

# Islands of row P1, left to right, each with its device width
proc p1_islands {} {
    lassign [i2_elements] i2_side i2_main
    return [list \
        [msp_elements]        [size msp.w]  \
        $i2_side              [size mpb1.w] \
        $i2_main              [size mpb1.w] \
        [i1_group_elements]   [size mp6.w]]
}

proc nwell_band {bottom} {
    global plan rule
    set well_x0 [expr {$plan(left) - $plan(well_inset)}]
    set well_x1 [expr {$plan(width) - $plan(trunk) + $plan(well_overlap)}]
    set ring_x0 [expr {$well_x0 + $plan(well_overlap)}]
    set ring_x1 [expr {$well_x1 - $plan(well_overlap)}]
    set ring    $plan(well_ring)
    set ring_y0 [expr {$bottom + $plan(well_overlap)}]
    set inner_x0 [expr {$ring_x0 + $ring}]
    set inner_x1 [expr {$ring_x1 - $ring}]
    set island_x [expr {$inner_x0 + $plan(ring_inset)}]
    set gap      $plan(island_gap)

    # row P1: I2 group, MSP and the I1 group
    set y1     [expr {$ring_y0 + $ring + $plan(tap_gap)}]
    set w_out  [size mpo.w]
    set p1_top [expr {$y1 + max([size mpb1.w], [size mp6.w], [size msp.w])}]
    set lower_channel [channel_plan $y1 $p1_top {su lc d2 bma bmb i1d la} {} {ld iout} $w_out]
    set ring_tap [list vdd [expr {$ring_y0}] [expr {$ring_y0 + $ring}]]
    set up [row_side [dict get $lower_channel below]]
    set x $island_x
    foreach {elements w} [p1_islands] {
        mos_row pmos $x $y1 $w $elements $up [row_side {} $ring_tap]
        set x [expr {$x + [row_width $elements] + $gap}]
    }
    register_buses [dict get $lower_channel below]
    register_buses [dict get $lower_channel above]

    # row P2: first output row, hanging from the inner tap
    lassign [output_elements] out_low out_high
    set hang_top [dict get $lower_channel upper_top]
    set tap_y    [expr {$hang_top + [tap_step]}]
    set inner    [list vdd {*}[tap_strip ntap $inner_x0 $inner_x1 $tap_y]]
    mos_row pmos $island_x [expr {$hang_top - $w_out}] $w_out $out_low [row_side {} $inner] \
        [row_side [dict get $lower_channel above]]

    # row P3: inverter pMOS under their nMOS halves, second output row
    set y3 [expr {$tap_y + [tap_step]}]
    set shared {}
    for {set bit 0} {$bit < $::bits} {incr bit} {
        lappend shared tg$bit trim$bit
    }
    set t_nets {}
    for {set bit 1} {$bit <= $::bits} {incr bit} {
        lappend t_nets t$bit
    }
    set ring_clear [expr {$rule(head) + $plan(ring_clear) + $ring + $plan(well_overlap) + $plan(ndiff_well)}]
    set upper_channel [channel_plan $y3 [expr {$y3 + $w_out}] {ld iout} $shared $t_nets [size msw0.w] $ring_clear]
    set up [row_side [dict get $upper_channel below]]
    set x $island_x
    set inverter_x {}
    foreach elements [inverter_islands mip vdd] {
        lappend inverter_x $x
        mos_row pmos $x $y3 [size mip.w] $elements $up [row_side {} $inner] $plan(wide_strip)
        set x [expr {$x + [row_width $elements $plan(wide_strip)] + $plan(inverter_gap)}]
    }
    mos_row pmos [expr {$x - $plan(inverter_gap) + $gap}] $y3 $w_out $out_high $up [row_side {} $inner]
    register_buses [dict get $upper_channel below]
    register_buses [dict get $upper_channel above]

    # well and ring
    set ring_y1 [expr {$y3 + $w_out + $rule(head) + $plan(ring_clear) + $ring}]
    set well_y1 [expr {$ring_y1 + $plan(well_overlap)}]
    nwell_ring $well_x0 $bottom $well_x1 $well_y1 $ring $plan(well_overlap) {left right bottom}

    return [dict create top [dict get $upper_channel upper_top] ring_top $ring_y1 \
        inverter_x $inverter_x switch_buses [dict get $upper_channel above]]
}

# ------------------------------------------------------------------------------
# Switch row
# ------------------------------------------------------------------------------
# nMOS inverter halves above their pMOS, then the trim switches, hanging from
# the tap shared with the resistor.

proc switch_row {top inverter_x buses switch_x} {
    global plan rule
    set tap_y [expr {$top + [tap_step]}]
    set tap   [list vss {*}[tap_strip ptap $plan(trunk) [tap_right] $tap_y]]
    set down  [row_side $buses]
    foreach elements [inverter_islands min vss] x $inverter_x {
        mos_row nmos $x [expr {$top - [size min.w]}] [size min.w] $elements [row_side {} $tap] $down \
            $plan(wide_strip)
    }
    set x $switch_x
    foreach {elements w strip} [switch_islands] {
        mos_row nmos $x [expr {$top - $w}] $w $elements [row_side {} $tap] $down $strip
        set x [expr {$x + [row_width $elements $strip] + $plan(island_gap)}]
    }
    return $tap_y
}

# ------------------------------------------------------------------------------
# Resistor
# ------------------------------------------------------------------------------
# Units in a row, dummies at both ends, joined end to end as a serpentine.
# Junction p joins unit p and p+1: at the top for odd p, at the bottom for
# even p. Taps leave from bottom junctions on m3.

proc resistor_taps {} {
    set segments [size trim.segments]
    if {[llength $segments] != $::bits} {
        error "trim.segments holds [llength $segments] segments, the switch chain has $::bits"
    }
    set junction [dict create [size resistor.r0_units] t$::bits]
    set units [size resistor.r0_units]
    for {set bit [expr {$::bits - 1}]} {$bit >= 0} {incr bit -1} {
        incr units [lindex $segments $bit]
        if {$bit > 0} {
            dict set junction $units t$bit
        }
    }
    return [list $junction $units]
}

proc resistor_right {} {
    set total [lindex [resistor_taps] 1]
    set inset $::plan(resistor_inset)
    return [expr {$::plan(left) + 2 * $inset + ($total + 1) * $::plan(unit_pitch) + $::rule(unit_width)}]
}

proc tap_right {} {
    return [expr {$::plan(width) - $::plan(edge_gap) / 2.0}]
}

proc resistor_band {bottom_tap_y} {
    global plan rule
    lassign [resistor_taps] junction total
    set length [size resistor.unit_l]
    set x0     [expr {$plan(left) + $plan(resistor_inset)}]
    set pitch  $plan(unit_pitch)
    set width  $rule(unit_width)
    set end    $rule(unit_end)
    set y      [expr {$bottom_tap_y + $rule(tap_half) + $plan(resistor_gap)}]
    set height [expr {2 * $end + $length - $rule(unit_trim)}]
    set top_tap_y [expr {$y + $height + $plan(resistor_gap) + $rule(tap_half)}]
    lassign [tap_strip ptap $plan(trunk) [tap_right] $top_tap_y] top_li_low top_li_high
    set bottom_li_low  [expr {$bottom_tap_y - 0.085}]

    for {set p 0} {$p <= $total + 1} {incr p} {
        resistor_unit [expr {$x0 + $p * $pitch}] $y $length
    }

    # serpentine jumpers, the last one onto the end dummy
    for {set p 1} {$p <= $total} {incr p} {
        set ux [expr {$x0 + $p * $pitch}]
        if {$p % 2} {
            paint_rect locali $ux [expr {$y + $height - $end}] [expr {$ux + $pitch + $width}] [expr {$y + $height}]
        } else {
            paint_rect locali $ux $y [expr {$ux + $pitch + $width}] [expr {$y + $end}]
        }
    }

    # dummies to the tap strips at both ends
    foreach p [list 0 [expr {$total + 1}]] {
        set ux [expr {$x0 + $p * $pitch}]
        paint_rect locali $ux $bottom_li_low [expr {$ux + $width}] [expr {$y + $end}]
        paint_rect locali $ux [expr {$y + $height - $end}] [expr {$ux + $width}] $top_li_high
    }

    # tap pads: mcon, via1 and via2 stacked on the jumper or the first unit
    set pad_y [expr {$y + $end / 2.0}]
    set pads [dict create bms [expr {$x0 + $pitch + $width / 2.0}]]
    dict for {p net} $junction {
        if {$p % 2} {
            error "tap $net falls on a top junction"
        }
        dict set pads $net [expr {$x0 + $p * $pitch + ($pitch + $width) / 2.0}]
    }
    dict for {net x} $pads {
        mcon_at $x $pad_y
        via1_at $x $pad_y
        via2_at $x $pad_y
    }
    return [dict create pads $pads pad_y $pad_y top [expr {$top_tap_y + $rule(tap_half)}] \
        top_rail [expr {$top_tap_y + 0.145}]]
}

# ------------------------------------------------------------------------------
# Block width
# ------------------------------------------------------------------------------
# The widest band sets the width; the vdd trunk sits right of every band
# below the switch row.

proc switch_islands {} {
    global plan rule
    return [list \
        [switch_four_elements]  [size msw4.w] $plan(wide_strip) \
        [switch_chain_elements] [size msw1.w] $plan(wide_strip) \
        [switch_zero_elements]  [size msw0.w] $rule(strip)]
}

proc islands_width {islands gap} {
    set width 0.0
    foreach {elements strip} $islands {
        set width [expr {$width + [row_width $elements $strip] + $gap}]
    }
    return [expr {$width - $gap}]
}

proc block_width {quad_width switch_x} {
    global plan
    set gap   $plan(island_gap)
    set stack [row_width [stack_elements bma bmb bms m13]]
    set nmos  [expr {max($plan(left) + $plan(stack_inset) + $stack,
        [i1_base] + [i1_span] + $plan(turn_end))}]

    lassign [output_elements] out_low out_high
    set inverters {}
    foreach elements [inverter_islands mip vdd] {
        lappend inverters $elements $plan(wide_strip)
    }
    set p1 {}
    foreach {elements w} [p1_islands] {
        lappend p1 $elements ""
    }
    set rows [list \
        [islands_width $p1 $gap] \
        [row_width $out_low] \
        [expr {[islands_width $inverters $plan(inverter_gap)] + $gap + [row_width $out_high]}]]
    set island_x [expr {$plan(left) - $plan(well_inset) + $plan(well_overlap) + $plan(well_ring) + $plan(ring_inset)}]
    set well [expr {$island_x + [tcl::mathfunc::max {*}$rows] + $plan(ring_inset) + $plan(well_ring)}]

    set switch_pairs {}
    foreach {elements w strip} [switch_islands] {
        lappend switch_pairs $elements $strip
    }
    set switches [expr {$switch_x + [islands_width $switch_pairs $gap]}]
    set right [tcl::mathfunc::max \
        [expr {$plan(left) + $quad_width + $plan(edge_gap)}] \
        [expr {$nmos + $plan(edge_gap)}] \
        $well]
    set width [expr {max($right + $plan(trunk), max([resistor_right], $switches) + $plan(edge_gap))}]
    return [expr {ceil($width * 10.0) / 10.0}]
}

# ------------------------------------------------------------------------------
# Sizing checks
# ------------------------------------------------------------------------------

proc check_counts {} {
    set ::bits 0
    while {[info exists ::sz(msw$::bits.fingers)]} {
        incr ::bits
    }
    if {$::bits != 5} {
        error "the switch chain is drawn for 5 trim bits, the sizing has $::bits"
    }

    # counts the floorplan is drawn for; other sizes come from the sizing file
    foreach {key count} {
        m13.stacks     4
        m13.fingers    1
        m15.stacks     1
        m15.fingers    1
        mi1.fingers    1
        mi1.stacks     1
        msu.fingers    1
        msp.fingers    1
        mip.fingers    1
        min.fingers    1
        msw4.fingers   1
    } {
        if {[size $key] != $count} {
            error "$key is [size $key], the floorplan is drawn for $count"
        }
    }
}

# ------------------------------------------------------------------------------
# Risers
# ------------------------------------------------------------------------------
# Quad nets continue the quad's straps; the others take free columns to the
# right of them. bms and the segment taps come down from the resistor pads.

# su carries only MSP's start-up current, and wiring capacitance on it
# delays the start-up from a slow supply ramp, so its riser stands beside
# MSD and MSU, right under MSP, and its tracks stay short.
proc start_up_riser_x {} {
    global plan
    set width [expr {max([row_width [msd_elements]], [row_width [msu_elements]])}]
    return [expr {$plan(left) + $plan(stack_inset) + $width + $plan(riser_pitch) / 2.0}]
}

proc risers_draw {quad_cell resistor quad_top} {
    global plan stops
    set riser_x {}
    dict for {net x} [dict get $quad_cell strap_x] {
        dict set riser_x $net [expr {$x + $plan(left)}]
    }
    set column [dict get $riser_x ld]
    foreach net {d2 bma bmb i1d iout} {
        set column [expr {$column + $plan(riser_pitch)}]
        dict set riser_x $net $column
    }
    dict set riser_x su [start_up_riser_x]
    dict for {net x} [dict get $resistor pads] {
        dict set riser_x $net $x
    }

    foreach net [dict keys $riser_x] {
        set net_stops [lsort -unique -real [dict get $stops $net]]
        set low  ""
        set high ""
        if {$net in {la lb lc ld}} {
            set low [expr {$quad_top - 0.40}]
        }
        if {[dict exists $resistor pads $net]} {
            set high [dict get $resistor pad_y]
        }
        riser $net [dict get $riser_x $net] $net_stops $low $high
    }
    return $riser_x
}

# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

proc power_draw {quad_top rail_top ring_top} {
    global plan vdd_tracks
    set width $plan(width)
    set trunk $plan(trunk)
    paint_rect metal1 0 0 $trunk $rail_top
    paint_rect metal1 $trunk 0 [expr {$plan(left) + 0.30}] $quad_top

    set vdd_x [expr {$width - $trunk / 2.0}]
    foreach y $vdd_tracks {
        track_touch vdd $y $vdd_x
        via1_at $vdd_x $y
    }
    set vdd_low [expr {[tcl::mathfunc::min {*}$vdd_tracks] - 0.30}]
    paint_rect metal1 [expr {$width - $trunk}] $vdd_low $width $ring_top
    return $vdd_low
}

# ------------------------------------------------------------------------------
# Ports and labels
# ------------------------------------------------------------------------------
# Ports sit on the block edge: vdd and vss on their trunks, iout and trim on
# m2 tracks run out to the edge. Core nets are labelled on their risers.

proc ports_draw {riser_x vdd_low} {
    global plan rule stops bits
    set width $plan(width)
    set trunk $plan(trunk)
    set iout_y [tcl::mathfunc::max {*}[dict get $stops iout]]
    track_touch iout $iout_y [expr {$width - $rule(track_end)}]
    for {set bit 0} {$bit < $bits} {incr bit} {
        set trim_y($bit) [lindex [dict get $stops trim$bit] 0]
        track_touch trim$bit $trim_y($bit) $rule(track_end)
    }
    tracks_draw

    net_label vdd  metal1 [expr {$width - $trunk}] $vdd_low $width [expr {$vdd_low + 0.60}] 1
    net_label vss  metal1 0 0 $trunk 0.60 1
    net_label iout metal2 [expr {$width - 0.40}] [expr {$iout_y - 0.15}] $width [expr {$iout_y + 0.15}] 1
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        net_label "trim\[$bit\]" metal2 0 [expr {$trim_y($bit) - 0.15}] 0.40 [expr {$trim_y($bit) + 0.15}] 1
    }

    foreach net {i1d la lb lc ld bma bmb bms d2 su t1 t2 t3 t4 t5} {
        set x [dict get $riser_x $net]
        set y [lindex [lsort -real [dict get $stops $net]] 0]
        net_label $net metal3 [expr {$x - 0.20}] [expr {$y - 0.20}] [expr {$x + 0.20}] [expr {$y + 0.20}]
    }
}

# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------

proc block_build {} {
    global plan sizing_file out_dir mag_dir stops vdd_tracks
    uplevel #0 [list source $sizing_file]
    file mkdir $out_dir $mag_dir
    file delete -force [file join $out_dir meerkat_iref.gds]
    drc off
    check_counts

    set quad_cell [quad_build]
    set quad_top  [dict get $quad_cell height]
    set switch_x  [expr {[dict get $quad_cell strap_x ld] + $plan(left) + $plan(switch_offset)}]
    set plan(width) [block_width [dict get $quad_cell width] $switch_x]

    load meerkat_iref
    array unset ::track_span
    set stops      {}
    set vdd_tracks {}
    box [on_grid $plan(left)]um 0um [on_grid $plan(left)]um 0um
    getcell meerkat_iref_quad
    identify quad

    set nmos_top [nmos_band [expr {$quad_top + $plan(quad_gap)}]]
    set well     [nwell_band [expr {$nmos_top + $plan(well_gap)}]]
    set switch_tap_y [switch_row [dict get $well top] [dict get $well inverter_x] \
        [dict get $well switch_buses] $switch_x]
    set resistor [resistor_band $switch_tap_y]

    set riser_x [risers_draw $quad_cell $resistor $quad_top]
    set vdd_low [power_draw $quad_top [dict get $resistor top_rail] [dict get $well ring_top]]
    ports_draw $riser_x $vdd_low

    set height [dict get $resistor top]
    puts [format "meerkat_iref %.2f x %.2f um, %.0f um2" $plan(width) $height [expr {$plan(width) * $height}]]
    cell_save meerkat_iref
    gds write [file join $out_dir meerkat_iref.gds]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
# Magic leaves with status 0 after a script error, so catch it and exit 1.

if {[catch {block_build} message]} {
    puts stderr "iref.tcl: $message"
    exit 1
}
quit -noprompt
