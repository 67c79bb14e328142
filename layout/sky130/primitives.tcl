# ------------------------------------------------------------------------------
# primitives.tcl    Magic layout primitives for SKY130 blocks
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------
# Distances in um, at or above the sky130A minimum. Contact rectangles follow
# Magic's convention: licon and mcon are drawn at cut size, via1 and via2
# include their metal border.

array set ::rule {
    contact          0.17
    diff_contact     0.06
    strip            0.29
    internal         0.30
    li_end           0.08
    head             0.50
    endcap           0.13
    pc_low           0.25
    pc_high          0.42
    pc_inset         0.30
    pc_border        0.08
    short_gate       0.33
    head_half        0.165
    poly_space       0.21
    li_space         0.17
    m1_space         0.14
    tap_half         0.205
    tap_inset        0.12
    track_half       0.15
    track_end        0.20
    m1_half          0.13
    via1_half        0.13
    via2_half        0.14
    m3_half          0.20
    stub_clear       0.40
    unit_width       0.35
    unit_end         2.16
    unit_trim        0.16
}

# ------------------------------------------------------------------------------
# Cells and sizes
# ------------------------------------------------------------------------------
# The generator sets mag_dir and sources the sizing into ::sz. Magic renames
# a cell saved under a path, so cells are saved from inside the directory.

proc cell_save {name} {
    set back [pwd]
    cd $::mag_dir
    save $name
    cd $back
}

proc size {key} {
    return $::sz($key)
}

