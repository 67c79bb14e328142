# ------------------------------------------------------------------------------
# mirrors.tcl    meerkat_mirrors layout generator, SKY130
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here primitives.tcl]

set sizing_file [expr {[info exists env(SIZING_TCL)] ? $env(SIZING_TCL) : "build/sky130/mirrors/sizing.tcl"}]
set out_dir     [expr {[info exists env(OUT_DIR)] ? $env(OUT_DIR) : "build/gds"}]
set mag_dir     [file normalize build/mag]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The nMOS cell holds the unit row, the cascode row and the input string in a
# p-tap ring; the pMOS cell holds the unit row and the cascode row in an n-well
# with an n-tap ring. In each cell the unit row faces the cascode row across a
# channel of m2 tracks for the nodes between them, and the cascode row's
# outputs and gates run in the channel above it. m3 risers join the tracks
# of one net.

array set plan {
    ring          0.50
    ring_gap      1.00
    tap_channel   1.20
    tap_clear     0.60
    pitch         0.48
    track_margin  0.40
    island_gap    1.00
    well_overlap  0.18
    well_ring     0.41
    well_gap      1.50
    unit_pitch    0.83
    resistor_gap  2.00
    riser_pitch   1.20
    port_reach    1.50
}

proc channel_tracks {edge nets} {
    set tracks {}
    set y [expr {$edge + $::plan(track_margin)}]
    foreach net $nets {
        dict set tracks $net $y
        set y [expr {$y + $::plan(pitch)}]
    }
    return [list $tracks [expr {$y - $::plan(pitch) + $::plan(track_margin)}]]
}

proc channel_height {count} {
    return [expr {2 * $::plan(track_margin) + ($count - 1) * $::plan(pitch)}]
}

# ------------------------------------------------------------------------------
# Row elements
# ------------------------------------------------------------------------------
# Unit rows: drain-sharing pairs in mirrored order about the row's centre, so
# every device's fingers have the centre as their centroid, with one dummy at
# each end. The dummies' gates take the row's gate net, because a dummy gate
# on the rail would put a strap along the tap side that cuts the sources off
# their tap.

proc unit_elements {order source gate dummy} {
    set length [size [lindex $order 0 0].l]
    set elements [list $source [list $gate $length $dummy] $source]
    foreach entry [concat $order [lreverse [lrange $order 0 end-1]]] {
        lassign $entry device drain
        lappend elements [list $gate $length $device] $drain [list $gate $length $device] $source
    }
    lappend elements [list $gate $length $dummy] $source
    return $elements
}

# Order of the pairs from the row's end to its centre; the centre pair is
# listed last and drawn once.
proc pair_order {devices centre} {
    set counts {}
    foreach {device drain} $devices {
        if {[size $device.fingers] % 2} {
            error "$device needs an even finger count, drawn as pairs"
        }
        dict set counts $device [expr {[size $device.fingers] / 2}]
    }
    lassign $centre centre_device centre_drain
    if {[dict get $counts $centre_device] % 2 != 1} {
        error "$centre_device, at the row's centre, needs an odd count of pairs"
    }
    set order {}
    set rounds [expr {[tcl::mathfunc::max {*}[dict values $counts]] / 2}]
    for {set round 0} {$round < $rounds} {incr round} {
        foreach {device drain} $devices {
            if {[dict get $counts $device] >= 2 * ($round + 1)} {
                lappend order [list $device $drain]
            }
        }
    }
    foreach {device drain} $devices {
        if {$device ne $centre_device && [dict get $counts $device] % 2} {
            error "$device needs an even count of pairs, one on each side of the centre"
        }
    }
    for {set k 0} {$k < ([dict get $counts $centre_device] - 1) / 2} {incr k} {
        lappend order [list $centre_device $centre_drain]
    }
    lappend order [list $centre_device $centre_drain]
    return $order
}

# Cascode islands: one pair of fingers about its drain, sources at both ends.
proc cascode_island {device source drain gate} {
    set length [size $device.l]
    return [list $source [list $gate $length $device] $drain [list $gate $length $device] $source]
}

proc dummy_island {device rail} {
    return [list $rail [list $rail [size $device.l] $device] $rail]
}

