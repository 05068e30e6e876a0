# Shared procedures of the layout generators

proc um {value} { return "${value}um" }

proc draw {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}

# Places an instance of celldef with its origin at (x, y), turned by angle.
proc place {celldef name x y {angle 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $celldef $angle child 0 0 parent [um $x] [um $y]
    identify $name
}

proc start_cell {name} {
    drc off
    snap internal
    load $name -silent
    box 0um 0um 0um 0um
}

# Runs a kit device generator once and returns the cell it drew, so the
# caller can place as many copies as it needs.
proc device_cell {generator args} {
    magic::gencell $generator device_probe {*}$args
    set celldef [instance list celldef device_probe]
    select cell device_probe
    delete
    return $celldef
}

proc finish_cell {name} {
    file mkdir build/gds
    select top cell
    gds write build/gds/$name.gds
}

# Transistor rows and the track router, shared by the analog generators. A
# generator reads its parameter file, calls layout_defaults, sets members,
# orient and shielded, and then sizes, draws and routes its groups.
proc read_json {path} {
    package require json
    set handle [open $path]
    set record [json::json2dict [read $handle]]
    close $handle
    return $record
}

proc read_sizing {name} {
    global sizing
    set root [file join [file dirname [info script]] ..]
    set sizing [read_json [file join $root sizing $name.json]]
}

proc layout_defaults {} {
    uplevel #0 {
        # Finger geometry in the finger's own frame, as the kit's generator draws it
        # with the gate contact on top. The source and drain strips are shifted down
        # by sd_shift, and the gate pad ends gate_far above the diffusion.
        array set sd_shift {n 0.155 p 0.18}
        array set gate_far {n 0.235 p 0.255}
        set strip_half 0.115
        set overhang 0.29
        set finger_gap 1.0
        set ring_clearance 1.0

        # Rings, tracks and columns
        set ring 0.6
        set margin 0.6
        set track_pitch 0.8
        set track_half 0.2
        set first_track 0.7
        set column_pitch 0.75
        set column_half 0.2
        set bridge_pitch 1.0

        # Ends of collinear columns stay this far apart: the via overhang at both
        # ends, the stretch a short column gets for the metal3 minimum area, and the
        # spacing. Bridges keep their own overhang and spacing along x.
        set column_end_gap 1.1
        set bridge_end_gap 0.8

        set track_count 0
        set column_count 0
        set bridge_count 0
        set m3_zones {}
        set m4_zones {}
        array set orient {}
        array set shielded {}
    }
}

proc device {name key} {
    global sizing
    return [dict get $sizing devices $name $key]
}

proc fmt {value} { return [format %.3f $value] }

# Topology
# Each finger: instance, device, drain, gate, source. Dummies use the
# device of their group and have every terminal on the rail.
proc fingers_of {device instance drain gate source {count ""}} {
    if {$count eq ""} { set count [device $device nf] }
    set result {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend result [list ${instance}_$index $device $drain $gate $source]
    }
    return $result
}

# ABBA ABBA ... for a differential pair with an even finger count
proc centroid {group nets_a nets_b} {
    set device M$group
    set count [device $device nf]
    set result {}
    set index(A) 0
    set index(B) 0
    for {set slot 0} {$slot < 2 * $count} {incr slot} {
        set side [expr {($slot % 4 == 0 || $slot % 4 == 3) ? "A" : "B"}]
        set nets [expr {$side eq "A" ? $nets_a : $nets_b}]
        incr index($side)
        lappend result [list ${device}${side}_$index($side) $device {*}$nets]
    }
    return $result
}

proc dummy {group index device rail} {
    return [list DM${group}_$index $device $rail $rail $rail]
}

proc with_dummies {group device rail fingers} {
    global sizing
    set count [dict get $sizing dummies M$group]
    set left {}
    set right {}
    for {set index 1} {$index <= $count} {incr index} {
        if {$index % 2} {
            lappend left [dummy $group $index $device $rail]
        } else {
            lappend right [dummy $group $index $device $rail]
        }
    }
    return [concat [lreverse $left] $fingers $right]
}

