# Comparator: preamplifier with offset storage, StrongARM latch and SR latch, sized by sizing/comparator.json
source [file join [file dirname [info script]] common.tcl]

read_sizing comparator
layout_defaults

# Topology
# A device of one finger keeps the bare instance name of the schematic
proc fingers {device instance drain gate source} {
    if {[device $device nf] == 1} {
        return [list [list $instance $device $drain $gate $source]]
    }
    return [fingers_of $device $instance $drain $gate $source]
}

# Fingers right of a row's centre take drain and source swapped, so each
# row is its own mirror image about the cell's axis
proc mirrored {fingers} {
    set count [llength $fingers]
    set result {}
    foreach finger $fingers {
        if {[llength $result] >= ($count + 1) / 2} {
            lassign $finger instance device drain gate source
            set finger [list $instance $device $source $gate $drain]
        }
        lappend result $finger
    }
    return $result
}

# In the pair and latch input rows the outputs face away from each other: an A
# finger and the B finger beside it share their TAIL (or LT) strip
set members(input) [mirrored [with_dummies 1 M1 VSS [centroid 1 {PA GP TAIL} {TAIL GN PB}]]]
set members(tail) [mirrored [fingers M5 M5 TAIL VBN VSS]]
lassign [fingers ML5 ML5 LT STROBE VSS] tail_left tail_right
set members(latch_input) [mirrored [concat [list $tail_left] \
    [with_dummies L1 ML1 VSS [centroid L1 {DA PA LT} {LT PB DB}]] [list $tail_right]]]
set members(latch_n) [mirrored [with_dummies L2 ML2 VSS [centroid L2 {XA XB DA} {DB XA XB}]]]
set members(latch_p) [mirrored [with_dummies L3 ML3 VDD [centroid L3 {VDD XB XA} {XB XA VDD}]]]
set members(reset) [mirrored [concat [fingers MR MRXA XA STROBE VDD] [fingers MR MRDA DA STROBE VDD] \
    [fingers MEQ MEQ XA STROBE XB] [fingers MR MRDB DB STROBE VDD] [fingers MR MRXB XB STROBE VDD]]]

# The right side mirrors the left, so its switches have drain and source
# swapped
set members(switch_nl) [concat [fingers ST STPLN BP SL TL] [fingers ST STPHN BP SH TH] \
    [fingers SI SIPN BP P1 INP]]
set members(switch_nr) [concat [fingers SI SINN INN P1 BN] [fingers ST STNHN TL SH BN] \
    [fingers ST STNLN TH SL BN]]
set members(switch_pl) [concat [fingers LP STPLP BP SLB TL] [fingers LP STPHP BP SHB TH] \
    [fingers SP SIPP BP P1B INP]]
set members(switch_pr) [concat [fingers SP SINP INN P1B BN] [fingers LP STNHP TL SHB BN] \
    [fingers LP STNLP TH SLB BN]]
set members(storage_l) [fingers SR SRP GP P1EB PA]
set members(storage_r) [fingers SR SRN PB P1EB GN]

# Output short across PA and PB, already its own mirror image as listed.
# Its gate inverter is split about the axis, I7N on side A and I7P on side B,
# each with its P1ES strip facing the short.
set members(short) [concat [fingers MSH MSHA PA P1ES SHORTA] [fingers MSH MSHH SHORTA SH SHORTM] \
    [fingers MSH MSHL SHORTM SL SHORTB] [fingers MSH MSHB SHORTB P1ES PB]]
set members(short_driver_n) [fingers LN I7N VSS P1EB P1ES]
set members(short_driver_p) [fingers LP I7P P1ES P1EB VDD]

set members(inverters_n) [concat [fingers LN I0N P1EB P1E VSS] [fingers LN I1N P1B P1 VSS] \
    [fingers LN I2N SELB SEL VSS]]
set members(inverters_p) [concat [fingers LP I0P P1EB P1E VDD] [fingers LP I1P P1B P1 VDD] \
    [fingers LP I2P SELB SEL VDD]]
set members(select_high_n) [concat [fingers LN G1NA SHB SW G1_X] [fingers LN G1NB G1_X SEL VSS] \
    [fingers LN I3N SH SHB VSS]]
set members(select_high_p) [concat [fingers LP G1PA SHB SW VDD] [fingers LP G1PB SHB SEL VDD] \
    [fingers LP I3P SH SHB VDD]]
set members(select_low_n) [concat [fingers LN G2NA SLB SW G2_X] [fingers LN G2NB G2_X SELB VSS] \
    [fingers LN I4N SL SLB VSS]]
set members(select_low_p) [concat [fingers LP G2PA SLB SW VDD] [fingers LP G2PB SLB SELB VDD] \
    [fingers LP I4P SL SLB VDD]]