# Islands in mirrored order; each entry is device source drain.
proc cascode_islands {entries centre rail dummy gate} {
    set islands [list [dummy_island $dummy $rail]]
    set sequence {}
    foreach {device source drain} $entries {
        set pairs [expr {[size $device.fingers] / 2}]
        if {[size $device.fingers] % 2 || $pairs % 2} {
            error "$device needs a finger count that is a multiple of 4"
        }
        for {set k 0} {$k < $pairs / 2} {incr k} {
            lappend sequence [cascode_island $device $source $drain $gate]
        }
    }
    lassign $centre device source drain
    set middle {}
    for {set k 0} {$k < [size $device.fingers] / 2} {incr k} {
        lappend middle [cascode_island $device $source $drain $gate]
    }
    set islands [concat $islands $sequence $middle [lreverse $sequence]]
    lappend islands [dummy_island $dummy $rail]
    return $islands
}

proc islands_width {islands} {
    set width 0.0
    foreach elements $islands {
        set width [expr {$width + [row_width $elements] + $::plan(island_gap)}]
    }
    return [expr {$width - $::plan(island_gap)}]
}

# x of the centre of every diffusion of the listed nets in a row at x
proc strip_centres {x elements nets} {
    set centres {}
    set index 0
    foreach element $elements {
        lassign $element net given
        if {$index % 2 == 0} {
            if {$given eq ""} {
                set given [expr {$net eq "-" ? $::rule(internal) : $::rule(strip)}]
            }
            if {$net in $nets} {
                lappend centres [expr {$x + $given / 2.0}]
            }
            set x [expr {$x + $given}]
        } else {
            set x [expr {$x + [lindex $element 1]}]
        }
        incr index
    }
    return $centres
}

# The unit row's drains rise on m1 to the channel's tracks and the cascodes'
# sources fall to them, so each island moves right until none of its falling
# strips meets a rising one.
proc islands_draw {kind x y w islands top bottom {rising {}}} {
    set clear [expr {2 * $::rule(m1_half) + $::rule(m1_space) + 0.02}]
    set falling [dict keys [dict get $bottom buses]]
    foreach elements $islands {
        for {set step 0} {$step < 400} {incr step} {
            set hit 0
            foreach centre [strip_centres $x $elements $falling] {
                foreach other $rising {
                    if {abs($centre - $other) < $clear} {
                        set hit 1
                    }
                }
            }
            if {!$hit} {
                break
            }
            set x [expr {$x + 0.05}]
        }
        if {$hit} {
            error "no place for a cascode island near x $x clear of the unit row's strips"
        }
        set drawn [mos_row $kind $x $y $w $elements $top $bottom]
        set x [expr {[dict get $drawn x1] + $::plan(island_gap)}]
    }
    return $x
}

# ------------------------------------------------------------------------------
# Input string
# ------------------------------------------------------------------------------
# Units side by side with li jumpers, top and bottom in turn, and a dummy at
# each end tied to the p-tap ring above. iin enters at the first unit's free
# end, the tap cg sits on the jumper after the upper units and ng leaves at
# the last unit's free end. Each of the three takes an mcon, via1 and via2
# stack for its riser.