# Every finger is its own nf 1 instance, because the kit's models bin by
# the W of a whole instance
proc finger_cell {name} {
    global finger_cells
    set model [device $name model]
    set key $model/[device $name finger]/[device $name l]
    if {![info exists finger_cells($key)]} {
        set finger_cells($key) [device_cell sky130::sky130_fd_pr__$model \
            w [device $name finger] l [device $name l] nf 1 guard 0 topc 1 botc 0]
    }
    return $finger_cells($key)
}

proc type_of {name} {
    return [expr {[string match nfet* [device $name model]] ? "n" : "p"}]
}

proc rail_of {type} { return [expr {$type eq "n" ? "VSS" : "VDD"}] }

proc lappend_unique {listname value} {
    upvar $listname values
    if {[lsearch -exact $values $value] < 0} { lappend values $value }
}

# Tracks are metal2 runs that the router joins with metal3 columns. Each has
# a y, the x span it may take (allowed) and the x span it must cover (needed).

proc add_track {net y allowed_1 allowed_2 needed_1 needed_2 {kind m2}} {
    global track_count track
    set index [incr track_count]
    set track($index,net) $net
    set track($index,y) $y
    set track($index,a) $allowed_1
    set track($index,b) $allowed_2
    set track($index,c) $needed_1
    set track($index,d) $needed_2
    set track($index,kind) $kind
    set track($index,vias) {}
    return $index
}

# Transistor groups
proc size_group {group} {
    global members orient shielded sd_shift gate_far ring margin track_pitch track_half first_track
    global finger_gap overhang ring_clearance group_info
    if {![info exists orient($group)]} { set orient($group) 0 }
    set type [type_of [lindex $members($group) 0 1]]
    set rail [rail_of $type]
    set sd_nets {}
    set gate_nets {}
    set width 0.0
    set tallest 0.0
    foreach finger $members($group) {
        lassign $finger instance name drain gate source
        if {![string match DM* $instance]} {
            if {$drain ne $rail} { lappend_unique sd_nets $drain }
            if {$source ne $rail} { lappend_unique sd_nets $source }
            lappend_unique gate_nets $gate
        }
        set width [expr {$width + [device $name l] + $finger_gap}]
        set tallest [expr {max($tallest, [device $name finger])}]
    }
    set uses_rail 0
    foreach finger $members($group) {
        if {[lsearch -exact [lrange $finger 2 4] $rail] >= 0} { set uses_rail 1 }
    }
    if {$uses_rail} { lappend sd_nets $rail }
    if {[info exists shielded($group)]} {
        set gate_nets [linsert $gate_nets 1 $rail]
    }
    set width [expr {$width - $finger_gap + 2 * ($overhang + $ring + $ring_clearance)}]

    set sd_end [expr {$tallest / 2 + $sd_shift($type)}]
    set gate_end [expr {$tallest / 2 + $gate_far($type)}]
    foreach side {sd gate} end [list $sd_end $gate_end] {
        set count [llength [set ${side}_nets]]
        set need($side) [expr {$end + $first_track + ($count - 1) * $track_pitch + $track_half + $margin}]
    }
    if {$orient($group) == 0} {
        set below $need(sd)
        set above $need(gate)
    } else {
        set below $need(gate)
        set above $need(sd)
    }
    dict set group_info $group [dict create type $type rail $rail sd_nets $sd_nets \
        gate_nets $gate_nets width $width below $below above $above \
        height [expr {2 * $ring + $below + $above}] sd_end $sd_end gate_end $gate_end]
}

proc info_of {group key} {
    global group_info
    return [dict get $group_info $group $key]
}

proc set_info {group key value} {
    global group_info
    dict set group_info $group $key $value
}

