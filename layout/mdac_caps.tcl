# MDAC capacitor array: 32 half units of cap_mim_m3_1 in a 4 by 8 core with a dummy ring
source [file join [file dirname [info script]] common.tcl]

set unit 5.44
set pitch_x 8.8

# Row centres. Channels that carry a summing bus are wider, because the
# shield under the bus must stay 1.34 um from every MIM (capm.11).
set plate_height 5.84
set shielded_gap 3.3
set open_gap 1.2
set row_step_open [expr {$plate_height + $open_gap}]
set row_step_shielded [expr {$plate_height + $shielded_gap}]
array set row_y [list -1 [expr {-$row_step_shielded}] 0 0.0 1 $row_step_open \
    2 [expr {$row_step_open + $row_step_shielded}] \
    3 [expr {2 * $row_step_open + $row_step_shielded}] \
    4 [expr {2 * $row_step_open + 2 * $row_step_shielded}]]

# Unit geometry in the unit's own frame, as the kit's generator draws it
set top_plate_x -0.73
set top_plate_edge 2.525
set plate_edge 2.92
set plate_x 3.65
set strip_x1 3.15
set top_plate_right 1.795
set bottom_tap_x 2.57

# Rows 0 and 3 hold the P side, rows 1 and 2 the N side. Row 3 is row 0 turned
# about the array centre, and row 2 is row 1 turned, so every group is point-symmetric.
set row_groups {A B A F C A D A}
set row_side {P N N P}

set groups {}
foreach side {P N} {
    foreach group {F A B C D} { lappend groups $group$side }
}

start_cell mdac_caps

# Units
set unit_cell [device_cell sky130::sky130_fd_pr__cap_mim_m3_1 w $unit l $unit]

proc unit_origin {row column} {
    global pitch_x row_y
    return [list [expr {$column * $pitch_x}] $row_y($row)]
}

proc turned {row} { return [expr {$row >= 2}] }

for {set row -1} {$row <= 4} {incr row} {
    for {set column -1} {$column <= 8} {incr column} {
        lassign [unit_origin $row $column] x y
        set angle [expr {[turned $row] ? 180 : 0}]
        set core [expr {$row >= 0 && $row <= 3 && $column >= 0 && $column <= 7}]
        if {$core} {
            if {$row < 2} {
                set group [lindex $row_groups $column]
            } else {
                set group [lindex $row_groups [expr {7 - $column}]]
            }
            set name "${group}[lindex $row_side $row]_r${row}c${column}"
        } else {
            set name "dummy_r[expr {$row + 1}]c[expr {$column + 1}]"
        }
        place $unit_cell $name $x $y $angle
    }
}

# Summing node buses, one in the channel outside each P row and one between
# the N rows, each over a grounded metal3 shield
set channel_half 0.3
set shield_half 0.5
set left_end [expr {-$pitch_x - $plate_x - 2.3}]
set right_end [expr {8 * $pitch_x + $plate_x + 1.35}]
set channel_y(P0) [expr {0.5 * $row_y(-1)}]
set channel_y(N) [expr {0.5 * ($row_y(1) + $row_y(2))}]
set channel_y(P3) [expr {0.5 * ($row_y(3) + $row_y(4))}]

foreach {key from to} [list P0 $left_end [expr {7 * $pitch_x + 1.0}] \
                            N [expr {-1.0}] $right_end \
                            P3 $left_end [expr {7 * $pitch_x + 1.0}]] {
    set y $channel_y($key)
    draw m4 $from [expr {$y - $channel_half}] $to [expr {$y + $channel_half}]
    draw m3 [expr {$left_end - 0.3}] [expr {$y - $shield_half}] [expr {$right_end + 0.3}] [expr {$y + $shield_half}]
}

# Riser joining the two P buses outside the left dummy column
set riser_x [expr {$left_end + 0.3}]
draw m4 [expr {$riser_x - 0.3}] [expr {$channel_y(P0) - $channel_half}] \
    [expr {$riser_x + 0.3}] [expr {$channel_y(P3) + $channel_half}]
draw m3 [expr {$riser_x - 0.6}] [expr {$channel_y(P0) - $shield_half}] \
    [expr {$riser_x + 0.6}] [expr {$channel_y(P3) + $shield_half}]

# Legs from each top plate to its bus
for {set row 0} {$row <= 3} {incr row} {
    for {set column 0} {$column <= 7} {incr column} {
        lassign [unit_origin $row $column] x y
        if {[turned $row]} {
            set leg_x [expr {$x - $top_plate_x}]
        } else {
            set leg_x [expr {$x + $top_plate_x}]
        }
        switch $row {
            0 { set y1 [expr {$y - $top_plate_edge + 0.1}]; set y2 $channel_y(P0) }
            1 { set y1 [expr {$y + $top_plate_edge - 0.1}]; set y2 $channel_y(N) }
            2 { set y1 [expr {$y - $top_plate_edge + 0.1}]; set y2 $channel_y(N) }
            3 { set y1 [expr {$y + $top_plate_edge - 0.1}]; set y2 $channel_y(P3) }
        }
        if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
        draw m4 [expr {$leg_x - 0.5}] $y1 [expr {$leg_x + 0.5}] $y2
    }
}