proc same_finger {reference devices} {
    foreach device $devices {
        foreach field {w l} {
            if {[size $device.$field] != [size $reference.$field]} {
                error "$device.$field differs from $reference.$field"
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Painting
# ------------------------------------------------------------------------------

proc on_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc paint_rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    paint $layer
}

proc net_label {text layer x0 y0 x1 y1 {port 0}} {
    box [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    label $text c $layer
    if {$port} {
        port make
    }
}

# ------------------------------------------------------------------------------
# Vias
# ------------------------------------------------------------------------------
# Each pad carries the one-direction surround: m1 along y, m2 along x, so a
# via lands on a vertical m1 strip and a horizontal m2 track.

proc via1_at {x y} {
    set half $::rule(via1_half)
    paint_rect metal1 [expr {$x - $half}] [expr {$y - $half - 0.03}] \
                      [expr {$x + $half}] [expr {$y + $half + 0.03}]
    paint_rect metal2 [expr {$x - $half - 0.03}] [expr {$y - $half}] \
                      [expr {$x + $half + 0.03}] [expr {$y + $half}]
    paint_rect via1   [expr {$x - $half}] [expr {$y - $half}] \
                      [expr {$x + $half}] [expr {$y + $half}]
}

proc via2_at {x y} {
    set half $::rule(via2_half)
    set m3   $::rule(m3_half)
    paint_rect metal2 [expr {$x - $half - 0.045}] [expr {$y - $half}] \
                      [expr {$x + $half + 0.045}] [expr {$y + $half}]
    paint_rect metal3 [expr {$x - $m3}] [expr {$y - $m3}] [expr {$x + $m3}] [expr {$y + $m3}]
    paint_rect via2   [expr {$x - $half}] [expr {$y - $half}] \
                      [expr {$x + $half}] [expr {$y + $half}]
}

proc mcon_at {x y} {
    set half [expr {$::rule(contact) / 2.0}]
    paint_rect mcon [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# ------------------------------------------------------------------------------
# Tracks and risers
# ------------------------------------------------------------------------------
# A track is a horizontal m2 line of one net at one y. Rows and risers touch
# tracks; tracks_draw paints each once it knows its whole extent.

proc track_touch {net y x} {
    set key [list $net [on_grid $y]]
    if {[info exists ::track_span($key)]} {
        lassign $::track_span($key) low high
        set ::track_span($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set ::track_span($key) [list $x $x]
    }
}

proc tracks_draw {} {
    set end  $::rule(track_end)
    set half $::rule(track_half)
    set keys [lsort [array names ::track_span]]
    foreach key $keys {
        lassign $key net y
        lassign $::track_span($key) low high
        foreach other $keys {
            lassign $other other_net other_y
            if {$other_net eq $net || abs($other_y - $y) >= 2 * $half + $::rule(m1_space)} {
                continue
            }
            lassign $::track_span($other) other_low other_high
            if {$other_low - $end < $high + $end + $::rule(m1_space) &&
                $low - $end < $other_high + $end + $::rule(m1_space)} {
                error "track $net at $y collides with track $other_net at $other_y"
            }
        }
        paint_rect metal2 [expr {$low - $end}] [expr {$y - $half}] \
                          [expr {$high + $end}] [expr {$y + $half}]
    }
    array unset ::track_span
}

proc riser {net x stops {low ""} {high ""}} {
    set ends $stops
    if {$low ne ""} {lappend ends $low}
    if {$high ne ""} {lappend ends $high}
    set bottom [tcl::mathfunc::min {*}$ends]
    set top    [tcl::mathfunc::max {*}$ends]
    foreach y $stops {
        via2_at $x $y
        track_touch $net $y $x
    }
    set half $::rule(m3_half)
    paint_rect metal3 [expr {$x - $half}] [expr {$bottom - $half}] \
                      [expr {$x + $half}] [expr {$top + $half}]
}

# ------------------------------------------------------------------------------
# Taps and wells
# ------------------------------------------------------------------------------

proc tap_layers {kind} {
    if {$kind eq "ptap"} {
        return {psd psc}
    }
    return {nsd nsc}
}

# Horizontal tap strip centred on y; returns the y range of its li.
proc tap_strip {kind x0 x1 y {rail 1}} {
    lassign [tap_layers $kind] tap contact
    set half   $::rule(tap_half)
    set inset  $::rule(tap_inset)
    set cut    [expr {$::rule(contact) / 2.0}]
    paint_rect $tap     $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
    paint_rect $contact [expr {$x0 + $inset}] [expr {$y - $cut}] \
                        [expr {$x1 - $inset}] [expr {$y + $cut}]
    paint_rect locali   $x0 [expr {$y - $cut}] $x1 [expr {$y + $cut}]
    if {$rail} {
        paint_rect mcon   [expr {$x0 + $inset}] [expr {$y - $cut}] \
                          [expr {$x1 - $inset}] [expr {$y + $cut}]
        paint_rect metal1 $x0 [expr {$y - $cut - 0.06}] $x1 [expr {$y + $cut + 0.06}]
    }
    return [list [expr {$y - $cut}] [expr {$y + $cut}]]
}

# Closed tap ring on the outer box; li covers the whole ring, m1 the listed sides.
proc tap_ring {kind x0 y0 x1 y1 width {metal_sides {left right top bottom}}} {
    lassign [tap_layers $kind] tap contact
    set cut    $::rule(contact)
    set side   [expr {($width - $cut) / 2.0}]
    set ix0    [expr {$x0 + $width}]
    set iy0    [expr {$y0 + $width}]
    set ix1    [expr {$x1 - $width}]
    set iy1    [expr {$y1 - $width}]
    set sides [dict create \
        bottom [list $x0  $y0  $x1  $iy0] \
        top    [list $x0  $iy1 $x1  $y1 ] \
        left   [list $x0  $iy0 $ix0 $iy1] \
        right  [list $ix1 $iy0 $x1  $iy1]]
    dict for {name shape} $sides {
        paint_rect $tap    {*}$shape
        paint_rect locali  {*}$shape
        if {$name in $metal_sides} {
            paint_rect metal1 {*}$shape
        }
    }

    # cuts stop short of the corners so licon and mcon keep their spacing
    set along_x0 [expr {$x0 + $::rule(tap_inset)}]
    set along_x1 [expr {$x1 - $::rule(tap_inset)}]
    set along_y0 [expr {$iy0 + 0.2}]
    set along_y1 [expr {$iy1 - 0.2}]
    set cuts [dict create \
        bottom [list $along_x0 [expr {$y0 + $side}] $along_x1 [expr {$y0 + $side + $cut}]] \
        top    [list $along_x0 [expr {$y1 - $side - $cut}] $along_x1 [expr {$y1 - $side}]] \
        left   [list [expr {$x0 + $side}] $along_y0 [expr {$x0 + $side + $cut}] $along_y1] \
        right  [list [expr {$x1 - $side - $cut}] $along_y0 [expr {$x1 - $side}] $along_y1]]
    dict for {name shape} $cuts {
        paint_rect $contact {*}$shape
        if {$name in $metal_sides} {
            paint_rect mcon {*}$shape
        }
    }
}

# n-well box with an n-tap ring inset by the well overlap.
proc nwell_ring {x0 y0 x1 y1 width overlap {metal_sides {left right top bottom}}} {
    paint_rect nwell $x0 $y0 $x1 $y1
    tap_ring ntap [expr {$x0 + $overlap}] [expr {$y0 + $overlap}] \
        [expr {$x1 - $overlap}] [expr {$y1 - $overlap}] $width $metal_sides
}

# ------------------------------------------------------------------------------
# MOS rows
# ------------------------------------------------------------------------------
# One diffusion with gates across it. elements alternate diffusion and gate:
#   diffusion   net | {net width}      net "-" is an uncontacted internal node
#   gate        {net length device}    device tags the finger for centroids
# top and bottom describe the two sides of the row:
#   buses       {net y ...}            m2 track per net on that side
#   tap         {net y0 y1}            li of a tap strip on that side
# Signal diffusions go up or down on m1 to their track. Diffusions and gates
# on a tap net reach its li directly. Gate heads sit on the side of their
# net; heads of one net next to each other share an li strap and one stub.

proc row_side {buses {tap ""}} {
    set spec [dict create buses $buses]
    if {$tap ne ""} {
        dict set spec tap $tap
    }
    return $spec
}

proc row_width {elements {strip ""}} {
    if {$strip eq ""} {
        set strip $::rule(strip)
    }
    set width 0.0
    set index 0
    foreach element $elements {
        if {$index % 2 == 0} {
            lassign $element net given
            if {$given eq ""} {
                set given [expr {$net eq "-" ? $::rule(internal) : $strip}]
            }
            set width [expr {$width + $given}]
        } else {
            set width [expr {$width + [lindex $element 1]}]
        }
        incr index
    }
    return $width
}

# Series stack: count gates on one diffusion with uncontacted nodes between.
proc series_elements {drain gate source length count {device ""}} {
    set elements [list $drain]
    for {set k 0} {$k < $count} {incr k} {
        if {$k > 0} {
            lappend elements -
        }
        lappend elements [list $gate $length $device]
    }
    lappend elements $source
    return $elements
}

proc side_geometry {side x y w} {
    if {$side eq "top"} {
        return [list [expr {$y + $w}] 1]
    }
    return [list $y -1]
}

proc mos_row {kind x y w elements top bottom {strip ""}} {
    global rule
    if {$strip eq ""} {set strip $rule(strip)}
    if {$kind eq "nmos"} {
        lassign {ndiff nfet ndc} diffusion_layer fet_layer contact_layer
    } else {
        lassign {pdiff pfet pdc} diffusion_layer fet_layer contact_layer
    }
    if {[llength $elements] % 2 != 1} {
        error "mos_row needs diffusion, gate, ..., diffusion"
    }
    set sides [dict create top $top bottom $bottom]

    # columns
    set cursor $x
    set diffusions {}
    set gates {}
    set index 0
    foreach element $elements {
        if {$index % 2 == 0} {
            lassign $element net width
            if {$width eq ""} {
                set width [expr {$net eq "-" ? $rule(internal) : $strip}]
            }
            lappend diffusions [dict create net $net x0 $cursor x1 [expr {$cursor + $width}] \
                center [expr {$cursor + $width / 2.0}]]
            set cursor [expr {$cursor + $width}]
        } else {
            lassign $element net length device
            lappend gates [dict create net $net x0 $cursor x1 [expr {$cursor + $length}] \
                center [expr {$cursor + $length / 2.0}] length $length device $device index $index]
            set cursor [expr {$cursor + $length}]
        }
        incr index
    }
    set x_end $cursor

    paint_rect $diffusion_layer $x $y $x_end [expr {$y + $w}]
    foreach gate $gates {
        paint_rect $fet_layer [dict get $gate x0] $y [dict get $gate x1] [expr {$y + $w}]
        set device [dict get $gate device]
        if {$device ne ""} {
            lappend ::gate_boxes($device) [list [on_grid [dict get $gate x0]] [on_grid $y] \
                [on_grid [dict get $gate x1]] [on_grid [expr {$y + $w}]]]
        }
    }

    # connection side of every gate and diffusion
    set gate_side {}
    foreach gate $gates {
        lappend gate_side [connection_side [dict get $gate net] $sides]
    }
    set diffusion_side {}
    foreach diffusion $diffusions {
        set net [dict get $diffusion net]
        if {$net eq "-"} {
            lappend diffusion_side none
        } else {
            lappend diffusion_side [connection_side $net $sides]
        }
    }

    # x of every m1 strip, needed to place gate stubs clear of them
    set strips {}
    set metal {}
    foreach diffusion $diffusions side $diffusion_side {
        set on_metal [expr {$side in {top bottom} &&
            [dict exists [dict get $sides $side] buses [dict get $diffusion net]]}]
        lappend metal $on_metal
        if {$on_metal} {
            lappend strips [dict get $diffusion center]
        }
    }

    # gate heads, straps and stubs
    set reach [dict create top [expr {$y + $w + $rule(endcap)}] bottom [expr {$y - $rule(endcap)}]]
    set straps [dict create top {} bottom {}]
    foreach side {top bottom} {
        lassign [side_geometry $side $x $y $w] edge direction
        set other [expr {$side eq "top" ? "bottom" : "top"}]
        lassign [side_geometry $other $x $y $w] other_edge other_direction

        # heads grouped by poly: short gates next to each other share one bar
        set groups {}
        set previous -1
        foreach gate $gates where $gate_side {
            if {$where ne $side} {
                continue
            }
            set short [expr {[dict get $gate length] < $rule(short_gate)}]
            if {$short && [llength $groups] > 0} {
                set last [lindex $groups end]
                if {[dict get $last short] && [dict get $last net] eq [dict get $gate net] &&
                    [dict get $gate index] == $previous + 2} {
                    dict set last x1 [dict get $gate x1]
                    dict set last center_high [dict get $gate center]
                    dict lappend last members $gate
                    lset groups end $last
                    set previous [dict get $gate index]
                    continue
                }
            }
            lappend groups [dict create net [dict get $gate net] short $short \
                x0 [dict get $gate x0] x1 [dict get $gate x1] \
                center_low [dict get $gate center] center_high [dict get $gate center] \
                members [list $gate]]
            set previous [dict get $gate index]
        }

        set pads {}
        foreach group $groups {
            foreach gate [dict get $group members] {
                paint_rect poly [dict get $gate x0] $edge [dict get $gate x1] \
                    [expr {$edge + $direction * $rule(head)}]
            }
            if {[dict get $group short]} {
                set head_x0 [expr {min([dict get $group x0], [dict get $group center_low] - $rule(head_half))}]
                set head_x1 [expr {max([dict get $group x1], [dict get $group center_high] + $rule(head_half))}]
                paint_rect poly $head_x0 [expr {$edge + $direction * $rule(endcap)}] \
                    $head_x1 [expr {$edge + $direction * $rule(head)}]
                set pc_x0 [expr {$head_x0 + $rule(pc_border)}]
                set pc_x1 [expr {$head_x1 - $rule(pc_border)}]
            } else {
                set head_x0 [dict get $group x0]
                set head_x1 [dict get $group x1]
                set inset [expr {min($rule(pc_inset), ([dict get $group x1] - [dict get $group x0] - $rule(contact)) / 2.0)}]
                set pc_x0 [expr {$head_x0 + $inset}]
                set pc_x1 [expr {$head_x1 - $inset}]
            }
            if {[llength $pads] > 0} {
                set gap [expr {$head_x0 - [dict get [lindex $pads end] head_x1]}]
                if {$gap < $rule(poly_space) - 1e-6} {
                    error "gate heads [dict get $group net] too close ($gap um) on $side"
                }
            }
            paint_rect pc $pc_x0 [expr {$edge + $direction * $rule(pc_low)}] \
                $pc_x1 [expr {$edge + $direction * $rule(pc_high)}]
            lappend pads [dict create net [dict get $group net] head_x1 $head_x1 \
                pc_x0 $pc_x0 pc_x1 $pc_x1 members [dict get $group members]]
        }
        if {[llength $pads] > 0} {
            dict set reach $side [expr {$edge + $direction * $rule(head)}]
        }

        # straps over consecutive pads of one net
        set runs {}
        foreach pad $pads {
            if {[llength $runs] > 0 && [dict get [lindex $runs end] net] eq [dict get $pad net]} {
                set run [lindex $runs end]
                dict set run pc_x1 [dict get $pad pc_x1]
                dict lappend run pads $pad
                lset runs end $run
            } else {
                lappend runs [dict create net [dict get $pad net] pc_x0 [dict get $pad pc_x0] \
                    pc_x1 [dict get $pad pc_x1] pads [list $pad]]
            }
        }
        set strap_low  [expr {$edge + $direction * $rule(pc_low)}]
        set strap_high [expr {$edge + $direction * $rule(pc_high)}]
        set previous_end ""
        foreach run $runs {
            set strap_x0 [expr {[dict get $run pc_x0] - $rule(li_end)}]
            set strap_x1 [expr {[dict get $run pc_x1] + $rule(li_end)}]
            if {$previous_end ne "" && $strap_x0 - $previous_end < $rule(li_space) - 1e-6} {
                error "gate straps too close on $side near x $strap_x0"
            }
            set previous_end $strap_x1
            paint_rect locali $strap_x0 $strap_low $strap_x1 $strap_high
            dict lappend straps $side [list $strap_x0 $strap_x1]

            set net [dict get $run net]
            set spec [dict get $sides $side]
            if {[dict exists $spec buses $net]} {
                set bus_y [dict get $spec buses $net]
                set stub [stub_position $run $diffusions $metal $strips $strap_x0 $strap_x1]
                mcon_at $stub [expr {($strap_low + $strap_high) / 2.0}]
                set pad [expr {$rule(via1_half) + 0.03}]
                set m1_low  [expr {min($strap_low, $strap_high) - 0.06}]
                set m1_high [expr {max($strap_low, $strap_high) + 0.06}]
                paint_rect metal1 [expr {$stub - $rule(m1_half)}] [expr {min($m1_low, $bus_y - $pad)}] \
                    [expr {$stub + $rule(m1_half)}] [expr {max($m1_high, $bus_y + $pad)}]
                via1_at $stub $bus_y
                track_touch $net $bus_y $stub
                lappend strips $stub
            } else {
                lassign [dict get $spec tap] tap_net tap_low tap_high
                set far [expr {$side eq "top" ? $tap_high : $tap_low}]
                paint_rect locali $strap_x0 $strap_low $strap_x1 $far
            }
        }

        # endcaps of the gates whose heads are on the other side
        foreach gate $gates where $gate_side {
            if {$where eq $other} {
                paint_rect poly [dict get $gate x0] $edge [dict get $gate x1] \
                    [expr {$edge + $direction * $rule(endcap)}]
            }
        }
    }

    # diffusion contacts and their connections
    set half_cut [expr {$rule(contact) / 2.0}]
    foreach diffusion $diffusions side $diffusion_side {
        if {$side eq "none"} {
            continue
        }
        set net    [dict get $diffusion net]
        set center [dict get $diffusion center]
        set cut_x0     [expr {$center - $half_cut}]
        set cut_x1     [expr {$center + $half_cut}]
        paint_rect $contact_layer $cut_x0 [expr {$y + $rule(diff_contact)}] $cut_x1 [expr {$y + $w - $rule(diff_contact)}]
        paint_rect locali $cut_x0 [expr {$y + $rule(diff_contact) - $rule(li_end)}] \
            $cut_x1 [expr {$y + $w - $rule(diff_contact) + $rule(li_end)}]

        set spec [dict get $sides $side]
        if {[dict exists $spec buses $net]} {
            set bus_y [dict get $spec buses $net]
            set pad [expr {$rule(via1_half) + 0.03}]
            if {($side eq "top" && $bus_y < $y + $pad) || ($side eq "bottom" && $bus_y > $y + $w - $pad)} {
                error "track $net at $bus_y lies beyond the row on the tap side"
            }
            paint_rect mcon $cut_x0 [expr {$y + $rule(diff_contact)}] $cut_x1 [expr {$y + $w - $rule(diff_contact)}]
            paint_rect metal1 [expr {$center - $rule(m1_half)}] [expr {min($y, $bus_y - $pad)}] \
                [expr {$center + $rule(m1_half)}] [expr {max($y + $w, $bus_y + $pad)}]
            via1_at $center $bus_y
            track_touch $net $bus_y $center
            continue
        }

        # tap net: li straight into every tap strip not blocked by a strap
        set reached 0
        foreach tap_side {top bottom} {
            set tap_spec [dict get $sides $tap_side]
            if {![dict exists $tap_spec tap] || [lindex [dict get $tap_spec tap] 0] ne $net} {
                continue
            }
            set blocked 0
            foreach strap [dict get $straps $tap_side] {
                lassign $strap strap_low_x strap_high_x
                if {$strap_low_x < $cut_x1 + $rule(li_space) && $cut_x0 - $rule(li_space) < $strap_high_x} {
                    set blocked 1
                }
            }
            if {$blocked} {
                continue
            }
            lassign [dict get $tap_spec tap] tap_net tap_low tap_high
            if {$tap_side eq "top"} {
                paint_rect locali $cut_x0 [expr {$y + $w}] $cut_x1 $tap_high
            } else {
                paint_rect locali $cut_x0 $tap_low $cut_x1 $y
            }
            set reached 1
        }
        if {!$reached} {
            error "diffusion $net at x $center cannot reach its tap"
        }
    }

    return [dict create x0 $x x1 $x_end top [dict get $reach top] bottom [dict get $reach bottom]]
}

proc connection_side {net sides} {
    foreach side {top bottom} {
        if {[dict exists [dict get $sides $side] buses $net]} {
            return $side
        }
    }
    foreach side {top bottom} {
        set spec [dict get $sides $side]
        if {[dict exists $spec tap] && [lindex [dict get $spec tap] 0] eq $net} {
            return $side
        }
    }
    error "net $net has neither a track nor a tap beside the row"
}

# Stub x for a strap: a gate centre of the run, or a diffusion under the strap
# without m1 of its own, nearest the middle of the strap and clear of every
# m1 strip of the row, since a track may lie over the row itself.
proc stub_position {run diffusions metal strips strap_x0 strap_x1} {
    set candidates {}
    foreach pad [dict get $run pads] {
        foreach gate [dict get $pad members] {
            lappend candidates [dict get $gate center]
        }
    }
    foreach diffusion $diffusions on_metal $metal {
        set center [dict get $diffusion center]
        if {!$on_metal && $center - 0.085 >= $strap_x0 && $center + 0.085 <= $strap_x1} {
            lappend candidates $center
        }
    }
    set middle [expr {($strap_x0 + $strap_x1) / 2.0}]
    set best ""
    foreach candidate $candidates {
        set clear 1
        foreach strip $strips {
            if {abs($strip - $candidate) < $::rule(stub_clear) - 1e-6} {
                set clear 0
            }
        }
        if {$clear && ($best eq "" || abs($candidate - $middle) < abs($best - $middle))} {
            set best $candidate
        }
    }
    if {$best eq ""} {
        error "no room for the [dict get $run net] gate stub on $side"
    }
    return $best
}

# ------------------------------------------------------------------------------
# Resistor units
# ------------------------------------------------------------------------------
# res_high_po_0p35 unit, lower left at x y. Magic reports l as the drawn body
# plus 0.16 um, so the body is drawn that much shorter than the netlist L.

proc resistor_unit {x y length} {
    set width [expr {$x + $::rule(unit_width)}]
    set body  [expr {$length - $::rule(unit_trim)}]
    set end   $::rule(unit_end)
    paint_rect xpc      $x $y $width [expr {$y + $end}]
    paint_rect ppolyres $x [expr {$y + $end}] $width [expr {$y + $end + $body}]
    paint_rect xpc      $x [expr {$y + $end + $body}] $width [expr {$y + 2 * $end + $body}]
    return [expr {2 * $end + $body}]
}

# ------------------------------------------------------------------------------
# Centroids
# ------------------------------------------------------------------------------

proc centroid {device} {
    set sum_x 0.0
    set sum_y 0.0
    set sum_area 0.0
    foreach shape $::gate_boxes($device) {
        lassign $shape x0 y0 x1 y1
        set area [expr {($x1 - $x0) * ($y1 - $y0)}]
        set sum_x [expr {$sum_x + $area * ($x0 + $x1) / 2.0}]
        set sum_y [expr {$sum_y + $area * ($y0 + $y1) / 2.0}]
        set sum_area [expr {$sum_area + $area}]
    }
    return [list [expr {$sum_x / $sum_area}] [expr {$sum_y / $sum_area}]]
}

# Gate boxes of the listed arrays, one line a finger, for the centroid check:
#   cell NAME / array NAME / device NAME x0 y0 x1 y1 (um, in the cell)
proc gates_write {path cell arrays} {
    set channel [open $path w]
    puts $channel "# gates of $cell, written by the layout generator"
    puts $channel "cell $cell"
    dict for {array devices} $arrays {
        puts $channel "array $array"
        foreach device $devices {
            foreach box $::gate_boxes($device) {
                puts $channel "device $device $box"
            }
        }
    }
    close $channel
}