proc string_draw {x0 y top_tap} {
    global plan rule
    set upper  [size resistor.upper_units]
    set total  [expr {$upper + [size resistor.lower_units]}]
    set length [size resistor.unit_l]
    set pitch  $plan(unit_pitch)
    set width  $rule(unit_width)
    set end    $rule(unit_end)
    set height [expr {2 * $end + $length - $rule(unit_trim)}]
    if {[size resistor.dummies] != 2} {
        error "resistor.dummies must be 2, one at each end of the string"
    }

    for {set p 0} {$p <= $total + 1} {incr p} {
        resistor_unit [expr {$x0 + $p * $pitch}] $y $length
    }
    for {set p 1} {$p < $total} {incr p} {
        set ux [expr {$x0 + $p * $pitch}]
        if {$p % 2} {
            paint_rect locali $ux [expr {$y + $height - $end}] [expr {$ux + $pitch + $width}] [expr {$y + $height}]
        } else {
            paint_rect locali $ux $y [expr {$ux + $pitch + $width}] [expr {$y + $end}]
        }
    }

    # dummies: both ends to the tap above, the lower one beside the unit
    foreach p [list 0 [expr {$total + 1}]] side {-1 1} {
        set ux [expr {$x0 + $p * $pitch}]
        paint_rect locali $ux [expr {$y + $height - $end}] [expr {$ux + $width}] $top_tap
        set outer [expr {$side < 0 ? $ux - 0.40 : $ux + $width + 0.23}]
        paint_rect locali [expr {min($ux, $outer)}] $y [expr {max($ux + $width, $outer + 0.17)}] [expr {$y + $end}]
        paint_rect locali $outer $y [expr {$outer + 0.17}] $top_tap
    }

    # pads: iin below unit 1, cg on the jumper after the upper units, ng at
    # the free end of the last unit
    set low_y  [expr {$y + $end / 2.0}]
    set high_y [expr {$y + $height - $end / 2.0}]
    set pads [dict create iin [list [expr {$x0 + $pitch + $width / 2.0}] $low_y]]
    if {$upper % 2} {
        dict set pads cg [list [expr {$x0 + $upper * $pitch + ($pitch + $width) / 2.0}] $high_y]
    } else {
        dict set pads cg [list [expr {$x0 + $upper * $pitch + ($pitch + $width) / 2.0}] $low_y]
    }
    dict set pads ng [list [expr {$x0 + $total * $pitch + $width / 2.0}] [expr {$total % 2 ? $high_y : $low_y}]]
    dict for {net point} $pads {
        lassign $point x py
        mcon_at $x $py
        via1_at $x $py
        via2_at $x $py
    }
    return [dict create pads $pads width [expr {($total + 2) * $pitch - $pitch + $width}] height $height]
}

# ------------------------------------------------------------------------------
# nMOS cell
# ------------------------------------------------------------------------------

proc nmos_build {} {
    global plan rule
    same_finger mi {mt ma mb mdn}
    same_finger mci {mct mca mcb mdc}
    if {[size mi.w] != [size mci.w]} {
        error "the nMOS cascodes must share the units' width"
    }
    set w [size mi.w]

    load meerkat_mirrors_n
    array unset ::track_span
    array unset ::gate_boxes

    # unit row, the input pair at the centre
    set order [pair_order {ma na mb nb mt nt mi ni} {mi ni}]
    set units [unit_elements $order vss ng mdn]
    set cascodes [cascode_islands {mca na load_a mcb nb load_b mct nt pg} {mci ni ng} vss mdc cg]

    set ring   $plan(ring)
    set row_x  [expr {$ring + $plan(ring_gap)}]
    set unit_y [expr {$ring + $plan(tap_channel)}]
    set low_nets  {ng na nb nt ni}
    set high_nets {load_a load_b pg ng cg}
    lassign [channel_tracks [expr {$unit_y + $w}] $low_nets] low_tracks low_top
    set strap_y   [expr {$low_top + $rule(tap_half)}]
    set cascode_y [expr {$strap_y + $plan(tap_clear)}]
    lassign [channel_tracks [expr {$cascode_y + $w}] $high_nets] high_tracks high_top

    set unit_width    [row_width $units]
    set cascode_width [islands_width $cascodes]
    set string_y [expr {$cascode_y + 0.20}]

    # the string's height sets the ring's top if it is taller than the cascodes
    set string_height [expr {2 * $rule(unit_end) + [size resistor.unit_l] - $rule(unit_trim)}]
    set string_width  [expr {([size resistor.upper_units] + [size resistor.lower_units] + 1) * $plan(unit_pitch) + $rule(unit_width)}]
    set height [expr {max($high_top, $string_y + $string_height + $plan(ring_gap)) + $ring}]
    set height [expr {ceil($height * 10.0) / 10.0}]

    # the unit row is centred on the cell, whose width the widest band sets
    set slack  [expr {$cascode_width + 2 * $plan(unit_pitch) + $plan(resistor_gap) + $string_width + 0.6}]
    set width  [expr {max($unit_width, $slack + $plan(resistor_gap)) + 2 * ($row_x)}]
    set width  [expr {ceil($width * 10.0) / 10.0}]
    set unit_x [expr {($width - $unit_width) / 2.0}]

    set ring_bottom [list vss 0 $ring]
    set ring_top    [list vss [expr {$height - $ring}] $height]
    mos_row nmos $unit_x $unit_y $w $units [dict create buses $low_tracks] [dict create tap $ring_bottom]
    set rising [strip_centres $unit_x $units [dict keys [dict remove $low_tracks ng]]]
    set string_x [islands_draw nmos $row_x $cascode_y $w $cascodes \
        [dict create buses $high_tracks tap $ring_top] [dict create buses [dict remove $low_tracks ng]] $rising]
    set string_x [expr {$string_x - $plan(island_gap) + $plan(resistor_gap)}]
    if {$string_x + $string_width + $plan(ring_gap) + $ring > $width} {
        error "the input string runs past the cell's edge"
    }
    set string [string_draw $string_x $string_y [expr {$height - $ring / 2.0}]]
    tap_ring ptap 0 0 $width $height $ring

    # a tap strip between the rows keeps both within the latch-up distance
    tap_strip ptap $ring [expr {$width - $ring}] $strap_y 0

    # risers: ng and cg from the string's pads; pg, load_a and load_b up to the top edge
    lassign [dict get $string pads iin] iin_x iin_y
    lassign [dict get $string pads cg] cg_x cg_y
    lassign [dict get $string pads ng] ng_x ng_y
    riser ng $ng_x [list [dict get $low_tracks ng] [dict get $high_tracks ng]] $ng_y
    riser cg $cg_x [list [dict get $high_tracks cg]] $cg_y
    set tops {}
    set x [expr {$row_x + $plan(riser_pitch)}]
    foreach net {load_a load_b pg} {
        riser $net $x [list [dict get $high_tracks $net]] "" [expr {$height - $rule(m3_half)}]
        dict set tops $net $x
        set x [expr {$x + $plan(riser_pitch)}]
    }
    # iin drops from its pad, clear of the cg riser beside it
    riser iin $iin_x {} [expr {$iin_y - 1.0}] $iin_y
    tracks_draw

    gates_write [file join $::out_dir meerkat_mirrors_n.gates] meerkat_mirrors_n \
        [dict create nmos_units {mi mt ma mb mdn}]
    cell_save meerkat_mirrors_n
    return [dict create width $width height $height tops $tops iin [list $iin_x [expr {$iin_y - 0.6}]]]
}

