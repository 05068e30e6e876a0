# Logic cells from the layout record that xschem/logic.py writes
set logic_folder [file dirname [file normalize [info script]]]

proc read_logic {name} {
    global sizing logic_folder
    set sizing [read_json [file join $logic_folder $name.json]]
    if {[dict get $sizing cell] ne $name} {
        error "layout/$name.json describes [dict get $sizing cell], not $name"
    }
}

proc logic_defaults {} {
    layout_defaults
    uplevel #0 {
        set same_gap 0.6
        set well_gap 2.4
        set outer_gap 2.4
        set capacitor_gap 2.4
        set capacitor_cells {}
    }
}

# Each group becomes a part in an NMOS row and a part in the PMOS row above
# it. NMOS gates face up and PMOS gates down, so the shared inputs cross the
# well gap on short columns.
proc logic_parts {} {
    global sizing members orient
    set result {}
    foreach group [dict get $sizing groups] {
        set name [dict get $group name]
        set parts {}
        foreach type {n p} key {nmos pmos} angle {0 180} {
            set fingers [dict get $group $key]
            if {[llength $fingers]} {
                set members(${name}_$type) $fingers
                set orient(${name}_$type) $angle
                size_group ${name}_$type
                lappend parts $type
            }
        }
        set width 0.0
        foreach type $parts { set width [expr {max($width, [info_of ${name}_$type width])}] }
        foreach type $parts { set_info ${name}_$type width $width }
        lappend result [list $name $parts $width [dict get $group new_row]]
    }
    return $result
}

# Rows of groups: a new row where the record asks for one, or else wherever
# the row would pass the width that makes the cell about square
proc logic_rows {groups} {
    global same_gap well_gap
    set total [expr {-$same_gap}]
    set height 0.0
    set explicit 0
    foreach group $groups {
        lassign $group name parts width new_row
        set total [expr {$total + $width + $same_gap}]
        set pair [expr {-$well_gap}]
        foreach type $parts { set pair [expr {$pair + [info_of ${name}_$type height] + $well_gap}] }
        set height [expr {max($height, $pair)}]
        if {$new_row eq "true"} { set explicit 1 }
    }
    set count [expr {max(1, round(sqrt($total / $height)))}]
    set target [expr {$total / $count}]

    set rows {}
    set row {}
    set row_width 0.0
    foreach group $groups {
        lassign $group name parts width new_row
        if {[llength $row]} {
            set wrap [expr {$explicit ? $new_row eq "true" : $row_width + $same_gap + $width / 2 > $target}]
            if {$wrap} {
                lappend rows $row
                set row {}
                set row_width [expr {-$same_gap}]
            }
        } else {
            set row_width [expr {-$same_gap}]
        }
        lappend row $group
        set row_width [expr {$row_width + $same_gap + $width}]
    }
    lappend rows $row
    return $rows
}

# One row of parts of one type. Neighbouring rings share their top and
# bottom sides, and every run of rings gets its rail strap.
proc draw_part_row {row type y height} {
    global same_gap ring
    set tap [expr {$type eq "n" ? "mvpsd" : "mvnsd"}]
    set x 0.0
    set run_start ""
    set previous_end ""
    foreach group $row {
        lassign $group name parts width
        if {$type in $parts} {
            if {$run_start eq ""} {
                set run_start $x
            } else {
                foreach y1 [list $y [expr {$y + $height - $ring}]] {
                    draw $tap $previous_end $y1 $x [expr {$y1 + $ring}]
                    draw li $previous_end $y1 $x [expr {$y1 + $ring}]
                    draw m1 $previous_end $y1 $x [expr {$y1 + $ring}]
                }
            }
            draw_group ${name}_$type $x $y $height
            set previous_end [expr {$x + $width}]
        } elseif {$run_start ne ""} {
            ring_strap [rail_of $type] $run_start $previous_end [expr {$y + $ring / 2}]
            set run_start ""
        }
        set x [expr {$x + $width + $same_gap}]
    }
    if {$run_start ne ""} {
        ring_strap [rail_of $type] $run_start $previous_end [expr {$y + $ring / 2}]
    }
    return [expr {$x - $same_gap}]
}

# MIM capacitors in a row of their own. Both plates come down on metal4
# stubs to the row's lower edge, where the router lands a column on each.
proc capacitor_width {capacitor} {
    return [expr {[dict get $capacitor w] + 3.4}]
}

proc capacitor_row_height {} {
    global sizing
    set height 0.0
    foreach capacitor [dict get $sizing capacitors] {
        set height [expr {max($height, [dict get $capacitor l] + 3.0)}]
    }
    return $height
}