# Dummies: plates shorted and tied to the shield
for {set row -1} {$row <= 4} {incr row} {
    for {set column -1} {$column <= 8} {incr column} {
        if {$row >= 0 && $row <= 3 && $column >= 0 && $column <= 7} continue
        lassign [unit_origin $row $column] x y
        if {[turned $row]} {
            draw m4 [expr {$x - $strip_x1 - 0.1}] [expr {$y - 0.5}] [expr {$x - $top_plate_right + 0.1}] [expr {$y + 0.5}]
        } else {
            draw m4 [expr {$x + $top_plate_right - 0.1}] [expr {$y - 0.5}] [expr {$x + $strip_x1 + 0.1}] [expr {$y + 0.5}]
        }
        # bridge to the nearest shield
        switch $row {
            -1 { set edge [expr {$y + $plate_edge}]; set to [expr {$channel_y(P0) - $shield_half}] }
            0 { set edge [expr {$y - $plate_edge}]; set to [expr {$channel_y(P0) + $shield_half}] }
            1 { set edge [expr {$y + $plate_edge}]; set to [expr {$channel_y(N) - $shield_half}] }
            2 { set edge [expr {$y - $plate_edge}]; set to [expr {$channel_y(N) + $shield_half}] }
            3 { set edge [expr {$y + $plate_edge}]; set to [expr {$channel_y(P3) - $shield_half}] }
            4 { set edge [expr {$y - $plate_edge}]; set to [expr {$channel_y(P3) + $shield_half}] }
        }
        if {$edge > $to} { lassign [list $to $edge] edge to }
        draw m3 [expr {$x - 1.0}] [expr {$edge - 0.05}] [expr {$x + 1.0}] [expr {$to + 0.05}]
    }
}

# Bottom plates: a metal1 spine per group below the array, metal2 tracks
# under the plates, so the metal3 plates and shields screen them from the buses
set spine_bottom [expr {$row_y(-1) - $plate_edge - 1.5}]
set spine_top [expr {$row_y(3) + 2.5}]
set index 0
foreach group $groups {
    set spine_x($group) [expr {-2.0 + 7.0 * $index}]
    set x $spine_x($group)
    draw m1 [expr {$x - 0.2}] $spine_bottom [expr {$x + 0.2}] $spine_top
    pin B$group m1 [expr {$x - 0.2}] $spine_bottom [expr {$x + 0.2}] [expr {$spine_bottom + 0.6}]
    incr index
}

for {set row 0} {$row <= 3} {incr row} {
    for {set column 0} {$column <= 7} {incr column} {
        lassign [unit_origin $row $column] x y
        if {$row < 2} {
            set group [lindex $row_groups $column]
        } else {
            set group [lindex $row_groups [expr {7 - $column}]]
        }
        set group $group[lindex $row_side $row]
        set track_y [expr {$y - 2.1 + 0.6 * $column}]
        if {[turned $row]} {
            set tap_x [expr {$x - $bottom_tap_x}]
        } else {
            set tap_x [expr {$x + $bottom_tap_x}]
        }
        draw via2 [expr {$tap_x - 0.2}] [expr {$track_y - 0.2}] [expr {$tap_x + 0.2}] [expr {$track_y + 0.2}]
        set spine $spine_x($group)
        set x1 [expr {min($tap_x, $spine) - 0.2}]
        set x2 [expr {max($tap_x, $spine) + 0.2}]
        draw m2 $x1 [expr {$track_y - 0.2}] $x2 [expr {$track_y + 0.2}]
        draw via1 [expr {$spine - 0.2}] [expr {$track_y - 0.2}] [expr {$spine + 0.2}] [expr {$track_y + 0.2}]
    }
}

# Substrate tap under the riser, tied to the shield net
set tap_y [expr {$row_y(-1) - $plate_edge - 1.0}]
draw psd [expr {$riser_x - 0.4}] [expr {$tap_y - 1.7}] [expr {$riser_x + 0.4}] [expr {$tap_y + 1.7}]
draw psc [expr {$riser_x - 0.085}] [expr {$tap_y - 1.4}] [expr {$riser_x + 0.085}] [expr {$tap_y + 1.4}]
draw li [expr {$riser_x - 0.3}] [expr {$tap_y - 1.5}] [expr {$riser_x + 0.3}] [expr {$tap_y + 1.5}]
draw mcon [expr {$riser_x - 0.1}] [expr {$tap_y - 1.3}] [expr {$riser_x + 0.1}] [expr {$tap_y + 1.3}]
draw via1 [expr {$riser_x - 0.3}] [expr {$tap_y - 1.3}] [expr {$riser_x + 0.3}] [expr {$tap_y + 1.3}]
draw via2 [expr {$riser_x - 0.3}] [expr {$tap_y - 1.3}] [expr {$riser_x + 0.3}] [expr {$tap_y + 1.3}]
draw m3 [expr {$riser_x - 0.6}] [expr {$tap_y - 1.5}] [expr {$riser_x + 0.6}] [expr {$channel_y(P0)}]

# Ports
pin SUMP m4 [expr {$riser_x - 0.3}] [expr {$channel_y(N) - 0.3}] [expr {$riser_x + 0.3}] [expr {$channel_y(N) + 0.3}]
pin SUMN m4 [expr {$right_end - 0.6}] [expr {$channel_y(N) - $channel_half}] $right_end [expr {$channel_y(N) + $channel_half}]
pin VSS m3 [expr {$riser_x - 0.6}] [expr {$channel_y(P0) - $shield_half}] [expr {$riser_x + 0.6}] [expr {$channel_y(P0) + $shield_half}]

finish_cell mdac_caps
quit -noprompt