# ------------------------------------------------------------------------------
# pMOS cell
# ------------------------------------------------------------------------------
# The n-well and its tap ring enclose both rows. The tail and pg leave
# through m3 risers at the bottom edge, where the nMOS cell's risers meet them.

proc pmos_build {bottom_x} {
    global plan rule
    same_finger mpd {mpo mdp}
    same_finger mpcd {mpco mdpc}
    set w  [size mpd.w]
    set wc [size mpcd.w]

    load meerkat_mirrors_p
    array unset ::track_span
    array unset ::gate_boxes

    set order [pair_order {mpo po mpd pd} {mpd pd}]
    set units [unit_elements $order vdd pg mdp]
    set cascodes [cascode_islands {mpco po tail} {mpcd pd pg} vdd mdpc pg]

    set ring   [expr {$plan(well_overlap) + $plan(well_ring)}]
    set row_x  [expr {$ring + $plan(ring_gap)}]
    set unit_y [expr {$ring + $plan(tap_channel)}]
    set low_nets  {pg po pd}
    set high_nets {tail pg}
    lassign [channel_tracks [expr {$unit_y + $w}] $low_nets] low_tracks low_top
    set strap_y   [expr {$low_top + $rule(tap_half)}]
    set cascode_y [expr {$strap_y + $plan(tap_clear)}]
    lassign [channel_tracks [expr {$cascode_y + $wc}] $high_nets] high_tracks high_top

    set unit_width    [row_width $units]
    set cascode_width [islands_width $cascodes]
    set width  [expr {max($unit_width, $cascode_width) + 2 * ($row_x)}]
    set width  [expr {ceil(max($width, [dict get $bottom_x width]) * 10.0) / 10.0}]
    set height [expr {ceil(($high_top + $plan(tap_channel) / 2.0 + $ring) * 10.0) / 10.0}]

    set inner_bottom [list vdd $plan(well_overlap) $ring]
    set inner_top    [list vdd [expr {$height - $ring}] [expr {$height - $plan(well_overlap)}]]
    set unit_x [expr {($width - $unit_width) / 2.0}]
    mos_row pmos $unit_x $unit_y $w $units [dict create buses $low_tracks] [dict create tap $inner_bottom]
    set rising [strip_centres $unit_x $units [dict keys [dict remove $low_tracks pg]]]
    set right [islands_draw pmos [expr {($width - $cascode_width) / 2.0}] $cascode_y $wc $cascodes \
        [dict create buses $high_tracks tap $inner_top] [dict create buses [dict remove $low_tracks pg]] $rising]
    if {$right - $plan(island_gap) + $row_x > $width} {
        error "the pMOS cascodes run past the cell's edge"
    }
    nwell_ring 0 0 $width $height $plan(well_ring) $plan(well_overlap)
    tap_strip ntap $ring [expr {$width - $ring}] $strap_y 0

    set tops [dict get $bottom_x tops]
    riser pg [dict get $tops pg] [list [dict get $low_tracks pg] [dict get $high_tracks pg]] $rule(m3_half)
    riser tail [expr {[dict get $tops pg] + $plan(riser_pitch)}] [list [dict get $high_tracks tail]] \
        "" [expr {$height - $rule(m3_half)}]
    tracks_draw

    gates_write [file join $::out_dir meerkat_mirrors_p.gates] meerkat_mirrors_p \
        [dict create pmos_units {mpd mpo mdp}]
    cell_save meerkat_mirrors_p
    return [dict create width $width height $height tail_x [expr {[dict get $tops pg] + $plan(riser_pitch)}]]
}

# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------
# Labels sit on paint of the top cell's own, drawn over the subcell's metal.

proc port_label {net layer x0 y0 x1 y1} {
    paint_rect $layer $x0 $y0 $x1 $y1
    net_label $net $layer $x0 $y0 $x1 $y1 1
}

proc block_build {} {
    global plan rule sizing_file out_dir mag_dir
    uplevel #0 [list source $sizing_file]
    file mkdir $out_dir $mag_dir
    file delete -force [file join $out_dir meerkat_mirrors.gds]
    drc off

    set n [nmos_build]
    set p [pmos_build $n]
    set p_y [expr {[dict get $n height] + $plan(well_gap)}]

    load meerkat_mirrors
    box 0um 0um 0um 0um
    getcell meerkat_mirrors_n
    identify nmos
    box 0um [on_grid $p_y]um 0um [on_grid $p_y]um
    getcell meerkat_mirrors_p
    identify pmos

    # pg joins across the gap; ports on m3 above the pMOS cell or on the rings
    set half $rule(m3_half)
    set tops [dict get $n tops]
    set top_y [expr {$p_y + [dict get $p height]}]
    set pg_x [dict get $tops pg]
    paint_rect metal3 [expr {$pg_x - $half}] [expr {[dict get $n height] - 2 * $half}] \
        [expr {$pg_x + $half}] [expr {$p_y + 2 * $half}]
    foreach net {load_a load_b} {
        set x [dict get $tops $net]
        port_label $net metal3 [expr {$x - $half}] [expr {[dict get $n height] - 1.0}] \
            [expr {$x + $half}] [expr {[dict get $n height] - 2 * $half}]
    }
    lassign [dict get $n iin] x y
    port_label iin metal3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set tail_x [dict get $p tail_x]
    port_label tail metal3 [expr {$tail_x - $half}] [expr {$top_y - 1.0}] [expr {$tail_x + $half}] \
        [expr {$top_y - 2 * $half}]
    port_label vss metal1 0 0 [dict get $n width] $plan(ring)
    port_label vdd metal1 $plan(well_overlap) [expr {$top_y - $plan(well_overlap) - $plan(well_ring)}] \
        [expr {[dict get $p width] - $plan(well_overlap)}] [expr {$top_y - $plan(well_overlap)}]

    set width [expr {max([dict get $n width], [dict get $p width])}]
    puts [format "meerkat_mirrors %.2f x %.2f um, %.0f um2" $width $top_y [expr {$width * $top_y}]]
    cell_save meerkat_mirrors
    gds write [file join $out_dir meerkat_mirrors.gds]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
# Magic leaves with status 0 after a script error, so catch it and exit 1.

if {[catch {block_build} message]} {
    puts stderr "mirrors.tcl: $message"
    exit 1
}
quit -noprompt