proc draw_capacitors {y} {
    global sizing capacitor_cells m3_zones m4_zones
    set x 0.0
    foreach capacitor [dict get $sizing capacitors] {
        set w [dict get $capacitor w]
        set l [dict get $capacitor l]
        if {![dict exists $capacitor_cells $w/$l]} {
            dict set capacitor_cells $w/$l [device_cell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
        }
        set center_x [expr {$x + $w / 2 + 1.23}]
        set center_y [expr {$y + 2.5 + $l / 2}]
        place [dict get $capacitor_cells $w/$l] [dict get $capacitor name] $center_x $center_y

        set stub_y [expr {$y + 0.5}]
        set plate_bottom [expr {$center_y - $l / 2}]
        set top_x [expr {$center_x - 0.73}]
        set bottom_x [expr {$center_x + $w / 2 + 0.67}]
        draw m4 [expr {$top_x - 0.3}] [expr {$stub_y - 0.25}] [expr {$top_x + 0.3}] [expr {$plate_bottom + 0.5}]
        draw m4 [expr {$bottom_x - 0.24}] [expr {$stub_y - 0.25}] [expr {$bottom_x + 0.24}] [expr {$plate_bottom + 0.3}]
        add_track [dict get $capacitor top] $stub_y $top_x $top_x $top_x $top_x m4
        add_track [dict get $capacitor bottom] $stub_y $bottom_x $bottom_x $bottom_x $bottom_x m4

        # metal3 keeps clear of the bottom plate, metal4 of the whole row
        set reach 1.59
        lappend m3_zones [list [expr {$top_x - $w / 2 - $reach}] [expr {$plate_bottom - $reach}] \
            [expr {$top_x + $w / 2 + $reach}] [expr {$plate_bottom + $l + $reach}]]
        set x [expr {$x + [capacitor_width $capacitor]}]
    }
    lappend m4_zones [list -0.6 [expr {$y - 0.5}] [expr {$x + 0.6}] [expr {$y + [capacitor_row_height] + 0.6}]]
    return $x
}

# Signal nets with the most tracks go first, the rails last
proc route_order {} {
    global track track_count
    for {set index 1} {$index <= $track_count} {incr index} {
        set net $track($index,net)
        if {![info exists count($net)]} { set count($net) 0 }
        incr count($net)
    }
    set signals {}
    foreach net [array names count] {
        if {$net ni {VSS VDD}} { lappend signals [list $net $count($net)] }
    }
    set order {}
    foreach item [lsort -integer -decreasing -index 1 [lsort -index 0 $signals]] { lappend order [lindex $item 0] }
    return [concat $order VSS VDD]
}

proc draw_logic {name} {
    global sizing ring well_gap outer_gap capacitor_gap cell_x1 cell_y1 cell_x2 cell_y2
    read_logic $name
    logic_defaults
    start_cell $name

    # Placement
    set rows [logic_rows [logic_parts]]
    set y 0.0
    set content_x2 0.0
    foreach row $rows {
        foreach type {n p} {
            set height 0.0
            foreach group $row {
                lassign $group group_name parts
                if {$type in $parts} {
                    set height [expr {max($height, [info_of ${group_name}_$type height])}]
                }
            }
            if {$height == 0.0} continue
            set content_x2 [expr {max($content_x2, [draw_part_row $row $type $y $height])}]
            set y [expr {$y + $height + $well_gap}]
        }
    }
    set y [expr {$y - $well_gap}]
    if {[llength [dict get $sizing capacitors]]} {
        set y [expr {$y + $capacitor_gap}]
        set content_x2 [expr {max($content_x2, [draw_capacitors $y])}]
        set y [expr {$y + [capacitor_row_height]}]
    }

    # Substrate ring around the whole cell, tied to VSS on its lower side
    set cell_x1 [expr {-$outer_gap - $ring}]
    set cell_y1 [expr {-$outer_gap - $ring}]
    set cell_x2 [expr {$content_x2 + $outer_gap + $ring}]
    set cell_y2 [expr {$y + $outer_gap + $ring}]
    draw_ring n $cell_x1 $cell_y1 $cell_x2 $cell_y2
    ring_strap VSS $cell_x1 $cell_x2 [expr {$cell_y1 + $ring / 2}]

    # Ports, in the record's order
    foreach port [dict get $sizing ports] {
        set side [dict get $port side]
        if {$side eq "top" && [llength [dict get $sizing capacitors]]} {
            error "port [dict get $port name] can't reach the top edge past the capacitor row"
        }
        set pin_y [expr {$side eq "top" ? $cell_y2 - 0.3 : $cell_y1 + 0.3}]
        add_track [dict get $port name] $pin_y [expr {$cell_x1 + 0.5}] [expr {$cell_x2 - 0.5}] 1e9 -1e9 pin
    }

    foreach net [route_order] { route_net $net }
    draw_routes
    finish_cell $name
}