proc draw_via1 {x y} {
    draw via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc draw_via2 {x y} {
    draw via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc draw_via3 {x y} {
    draw via3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# Metal1 from a terminal end to its track, with a pad for the via
proc drop {x from to half} {
    set y1 [expr {min($from, $to)}]
    set y2 [expr {max($from, $to)}]
    draw m1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    draw m1 [expr {$x - 0.18}] [expr {$to - 0.23}] [expr {$x + 0.18}] [expr {$to + 0.23}]
    draw_via1 $x $to
}

# Guard ring of one group: a substrate tap ring for NMOS and resistors, an
# n-well with a tap ring for PMOS. The transistor rows take the thick-oxide
# taps that the kit's own guard rings use.
proc draw_ring {type x1 y1 x2 y2} {
    global ring
    switch $type {
        n { set tap mvpsd; set contact mvpsc }
        p { set tap mvnsd; set contact mvnsc }
        r { set tap psd; set contact psc }
    }
    if {$type eq "p"} {
        draw nwell [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
    }
    set half [expr {$ring / 2}]
    foreach {bx1 by1 bx2 by2} [list $x1 $y1 $x2 [expr {$y1 + $ring}] \
                                    $x1 [expr {$y2 - $ring}] $x2 $y2 \
                                    $x1 $y1 [expr {$x1 + $ring}] $y2 \
                                    [expr {$x2 - $ring}] $y1 $x2 $y2] {
        draw $tap $bx1 $by1 $bx2 $by2
        draw li $bx1 $by1 $bx2 $by2
        draw m1 $bx1 $by1 $bx2 $by2
    }
    foreach {cx1 cy1 cx2 cy2} [list [expr {$x1 + $half}] [expr {$y1 + $half}] [expr {$x2 - $half}] [expr {$y1 + $half}] \
                                    [expr {$x1 + $half}] [expr {$y2 - $half}] [expr {$x2 - $half}] [expr {$y2 - $half}] \
                                    [expr {$x1 + $half}] [expr {$y1 + $half}] [expr {$x1 + $half}] [expr {$y2 - $half}] \
                                    [expr {$x2 - $half}] [expr {$y1 + $half}] [expr {$x2 - $half}] [expr {$y2 - $half}]] {
        draw $contact [expr {$cx1 - 0.085}] [expr {$cy1 - 0.085}] [expr {$cx2 + 0.085}] [expr {$cy2 + 0.085}]
        draw mcon [expr {$cx1 - 0.085}] [expr {$cy1 - 0.085}] [expr {$cx2 + 0.085}] [expr {$cy2 + 0.085}]
    }
}

# Metal2 strap on the bottom side of a ring, the rail track for the router
proc ring_strap {net x1 x2 y} {
    set count [expr {max(1, int(($x2 - $x1 - 1.0) / 3.0))}]
    set step [expr {($x2 - $x1 - 1.0) / $count}]
    for {set index 0} {$index <= $count} {incr index} {
        draw_via1 [expr {$x1 + 0.5 + $index * $step}] $y
    }
    return [add_track $net $y [expr {$x1 + 0.3}] [expr {$x2 - 0.3}] [expr {$x1 + 0.1}] [expr {$x2 - 0.1}]]
}

# The lower left corner of the ring goes to (x, y)
proc draw_group {group x y height} {
    global members orient sd_shift gate_far ring track_pitch first_track strip_half finger_gap
    global overhang ring_clearance
    set type [info_of $group type]
    set rail [info_of $group rail]
    set width [info_of $group width]
    set turned [expr {$orient($group) == 180}]
    set center_y [expr {$y + $ring + [info_of $group below]}]
    set sd_end [info_of $group sd_end]
    set gate_end [info_of $group gate_end]
    set sd_dir [expr {$turned ? 1 : -1}]

    foreach side {sd gate} end [list $sd_end $gate_end] dir [list $sd_dir [expr {-$sd_dir}]] {
        set index 0
        foreach net [info_of $group ${side}_nets] {
            set track_y($side,$net) [expr {$center_y + $dir * ($end + $first_track + $index * $track_pitch)}]
            set low($side,$net) 1e9
            set high($side,$net) -1e9
            incr index
        }
    }

    set finger_x [expr {$x + $ring + $ring_clearance + $overhang}]
    set previous ""
    foreach finger $members($group) {
        lassign $finger instance name drain gate source
        set length [device $name l]
        set w [device $name finger]
        if {$previous ne ""} {
            set finger_x [expr {$finger_x + ($previous + $length) / 2 + $finger_gap}]
        } else {
            set finger_x [expr {$finger_x + $length / 2}]
        }
        set previous $length
        place [finger_cell $name] $instance $finger_x $center_y $orient($group)

        set strip_offset [expr {$length / 2 + 0.145}]
        set strip_end [expr {$center_y + $sd_dir * ($w / 2 + $sd_shift($type))}]
        set gate_edge [expr {$center_y - $sd_dir * ($w / 2 + $gate_far($type))}]
        set dummy [string match DM* $instance]
        if {$dummy} {
            # gate tied to the left strip, both strips to the rail
            set strip_x [expr {$finger_x - $strip_offset}]
            set inner [expr {$center_y - $sd_dir * ($w / 2 - $sd_shift($type) - 0.3)}]
            draw m1 [expr {$strip_x - $strip_half}] [expr {min($inner, $gate_edge)}] \
                [expr {$finger_x - $length / 2 + 0.2}] [expr {max($inner, $gate_edge)}]
            set drain $rail
            set source $rail
        } else {
            set to $track_y(gate,$gate)
            drop $finger_x $gate_edge $to 0.18
            set low(gate,$gate) [expr {min($low(gate,$gate), $finger_x)}]
            set high(gate,$gate) [expr {max($high(gate,$gate), $finger_x)}]
        }
        foreach net [list $drain $source] strip_x [list [expr {$finger_x - $strip_offset}] [expr {$finger_x + $strip_offset}]] {
            drop $strip_x $strip_end $track_y(sd,$net) $strip_half
            set low(sd,$net) [expr {min($low(sd,$net), $strip_x)}]
            set high(sd,$net) [expr {max($high(sd,$net), $strip_x)}]
        }
    }

    set x2 [expr {$x + $width}]
    set y2 [expr {$y + $height}]
    draw_ring $type $x $y $x2 $y2

    foreach side {sd gate} {
        foreach net [info_of $group ${side}_nets] {
            if {$net eq $rail} {
                # rail track runs over the ring sides and drops to them
                set ty $track_y($side,$net)
                draw m2 [expr {$x + 0.1}] [expr {$ty - 0.2}] [expr {$x2 - 0.1}] [expr {$ty + 0.2}]
                draw m1 $x [expr {$ty - 0.23}] [expr {$x + $ring}] [expr {$ty + 0.23}]
                draw m1 [expr {$x2 - $ring}] [expr {$ty - 0.23}] $x2 [expr {$ty + 0.23}]
                draw_via1 [expr {$x + $ring / 2}] $ty
                draw_via1 [expr {$x2 - $ring / 2}] $ty
            } else {
                add_track $net $track_y($side,$net) [expr {$x + 0.3}] [expr {$x2 - 0.3}] \
                    $low($side,$net) $high($side,$net)
                label_net $net $low($side,$net) $track_y($side,$net)
            }
        }
    }
    set_info $group box [list $x $y $x2 $y2]
}

proc label_net {net x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $net FreeSans 0.2 0 0 0 c m2
}

# Router: metal3 columns join the tracks of a net, metal4 bridges join columns

proc column_free {x y1 y2 {skip 0}} {
    global column_count column column_pitch column_half column_end_gap m3_zones
    for {set index 1} {$index <= $column_count} {incr index} {
        if {$index == $skip} continue
        if {abs($x - $column($index,x)) < $column_pitch - 1e-6 && $y1 - $column_end_gap < $column($index,y2)
                && $y2 + $column_end_gap > $column($index,y1)} {
            return 0
        }
    }
    foreach zone $m3_zones {
        lassign $zone zx1 zy1 zx2 zy2
        if {$x + $column_half > $zx1 && $x - $column_half < $zx2 && $y2 + 0.25 > $zy1 && $y1 - 0.25 < $zy2} {
            return 0
        }
    }
    return 1
}

proc bridge_free {y x1 x2} {
    global bridge_count bridge bridge_pitch bridge_end_gap m4_zones
    for {set index 1} {$index <= $bridge_count} {incr index} {
        if {abs($y - $bridge($index,y)) < $bridge_pitch - 1e-6 && $x1 - $bridge_end_gap < $bridge($index,x2)
                && $x2 + $bridge_end_gap > $bridge($index,x1)} {
            return 0
        }
    }
    foreach zone $m4_zones {
        lassign $zone zx1 zy1 zx2 zy2
        if {$x2 + 0.2 > $zx1 && $x1 - 0.2 < $zx2 && $y + 0.2 > $zy1 && $y - 0.2 < $zy2} {
            return 0
        }
    }
    return 1
}

proc add_column {net x y1 y2} {
    global column_count column
    set index [incr column_count]
    set column($index,net) $net
    set column($index,x) $x
    set column($index,y1) $y1
    set column($index,y2) $y2
    return $index
}

proc snap_grid {value} { return [expr {round($value * 20) / 20.0}] }

# Candidate x positions in [low, high], nearest to preferred first
proc candidates {low high preferred} {
    if {$high - $low < 0.05} { return [list $low] }
    set preferred [expr {min(max($preferred, $low), $high)}]
    set result {}
    set steps [expr {int(($high - $low) / 0.05) + 1}]
    for {set step 0} {$step <= $steps} {incr step} {
        foreach sign {1 -1} {
            set x [snap_grid [expr {$preferred + $sign * $step * 0.05}]]
            if {$x >= $low - 1e-6 && $x <= $high + 1e-6} { lappend result $x }
        }
    }
    return $result
}

proc net_tracks {net} {
    global track_count track
    set result {}
    for {set index 1} {$index <= $track_count} {incr index} {
        if {$track($index,net) eq $net} { lappend result $index }
    }
    return $result
}

proc find {parent_name item} {
    upvar $parent_name parent
    while {$parent($item) ne $item} { set item $parent($item) }
    return $item
}

proc route_net {net} {
    global track column column_count bridge bridge_count
    set tracks [net_tracks $net]
    if {[llength $tracks] < 2} return
    # columns, each over the pending tracks that one x can reach
    set pending [lsort -command [list compare_track b] $tracks]
    set own {}
    while {[llength $pending]} {
        set first [lindex $pending 0]
        set group {}
        foreach index $pending {
            if {$track($index,a) <= $track($first,b) + 1e-6} { lappend group $index }
        }
        while 1 {
            set low -1e9
            set needed_low 1e9
            set needed_high -1e9
            set y1 1e9
            set y2 -1e9
            foreach index $group {
                set low [expr {max($low, $track($index,a))}]
                set needed_low [expr {min($needed_low, $track($index,c))}]
                set needed_high [expr {max($needed_high, $track($index,d))}]
                set y1 [expr {min($y1, $track($index,y))}]
                set y2 [expr {max($y2, $track($index,y))}]
            }
            set placed ""
            foreach x [candidates $low $track($first,b) [expr {($needed_low + $needed_high) / 2}]] {
                if {[column_free $x $y1 $y2]} { set placed $x; break }
            }
            if {$placed ne ""} break
            if {[llength $group] == 1} { error "no column for $net near y [fmt $track($first,y)]" }
            # drop the member farthest from the first track
            set far ""
            set distance -1
            foreach index $group {
                if {$index == $first} continue
                set d [expr {abs($track($index,y) - $track($first,y))}]
                if {$d > $distance} { set distance $d; set far $index }
            }
            set group [lsearch -all -inline -not -exact $group $far]
        }
        set column_index [add_column $net $placed $y1 $y2]
        lappend own $column_index
        foreach index $group {
            lappend track($index,vias) $placed
            set owner($index) $column_index
            set pending [lsearch -all -inline -not -exact $pending $index]
        }
    }

    # join the columns: first by stretching a column to another cluster's track
    foreach index $own { set parent($index) $index }
    set changed 1
    while {$changed} {
        set changed 0
        foreach index $own {
            foreach other $tracks {
                if {$track($other,kind) eq "pin"} continue
                if {[find parent $owner($other)] eq [find parent $index]} continue
                set x $column($index,x)
                if {$x < $track($other,a) - 1e-6 || $x > $track($other,b) + 1e-6} continue
                set y1 [expr {min($column($index,y1), $track($other,y))}]
                set y2 [expr {max($column($index,y2), $track($other,y))}]
                if {![column_free $x $y1 $y2 $index]} continue
                set column($index,y1) $y1
                set column($index,y2) $y2
                lappend track($other,vias) $x
                set parent([find parent $owner($other)]) [find parent $index]
                set changed 1
            }
        }
    }

    # then by metal4 bridges, from a column or from a new column on a track
    while 1 {
        set roots {}
        foreach index $own { lappend_unique roots [find parent $index] }
        if {[llength $roots] < 2} break
        set home [lindex $roots 0]
        set joined 0
        foreach away [lrange $roots 1 end] {
            set ends {}
            foreach root [list $home $away] {
                set list {}
                foreach index $own {
                    if {[find parent $index] eq $root} {
                        lappend list [list $column($index,x) $column($index,y1) $column($index,y2) $index ""]
                    }
                }
                foreach index $tracks {
                    if {$track($index,kind) ne "m2" || [find parent $owner($index)] ne $root} continue
                    set a $track($index,a)
                    set b $track($index,b)
                    set step [expr {max(0.5, ($b - $a) / 20.0)}]
                    for {set x [snap_grid $a]} {$x <= $b} {set x [expr {$x + $step}]} {
                        set x [snap_grid $x]
                        if {$x < $a} continue
                        lappend list [list $x $track($index,y) $track($index,y) 0 $index]
                    }
                }
                lappend ends $list
            }
            set made [bridge_ends $net {*}$ends]
            if {$made ne ""} {
                foreach index $made {
                    if {![info exists parent($index)]} {
                        lappend own $index
                        set parent($index) $home
                    }
                }
                set parent($away) $home
                set joined 1
                break
            }
        }
        if {!$joined} {
            set places {}
            foreach index $own { lappend places "[fmt $column($index,x)] ([fmt $column($index,y1)] to [fmt $column($index,y2)])" }
            error "no bridge for $net between its columns at [join $places {, }]"
        }
    }
}

# The free span of a column at x that holds y1 to y2, or nothing
proc reach {x y1 y2 skip} {
    global column_count column column_pitch column_half column_end_gap m3_zones cell_y1 cell_y2
    set low [expr {$cell_y1 + 0.5}]
    set high [expr {$cell_y2 - 0.5}]
    for {set index 1} {$index <= $column_count} {incr index} {
        if {$index == $skip || abs($x - $column($index,x)) >= $column_pitch - 1e-6} continue
        if {$y1 - $column_end_gap < $column($index,y2) && $y2 + $column_end_gap > $column($index,y1)} { return {} }
        if {$column($index,y2) < $y1} {
            set low [expr {max($low, $column($index,y2) + $column_end_gap + 0.01)}]
        } else {
            set high [expr {min($high, $column($index,y1) - $column_end_gap - 0.01)}]
        }
    }
    foreach zone $m3_zones {
        lassign $zone zx1 zy1 zx2 zy2
        if {$x + $column_half <= $zx1 || $x - $column_half >= $zx2} continue
        if {$zy2 < $y1 - 0.25} {
            set low [expr {max($low, $zy2 + 0.26)}]
        } elseif {$zy1 > $y2 + 0.25} {
            set high [expr {min($high, $zy1 - 0.26)}]
        } else {
            return {}
        }
    }
    return [list $low $high]
}

# Joins two clusters with the shortest free bridge. Each end is
# {x y1 y2 column track}, with column 0 for a new column on the track.
# Returns the columns used, or nothing.
proc bridge_ends {net from to} {
    global column track bridge bridge_count
    set pairs {}
    foreach end $from { set span($end) [reach {*}[lrange $end 0 3]] }
    foreach end $to { set span($end) [reach {*}[lrange $end 0 3]] }
    foreach a $from {
        if {$span($a) eq ""} continue
        foreach b $to {
            if {$span($b) eq "" || abs([lindex $a 0] - [lindex $b 0]) < 1.0} continue
            set low [expr {max([lindex $span($a) 0], [lindex $span($b) 0])}]
            set high [expr {min([lindex $span($a) 1], [lindex $span($b) 1])}]
            if {$low > $high} continue
            set middle [expr {([lindex $a 1] + [lindex $a 2] + [lindex $b 1] + [lindex $b 2]) / 4}]
            set middle [expr {min(max($middle, $low), $high)}]
            set reach_a [expr {max(0, [lindex $a 1] - $middle, $middle - [lindex $a 2])}]
            set reach_b [expr {max(0, [lindex $b 1] - $middle, $middle - [lindex $b 2])}]
            set cost [expr {abs([lindex $a 0] - [lindex $b 0]) + $reach_a + $reach_b}]
            lappend pairs [list $cost $a $b $low $high $middle]
        }
    }
    foreach pair [lsort -real -index 0 $pairs] {
        lassign $pair cost a b low high middle
        set xa [lindex $a 0]
        set xb [lindex $b 0]
        foreach y [candidates $low $high $middle] {
            if {![bridge_free $y [expr {min($xa, $xb)}] [expr {max($xa, $xb)}]]} continue
            set used {}
            foreach end [list $a $b] {
                lassign $end x y1 y2 index on_track
                set y1 [expr {min($y1, $y)}]
                set y2 [expr {max($y2, $y)}]
                if {$index == 0} {
                    set index [add_column $net $x $y1 $y2]
                    lappend track($on_track,vias) $x
                } else {
                    set column($index,y1) $y1
                    set column($index,y2) $y2
                }
                lappend used $index
            }
            set number [incr bridge_count]
            set bridge($number,net) $net
            set bridge($number,y) $y
            set bridge($number,x1) [expr {min($xa, $xb)}]
            set bridge($number,x2) [expr {max($xa, $xb)}]
            return $used
        }
    }
    return {}
}

proc compare_track {key left right} {
    global track
    if {$track($left,$key) < $track($right,$key)} { return -1 }
    if {$track($left,$key) > $track($right,$key)} { return 1 }
    return 0
}

proc draw_routes {} {
    global track_count track column_count column bridge_count bridge column_half
    for {set index 1} {$index <= $track_count} {incr index} {
        set y $track($index,y)
        set x1 $track($index,c)
        set x2 $track($index,d)
        foreach x $track($index,vias) {
            set x1 [expr {min($x1, $x)}]
            set x2 [expr {max($x2, $x)}]
        }
        switch $track($index,kind) {
            m2 {
                draw m2 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
                foreach x $track($index,vias) { draw_via2 $x $y }
            }
            m4 {
                foreach x $track($index,vias) { draw_via3 $x $y }
            }
            pin {
                foreach x $track($index,vias) {
                    pin $track($index,net) m3 [expr {$x - $column_half}] [expr {$y - 0.35}] \
                        [expr {$x + $column_half}] [expr {$y + 0.25}]
                }
            }
            left {
                draw m2 [expr {$track($index,a)}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
                pin $track($index,net) m2 $track($index,a) [expr {$y - 0.2}] \
                    [expr {$track($index,a) + 0.6}] [expr {$y + 0.2}]
            }
        }
    }
    # a column that only lands a bridge still needs the metal3 minimum area
    for {set index 1} {$index <= $column_count} {incr index} {
        set x $column($index,x)
        set y1 [expr {$column($index,y1) - 0.25}]
        set y2 [expr {$column($index,y2) + 0.25}]
        if {$y2 - $y1 < 0.7} {
            set y1 [expr {($y1 + $y2) / 2 - 0.35}]
            set y2 [expr {$y1 + 0.7}]
        }
        draw m3 [expr {$x - $column_half}] $y1 [expr {$x + $column_half}] $y2
    }
    for {set index 1} {$index <= $bridge_count} {incr index} {
        set y $bridge($index,y)
        draw m4 [expr {$bridge($index,x1) - 0.2}] [expr {$y - 0.2}] [expr {$bridge($index,x2) + 0.2}] [expr {$y + 0.2}]
        draw_via3 $bridge($index,x1) $y
        draw_via3 $bridge($index,x2) $y
    }
}