# Inverter and NOR of each side, side B drawn as the mirror image of side A
set members(side_a_n) [concat [fingers LN G4NB OUTB OUT VSS] [fingers LN G4NA OUTB YA VSS] \
    [fingers LN I5N YA XA VSS]]
set members(side_b_n) [concat [fingers LN I6N VSS XB YB] [fingers LN G3NA VSS YB OUT] \
    [fingers LN G3NB VSS OUTB OUT]]
set members(side_a_p) [concat [fingers LP G4PB G4_X OUT VDD] [fingers LP G4PA OUTB YA G4_X] \
    [fingers LP I5P YA XA VDD]]
set members(side_b_p) [concat [fingers LP I6P VDD XB YB] [fingers LP G3PA G3_X YB OUT] \
    [fingers LP G3PB VDD OUTB G3_X]]

# Orientation and track order, from the fingers outward. The gates of the
# input pair and of the latch input face the resistors between them. The
# tracks of a side A net and its side B net get the same neighbours, with
# rail tracks as shields where a row has no common net to put between them.
# PA and PB have TAIL or VSS between them. Nets in braces share one track
# height, each with its own run.
array set orient {input 180 storage_l 180 storage_r 180 short 180 short_driver_n 180 short_driver_p 180
    latch_input 180 latch_p 180}
array set order {
    input,sd {VSS PA TAIL PB VSS}
    input,gate {VSS GP GN VSS}
    storage_l,sd {GP PA}
    storage_r,sd {GN PB}
    short,sd {{PA SHORTA SHORTM SHORTB PB}}
    short,gate {{SH SL} P1ES}
    latch_input,sd {VSS LT VSS DA DB VSS}
    latch_input,gate {VSS PB VSS PA VSS STROBE}
    latch_n,sd {VSS DA XA XB DB VSS}
    latch_n,gate {VSS XA XB VSS}
    reset,sd {VDD XA XB VDD DB DA VDD}
    latch_p,sd {VDD XA XB VDD}
    latch_p,gate {VDD XA XB VDD}
    side_a_n,sd {YA OUTB VSS}
    side_b_n,sd {YB OUT VSS}
    side_a_n,gate {XA YA OUT}
    side_b_n,gate {XB YB OUTB}
    side_a_p,sd {YA OUTB G4_X VDD}
    side_b_p,sd {YB OUT G3_X VDD}
    side_a_p,gate {XA YA OUT}
    side_b_p,gate {XB YB OUTB}
}
set paired {PA PB GP GN DA DB XA XB}

# Groups with an ordered track stack
proc size_ordered {group} {
    global order orient first_track track_pitch track_half margin ring
    size_group $group
    foreach side {sd gate} {
        if {[info exists order($group,$side)]} { set_info $group ${side}_nets $order($group,$side) }
        set count [llength [info_of $group ${side}_nets]]
        set need($side) [expr {[info_of $group ${side}_end] + $first_track + ($count - 1) * $track_pitch
            + $track_half + $margin}]
    }
    if {$orient($group) == 0} {
        set below $need(sd)
        set above $need(gate)
    } else {
        set below $need(gate)
        set above $need(sd)
    }
    set_info $group below $below
    set_info $group above $above
    set_info $group height [expr {2 * $ring + $below + $above}]
}

# As draw_group, with a rail track wherever the order names the rail. Rail
# strips drop to the rail track nearest the fingers, and the tracks of
# paired nets on their own heights all cover the same run, so each sees the
# same neighbours.
proc draw_ordered {group x y height} {
    global members orient sd_shift gate_far ring track_pitch first_track strip_half finger_gap
    global overhang ring_clearance paired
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
        foreach slot [info_of $group ${side}_nets] {
            set slot_y [expr {$center_y + $dir * ($end + $first_track + $index * $track_pitch)}]
            foreach net $slot {
                if {![info exists track_y($side,$net)]} {
                    set track_y($side,$net) $slot_y
                    set low($side,$net) 1e9
                    set high($side,$net) -1e9
                }
                lappend slots($side,$net) $slot_y
            }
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
        if {[string match DM* $instance]} {
            # gate tied to the left strip, both strips to the rail
            set strip_x [expr {$finger_x - $strip_offset}]
            set inner [expr {$center_y - $sd_dir * ($w / 2 - $sd_shift($type) - 0.3)}]
            draw m1 [expr {$strip_x - $strip_half}] [expr {min($inner, $gate_edge)}] \
                [expr {$finger_x - $length / 2 + 0.2}] [expr {max($inner, $gate_edge)}]
            set drain $rail
            set source $rail
        } else {
            drop $finger_x $gate_edge $track_y(gate,$gate) 0.18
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
        set run_low 1e9
        set run_high -1e9
        set run_nets {}
        foreach slot [info_of $group ${side}_nets] {
            if {$slot in $paired} {
                set run_low [expr {min($run_low, $low($side,$slot))}]
                set run_high [expr {max($run_high, $high($side,$slot))}]
                lappend run_nets $slot
            }
        }
        foreach net [lsort -unique [concat {*}[info_of $group ${side}_nets]]] {
            if {$net eq $rail} {
                foreach ty $slots($side,$net) {
                    draw m2 [expr {$x + 0.1}] [expr {$ty - 0.2}] [expr {$x2 - 0.1}] [expr {$ty + 0.2}]
                    draw m1 $x [expr {$ty - 0.23}] [expr {$x + $ring}] [expr {$ty + 0.23}]
                    draw m1 [expr {$x2 - $ring}] [expr {$ty - 0.23}] $x2 [expr {$ty + 0.23}]
                    draw_via1 [expr {$x + $ring / 2}] $ty
                    draw_via1 [expr {$x2 - $ring / 2}] $ty
                }
                continue
            }
            if {$net in $run_nets} {
                set low($side,$net) $run_low
                set high($side,$net) $run_high
            }
            add_track $net $track_y($side,$net) [expr {$x + 0.3}] [expr {$x2 - 0.3}] \
                $low($side,$net) $high($side,$net)
            label_net $net $low($side,$net) $track_y($side,$net)
        }
    }
    set_info $group box [list $x $y $x2 $y2]
}

# Floor plan: rows bottom up, each a list of clusters. A cluster is a run of
# items side by side, its anchor centred on x, or over the centre of a group
# placed before. Row 0 is placed after row 1, under the logic it pairs with.
set rows {
    {{inverters_p 0 {select_high_p inverters_p}} {select_low_p 0 {select_low_p}}}
    {{tail 0 {select_high_n inverters_n switch_nl tail switch_nr select_low_n}}}
    {{input 0 {switch_pl CINP storage_l input storage_r CINN switch_pr}}}
    {{short 0 {short_driver_n short short_driver_p}}}
    {{RL 0 {RL}}}
    {{latch_input 0 {latch_input}}}
    {{latch_n 0 {side_a_n latch_n side_b_n}}}
    {{reset 0 {side_a_p reset side_b_p}}}
    {{latch_p 0 {latch_p}}}
}
set row_over {0 {inverters_p inverters_n select_low_p select_low_n}}
set same_gap 0.6
set well_gap 2.4
set capacitor_gap 0.6

# The input and tap columns of the outer switches pass down beside the logic
set switch_gap 3.0
set row_gap 2.4

# Two PMOS rows keep their wells apart, also where I7P comes over the
# storage switch of side B
set pmos_row_gap 3.2
set driver_gap 3.0
set outer_gap 2.4

# OUT and OUTB cross the axis above the latch
set top_gap 5.4

# Load resistors: one kit array of horizontal bars, RLA on the even bars and
# RLB on the odd ones. Links run on metal2 in two lanes over the heads. Chain
# B is chain A turned half a turn, so PA at the bottom left and PB at the top
# right see the same links of the other chain. Their end tracks and those of
# VDD leave outwards on the outer lane.
set bar_pitch 1.17

proc resistor_size {} {
    global sizing bar_pitch ring ring_clearance
    set bars [expr {2 * [dict get $sizing resistors RL segments]}]
    set length [dict get $sizing resistors RL l]
    return [list [expr {$length + 4.16 + 2 * ($ring + $ring_clearance)}] \
        [expr {$bars * $bar_pitch + 2 * ($ring + $ring_clearance)}]]
}

proc draw_resistors {x y} {
    global sizing bar_pitch ring ring_clearance
    lassign [resistor_size] width height
    set segments [dict get $sizing resistors RL segments]
    if {$segments != 4} { error "the interleaved load lanes are laid out for four segments, not $segments" }
    set length [dict get $sizing resistors RL l]
    set bars [expr {2 * $segments}]
    set cell [device_cell sky130::sky130_fd_pr__res_xhigh_po_0p69 l $length nx $bars guard 0]
    set center_x [expr {$x + $width / 2}]
    set first_y [expr {$y + $ring + $ring_clearance + 0.35}]
    place $cell RL $center_x [expr {$first_y + ($bars - 1) * $bar_pitch / 2}] 90

    set body_half [expr {($length - 0.16) / 2}]
    set lane(inner) [expr {$body_half + 0.525}]
    set lane(outer) [expr {$body_half + 1.625}]
    foreach turn {1 -1} output {PA PB} {
        for {set link 0} {$link < $segments - 1} {incr link} {
            set side [expr {$turn * ($link % 2 ? -1 : 1)}]
            set lane_x [expr {$center_x + $side * $lane([expr {$link == $segments - 2 ? "outer" : "inner"}])}]
            set bar [expr {$turn > 0 ? 2 * $link : $bars - 1 - 2 * $link}]
            set y1 [expr {$first_y + $bar * $bar_pitch}]
            set y2 [expr {$y1 + 2 * $turn * $bar_pitch}]
            draw m2 [expr {$lane_x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$lane_x + 0.2}] [expr {max($y1, $y2) + 0.2}]
            draw_via1 $lane_x $y1
            draw_via1 $lane_x $y2
        }
        set end_x [expr {$center_x - $turn * $lane(outer)}]
        set far_x [expr {$end_x - $turn * 2.0}]
        foreach net [list $output VDD] step {0 6} {
            set bar [expr {$turn > 0 ? $step : $bars - 1 - $step}]
            set end_y [expr {$first_y + $bar * $bar_pitch}]
            draw_via1 $end_x $end_y
            add_track $net $end_y [expr {min($end_x, $far_x)}] [expr {max($end_x, $far_x)}] $end_x $end_x
        }
    }
    set x2 [expr {$x + $width}]
    draw_ring r $x $y $x2 [expr {$y + $height}]
    ring_strap VSS $x $x2 [expr {$y + $ring / 2}]
}

# Input capacitors: CINN as the kit draws it, CINP mirrored, so the bottom
# plate contact of each faces its switches and the top plate faces the pair.
# Both plates leave on metal4 lines under the capacitor.
proc capacitor_size {} {
    global sizing
    set w [dict get $sizing capacitors CIN w]
    set l [dict get $sizing capacitors CIN l]
    return [list [expr {$w + 3.4}] [expr {$l + 3.0}]]
}

proc draw_capacitor {name x y mirrored} {
    global sizing m3_zones m4_zones plate capacitor_cell
    set w [dict get $sizing capacitors CIN w]
    set l [dict get $sizing capacitors CIN l]
    lassign [capacitor_size] width height
    if {![info exists capacitor_cell]} {
        set capacitor_cell [device_cell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    }
    set cell $capacitor_cell
    set sign [expr {$mirrored ? -1 : 1}]
    set origin_x [expr {$mirrored ? $x + $width - $w / 2 - 1.23 : $x + $w / 2 + 1.23}]
    set origin_y [expr {$y + 2.5 + $l / 2}]
    place $cell $name $origin_x $origin_y [expr {$mirrored ? "0h" : "0"}]

    set plate_bottom [expr {$y + 2.5}]
    set stub_y [expr {$y + 0.5}]
    set top_x [expr {$origin_x - $sign * 0.73}]
    set bottom_x [expr {$origin_x + $sign * ($w / 2 + 0.67)}]
    draw m4 [expr {$top_x - 0.3}] [expr {$stub_y - 0.3}] [expr {$top_x + 0.3}] [expr {$plate_bottom + 0.5}]
    draw m4 [expr {$bottom_x - 0.24}] [expr {$stub_y - 0.3}] [expr {$bottom_x + 0.24}] [expr {$plate_bottom + 0.3}]
    dict set plate $name [dict create top_x $top_x bottom_x $bottom_x stub_y $stub_y]

    # metal3 keeps clear of the plate and of the bottom plate's own metal3
    set reach 1.59
    set half_m3 [expr {$w / 2 + 0.93}]
    set zone_x1 [expr {min($top_x - $w / 2 - $reach, $origin_x - $half_m3 - 0.35)}]
    set zone_x2 [expr {max($top_x + $w / 2 + $reach, $origin_x + $half_m3 + 0.35)}]
    lappend m3_zones [list $zone_x1 [expr {$plate_bottom - $reach}] $zone_x2 [expr {$plate_bottom + $l + $reach}]]
    lappend m4_zones [list [expr {$x - 0.6}] [expr {$y - 0.5}] [expr {$x + $width + 0.6}] [expr {$y + $height + 0.6}]]
}

# Metal4 line from a plate stub to x at the stub's height
proc plate_line {from_x to_x y} {
    global m4_zones
    set x1 [expr {min($from_x, $to_x) - 0.3}]
    set x2 [expr {max($from_x, $to_x) + 0.3}]
    draw m4 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    lappend m4_zones [list [expr {$x1 - 0.3}] [expr {$y - 0.6}] [expr {$x2 + 0.3}] [expr {$y + 0.6}]]
}

# The track of net that a group drew
proc group_track {group net} {
    global track
    lassign [info_of $group box] x1 y1 x2 y2
    foreach index [net_tracks $net] {
        if {$track($index,a) >= $x1 && $track($index,b) <= $x2 && $track($index,y) > $y1 && $track($index,y) < $y2} {
            return $index
        }
    }
    error "group $group has no track for $net"
}

# A metal3 column from a plate line at y up to a track, with its vias
proc land {net x y index {top ""}} {
    global track
    if {$top eq ""} { set top $track($index,y) }
    add_column $net $x $y $top
    lappend track($index,vias) $x
    draw_via3 $x $y
}

# Straps of two runs of one well type with only capacitors between them
# become one track, drawn under the capacitors, so a short run such as a
# storage switch needs no column of its own for its rail.
proc merge_tracks {keep drop} {
    global track
    set track($keep,a) [expr {min($track($keep,a), $track($drop,a))}]
    set track($keep,b) [expr {max($track($keep,b), $track($drop,b))}]
    set track($keep,c) [expr {min($track($keep,c), $track($drop,c))}]
    set track($keep,d) [expr {max($track($keep,d), $track($drop,d))}]
    set track($drop,net) "$track($drop,net) strap"
}

# Items: groups, the two capacitors and the resistor block
proc is_group {item} {
    global members
    return [info exists members($item)]
}

proc item_size {item} {
    if {[is_group $item]} { return [list [info_of $item width] [info_of $item height]] }
    if {$item eq "RL"} { return [resistor_size] }
    return [capacitor_size]
}

proc item_type {item} {
    if {[is_group $item]} { return [info_of $item type] }
    return c
}

proc gap_between {left right} {
    global same_gap well_gap capacitor_gap switch_gap driver_gap
    set left_type [item_type $left]
    set right_type [item_type $right]
    if {"$left $right" in {"switch_pl CINP" "CINN switch_pr"}} { return $switch_gap }

    # I7N and I7P stand off alike, so the short's neighbours mirror, and far
    # enough for the HV n-wells to keep 2 um apart
    if {"$left $right" in {"short_driver_n short" "short short_driver_p"}} { return $driver_gap }
    if {$left_type eq "c" || $right_type eq "c"} { return $capacitor_gap }
    return [expr {$left_type eq $right_type ? $same_gap : $well_gap}]
}

# Left x of every item of a cluster whose anchor is centred on center
proc place_cluster {items anchor center} {
    global item_x
    set x 0.0
    set previous ""
    foreach item $items {
        if {$previous ne ""} { set x [expr {$x + [gap_between $previous $item]}] }
        set offset($item) $x
        set x [expr {$x + [lindex [item_size $item] 0]}]
        set previous $item
    }
    set shift [expr {$center - $offset($anchor) - [lindex [item_size $anchor] 0] / 2}]
    foreach item $items { set item_x($item) [expr {$offset($item) + $shift}] }
}

start_cell comparator

# Placement
foreach row $rows {
    foreach cluster $row {
        foreach item [lindex $cluster 2] {
            if {[is_group $item]} { size_ordered $item }
        }
    }
}
foreach index {1 2 3 4 5 6 7 8 0} {
    foreach cluster [lindex $rows $index] {
        lassign $cluster anchor center items
        if {[dict exists $row_over $index]} {
            foreach {own other} [dict get $row_over $index] {
                if {$own eq $anchor} {
                    set center [expr {$item_x($other) + [lindex [item_size $other] 0] / 2}]
                }
            }
        }
        place_cluster $items $anchor $center
    }
}

set row_y 0.0
set content_x1 1e9
set content_x2 -1e9
foreach row $rows {
    set height 0.0
    foreach cluster $row {
        foreach item [lindex $cluster 2] {
            set height [expr {max($height, [lindex [item_size $item] 1])}]
        }
    }
    foreach cluster $row {
        set run_start ""
        set previous ""
        set strap_before {}
        foreach item [concat [lindex $cluster 2] {{}}] {
            # a run of groups of one type shares its ring sides and its strap
            set joined [expr {$previous ne "" && $item ne "" && [is_group $previous] && [is_group $item]
                && [item_type $previous] eq [item_type $item] && [gap_between $previous $item] == $same_gap}]
            if {$run_start ne "" && !$joined} {
                set type [item_type $previous]
                set run_x2 [expr {$item_x($previous) + [lindex [item_size $previous] 0]}]
                set strap [ring_strap [rail_of $type] $run_start $run_x2 [expr {$row_y + $ring / 2}]]
                if {[lindex $strap_before 0] eq $type} {
                    merge_tracks [lindex $strap_before 1] $strap
                } else {
                    set strap_before [list $type $strap]
                }
                set run_start ""
            }
            if {$item eq ""} break
            set x $item_x($item)
            set item_y($item) $row_y
            lassign [item_size $item] width
            if {[is_group $item]} {
                if {!$joined && $previous ne "" && [is_group $previous]} { set strap_before {} }
                if {$joined} {
                    set tap [expr {[item_type $item] eq "n" ? "mvpsd" : "mvnsd"}]
                    foreach y1 [list $row_y [expr {$row_y + $height - $ring}]] {
                        set y2 [expr {$y1 + $ring}]
                        set gap_x1 [expr {$item_x($previous) + [lindex [item_size $previous] 0]}]
                        draw $tap $gap_x1 $y1 $x $y2
                        draw li $gap_x1 $y1 $x $y2
                        draw m1 $gap_x1 $y1 $x $y2
                    }
                }
                draw_ordered $item $x $row_y $height
                if {$run_start eq ""} { set run_start $x }
            } elseif {$item eq "RL"} {
                draw_resistors $x $row_y
            } else {
                draw_capacitor $item $x $row_y [expr {$item eq "CINP"}]
            }
            set content_x1 [expr {min($content_x1, $x)}]
            set content_x2 [expr {max($content_x2, $x + $width)}]
            set previous $item
        }
    }
    set gap $row_gap
    if {[lindex $rows end] ne $row && [lindex $rows [expr {[lsearch -exact $rows $row] + 1}] 0 0] in {short latch_p}} {
        set gap $pmos_row_gap
    }
    set row_y [expr {$row_y + $height + $gap}]
    set last_gap $gap
}
set content_y2 [expr {$row_y - $last_gap}]

# Guard ring around the whole cell, tied to VSS on its bottom side
set cell_x1 [expr {$content_x1 - $outer_gap - $ring}]
set cell_x2 [expr {$content_x2 + $outer_gap + $ring}]
set cell_y1 [expr {-$outer_gap - $ring}]
set cell_y2 [expr {$content_y2 + $top_gap + $ring}]
draw_ring n $cell_x1 $cell_y1 $cell_x2 $cell_y2
ring_strap VSS $cell_x1 $cell_x2 [expr {$cell_y1 + $ring / 2}]

# Plate lines. GP and GN land on the pair and on the storage switches at
# mirrored x, and their columns have the same length, so both gates see the
# same metal3. GN stops at its own track but its column runs on to the
# height of GP's.
set axis [expr {$item_x(input) + [info_of input width] / 2}]
proc mirror_x {x} {
    global axis
    return [expr {2 * $axis - $x}]
}
set gp_pair [group_track input GP]
set gn_pair [group_track input GN]
set gp_x [expr {($track($gp_pair,c) + $track($gn_pair,c)) / 2}]
set gn_x [mirror_x $gp_x]
set gate_top [expr {max($track($gp_pair,y), $track($gn_pair,y))}]
set gp_storage_x $track([group_track storage_l GP],c)
foreach capacitor {CINP CINN} gate {GP GN} pair_track [list $gp_pair $gn_pair] pair_x [list $gp_x $gn_x] \
        storage {storage_l storage_r} storage_x [list $gp_storage_x [mirror_x $gp_storage_x]] \
        switches {switch_pl switch_pr} bottom {BP BN} {
    set top_x [dict get $plate $capacitor top_x]
    set bottom_x [dict get $plate $capacitor bottom_x]
    set stub_y [dict get $plate $capacitor stub_y]
    plate_line $top_x $pair_x $stub_y
    land $gate $pair_x $stub_y $pair_track $gate_top
    land $gate $storage_x $stub_y [group_track $storage $gate]

    set switch_track [group_track $switches $bottom]
    set switch_x [expr {$bottom eq "BP" ? $track($switch_track,d) : $track($switch_track,c)}]
    plate_line $bottom_x $switch_x $stub_y
    add_track $bottom $stub_y $switch_x $switch_x $switch_x $switch_x m4
}

# Ports
foreach {net side} {VSS bottom VBN bottom INP bottom INN bottom TH bottom TL bottom P1 bottom
                    P1E bottom SEL bottom SW bottom VDD top STROBE top OUT top OUTB top} {
    set y [expr {$side eq "top" ? $cell_y2 - 0.3 : $cell_y1 + 0.3}]
    set pin_track($net) [add_track $net $y [expr {$cell_x1 + 0.5}] [expr {$cell_x2 - 0.5}] 1e9 -1e9 pin]
}

# Hand routing: a column with vias on the given tracks, and a metal4 bridge
proc stack {net x tracks {y1 1e9} {y2 -1e9}} {
    global track
    foreach index $tracks {
        set y1 [expr {min($y1, $track($index,y))}]
        set y2 [expr {max($y2, $track($index,y))}]
        lappend track($index,vias) $x
    }
    add_column $net $x $y1 $y2
}

proc span {net y x1 x2} {
    global bridge bridge_count
    set number [incr bridge_count]
    set bridge($number,net) $net
    set bridge($number,y) $y
    set bridge($number,x1) [expr {min($x1, $x2)}]
    set bridge($number,x2) [expr {max($x1, $x2)}]
}

proc track_of {net y1 y2} {
    global track
    foreach index [net_tracks $net] {
        if {$track($index,y) >= $y1 && $track($index,y) <= $y2} { return $index }
    }
    error "no track for $net between [fmt $y1] and [fmt $y2]"
}

# Offsets of the hand-routed columns and the supply trunks from the axis
array set lane {drain 1.5 input 3.0 latch 4.5}
array set trunk_offset {VSS 8.45 VDD 10.3}
lassign [info_of input box] - input_y1 - input_y2
set resistor_y1 $item_y(RL)
set resistor_y2 [expr {$resistor_y1 + [lindex [resistor_size] 1]}]
set below_input [expr {$input_y1 - $row_gap / 2}]
set above_input [expr {$input_y2 + $row_gap / 2}]

# Preamplifier outputs: pair, output short, storage switch, load and latch
# input, one column a side
set pa_storage_x $track([group_track storage_l PA],d)
foreach net {PA PB} sign {-1 1} storage {storage_l storage_r} \
        storage_x [list $pa_storage_x [mirror_x $pa_storage_x]] {
    set x [expr {$axis + $sign * $lane(input)}]
    stack $net $x [list [group_track input $net] [group_track short $net] [group_track latch_input $net]]
    stack $net $storage_x [list [group_track $storage $net]] 1e9 $above_input
    span $net $above_input $storage_x $x
    set load_track [track_of $net $resistor_y1 $resistor_y2]
    set load_x [expr {$sign < 0 ? $track($load_track,a) + 0.6 : $track($load_track,b) - 0.6}]
    stack $net $load_x [list $load_track]
    span $net $track($load_track,y) $load_x $x
}

# Latch: drains and outputs on mirrored columns, the strobe on the axis
foreach net {DA DB} sign {-1 1} {
    stack $net [expr {$axis + $sign * $lane(drain)}] \
        [list [group_track latch_input $net] [group_track latch_n $net] [group_track reset $net]]
}
foreach net {XA XB} sign {-1 1} side {side_a side_b} {
    set x [expr {$axis + $sign * $lane(latch)}]
    set tracks {}
    foreach group {latch_n reset latch_p} {
        foreach index [net_tracks $net] {
            lassign [info_of $group box] x1 y1 x2 y2
            if {$track($index,y) > $y1 && $track($index,y) < $y2 && $track($index,c) >= $x1 && $track($index,d) <= $x2} {
                lappend tracks $index
            }
        }
    }
    stack $net $x $tracks
    foreach group [list ${side}_n ${side}_p] {
        set inverter_track [group_track $group $net]
        set inverter_x [expr {$sign < 0 ? $track($inverter_track,d) : $track($inverter_track,c)}]
        stack $net $inverter_x [list $inverter_track]
        span $net $track($inverter_track,y) $inverter_x $x
    }
}
stack STROBE $axis [list [group_track latch_input STROBE] [group_track reset STROBE] $pin_track(STROBE)]

# Tracks joined by hand are hidden from the router until the drawing
set hidden {}

# Storage switch clock: up from its inverter, across under the input row at
# full width on both sides, and up to each switch
set feed_track [group_track inverters_n P1EB]
set feed_x [expr {$track($feed_track,b) - 0.15}]
stack P1EB $feed_x [list $feed_track] 1e9 $below_input
add_column P1EB [mirror_x $feed_x] $below_input $below_input
set clock_x [expr {$track([group_track storage_l P1EB],c) + 0.4}]
set driver_x [snap_grid [expr {($gp_storage_x + [lindex [info_of storage_l box] 0]) / 2}]]
foreach group {storage_l storage_r short_driver_n short_driver_p} \
        x [list $clock_x [mirror_x $clock_x] $driver_x [mirror_x $driver_x]] {
    set index [group_track $group P1EB]
    stack P1EB $x [list $index] $below_input
    set track($index,net) "P1EB hand"
    lappend hidden $index
}
set stops [list $feed_x $driver_x $clock_x [mirror_x $clock_x] [mirror_x $driver_x] [mirror_x $feed_x]]
foreach x1 [lrange $stops 0 end-1] x2 [lrange $stops 1 end] {
    span P1EB $below_input $x1 $x2
}

# Output short gates. P1ES drops from I7N and I7P to the short on a column
# each side, and SH and SL come up from the tap switches between the VSS and
# VDD trunks, SH on side A to MSHH and SL on side B to MSHL.
set beside_x [snap_grid [expr {($item_x(short_driver_n) + [info_of short_driver_n width] + $item_x(short)) / 2}]]
foreach group {short_driver_n short_driver_p} x [list $beside_x [mirror_x $beside_x]] {
    stack P1ES $x [list [group_track $group P1ES] [group_track short P1ES]]
}
set select_x [expr {$axis - ($trunk_offset(VSS) + $trunk_offset(VDD)) / 2}]
foreach net {SH SL} switches {switch_nl switch_nr} x [list $select_x [mirror_x $select_x]] {
    set index [group_track short $net]
    stack $net $x [list [group_track $switches $net] $index]
    set track($index,net) "$net hand"
    lappend hidden $index
}

# The short's strap runs on over that of I7P to the VDD trunk
set strap [group_track short VDD]
set track($strap,b) [expr {$item_x(short_driver_p) + [info_of short_driver_p width] - 0.3}]

# The cross-coupled PMOS row is alone in its row, so its strap may run as
# wide as the cell and meet the VDD trunks outside the spine
lassign [info_of latch_p box] - strap_y1
set strap [track_of VDD [expr {$strap_y1 + 0.1}] [expr {$strap_y1 + $ring - 0.1}]]
set track($strap,a) [expr {$cell_x1 + $ring + 0.5}]
set track($strap,b) [expr {$cell_x2 - $ring - 0.5}]

# Supply trunks, one pair for each rail at mirrored x, with a via on every
# strap they pass
proc trunk {net x} {
    global track
    set tracks {}
    foreach index [net_tracks $net] {
        if {$track($index,kind) in {m2 pin} && $x >= $track($index,a) - 1e-6 && $x <= $track($index,b) + 1e-6} {
            lappend tracks $index
        }
    }
    stack $net $x $tracks
    return $tracks
}

# The router sees only one of the straps that the trunks join, so it adds no
# supply columns beside the latch
foreach net {VSS VDD} {
    foreach sign {-1 1} {
        set trunk_x($sign) [expr {$axis + $sign * $trunk_offset($net)}]
    }
    set joined [concat [trunk $net $trunk_x(-1)] [trunk $net $trunk_x(1)]]
    foreach index [net_tracks $net] {
        if {$track($index,y) < $resistor_y1 || $track($index,y) > $resistor_y2 || $index in $joined} continue
        # load end, joined to the trunk on its own side
        set sign [expr {$track($index,a) < $axis ? -1 : 1}]
        set end_x [expr {$sign < 0 ? $track($index,a) + 0.6 : $track($index,b) - 0.6}]
        stack $net $end_x [list $index]
        span $net $track($index,y) $end_x $trunk_x($sign)
        lappend joined $index
    }
    set visible [lindex [lsort -integer [lmap index $joined {
        expr {$track($index,y) < $input_y2 ? $index : [continue]}}]] end]
    foreach index $joined {
        if {$index != $visible} {
            set track($index,net) "$net trunk"
            lappend hidden $index
        }
    }
}

# Routing. Nets other than TAIL and VSS keep their metal3 and metal4 off the
# input pair, and every routed net keeps off the spine of hand-routed
# columns. Bridges may cross the spine only above the latch.
lassign [info_of input box] quiet_x1 quiet_y1 quiet_x2 quiet_y2
set quiet_zone [list [expr {$quiet_x1 - 0.3}] $quiet_y1 [expr {$quiet_x2 + 0.3}] $quiet_y2]
lassign [info_of latch_p box] - - - latch_top
set spine_x1 [expr {$axis - $lane(latch) - 1.5}]
set spine_x2 [expr {$axis + $lane(latch) + 1.5}]
lappend m3_zones [list $spine_x1 $input_y2 $spine_x2 $cell_y2]
lappend m4_zones [list $spine_x1 $input_y2 $spine_x2 $latch_top]
set route_order {BP BN INP INN TH TL TAIL LT P1EB P1B SH SHB SL SLB SELB G1_X G2_X
                 YA YB OUT OUTB G3_X G4_X P1 P1E SEL SW VBN VSS VDD}
foreach net $route_order {
    if {$net in {TAIL VSS}} {
        route_net $net
    } else {
        set saved [list $m3_zones $m4_zones]
        lappend m3_zones $quiet_zone
        lappend m4_zones $quiet_zone
        route_net $net
        lassign $saved m3_zones m4_zones
    }
}
foreach index $hidden {
    set track($index,net) [lindex $track($index,net) 0]
}
draw_routes

finish_cell comparator
quit -noprompt
