# OTA: telescopic cascode with switched-capacitor CMFB, sized by sizing/ota.json
source [file join [file dirname [info script]] common.tcl]
package require json

set root [file join [file dirname [info script]] ..]
set handle [open [file join $root sizing ota.json]]
set sizing [json::json2dict [read $handle]]
close $handle

proc device {name key} {
    global sizing
    return [dict get $sizing devices $name $key]
}

proc fmt {value} { return [format %.3f $value] }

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

proc split_fingers {device drain gate source} {
    set count [device $device nf]
    set first [expr {$count / 2}]
    return [list [fingers_of $device ${device}a $drain $gate $source $first] \
        [fingers_of $device ${device}b $drain $gate $source [expr {$count - $first}]]]
}

lassign [split_fingers M5 TAIL IBIAS VSS] tail_left tail_right
lassign [split_fingers M6 TAIL CMFB VSS] sense_left sense_right
set tail_fingers [with_dummies 5 M5 VSS [concat $tail_left $sense_left \
    [fingers_of M6R M6R RTAIL VBREF VSS] [fingers_of M5R M5R RTAIL IBIAS VSS] \
    $sense_right $tail_right]]

# Input pair turned over, so its gate tracks face the tail row and stay
# away from the output tracks of the cascode rows
array set orient {input 180}

# A rail track between the two gate tracks of the input pair shields INP from INN
array set shielded {input 1}

set members(tail) $tail_fingers
set members(input) [with_dummies 1 M1 VSS [centroid 1 {XA INP TAIL} {XB INN TAIL}]]
set members(ncascode) [with_dummies 2 M2 VSS [centroid 2 {OUTN VCN XA} {OUTP VCN XB}]]
set members(pcascode) [with_dummies 3 M3 VDD [centroid 3 {OUTN VCP YA} {OUTP VCP YB}]]
set members(load) [with_dummies 4 M4 VDD [centroid 4 {YA VBP VDD} {YB VBP VDD}]]
set members(input_replica) [fingers_of M1R M1R RX VCMI RTAIL]
set members(ncascode_replica) [fingers_of M2R M2R VBREF VCN RX]
set members(pcascode_replica) [fingers_of M3R M3R VBREF VCP RY]
set members(load_replica) [fingers_of M4R M4R RY VBP VDD]
set members(bias_n) [concat \
    [fingers_of MB1 MB1 IBIAS IBIAS VSS] [fingers_of MB2 MB2 VBP IBIAS VSS] \
    [fingers_of MP1 MP1 VCP IBIAS VSS] [fingers_of MV2 MV2 VCMI VCMI NRT] \
    [fingers_of MN2 MN2 VCN VCN NRN]]
set members(bias_p) [concat \
    [fingers_of MB3 MB3 VBP VBP VDD] [fingers_of MV1 MV1 VCMI VBP VDD] \
    [fingers_of MN1 MN1 VCN VBP VDD] [fingers_of MP2 MP2 VCP VCP NRP]]
set members(switch_n) {}
set members(switch_p) {}
foreach side {A B} output {OUTN OUTP} {
    lappend members(switch_n) \
        {*}[fingers_of S1TN S1TN$side CR${side}_T P1 VCM] {*}[fingers_of S1B S1B$side CR${side}_B P1 VBREF] \
        {*}[fingers_of S2TN S2TN$side CR${side}_T P2 $output] {*}[fingers_of S2B S2B$side CR${side}_B P2 CMFB]
    lappend members(switch_p) \
        {*}[fingers_of S1TP S1TP$side CR${side}_T P1B VCM] {*}[fingers_of S2TP S2TP$side CR${side}_T P2B $output]
}
lappend members(switch_n) {*}[fingers_of I1N I1N P1B P1 VSS] {*}[fingers_of I2N I2N P2B P2 VSS]
lappend members(switch_p) {*}[fingers_of I1P I1P P1B P1 VDD] {*}[fingers_of I2P I2P P2B P2 VDD]

# Floor plan: rows of groups, bottom up, each row of one well type
set rows {
    {tail}
    {input input_replica bias_n}
    {ncascode ncascode_replica switch_n}
    {pcascode pcascode_replica bias_p switch_p}
    {load load_replica}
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
set track_count 0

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

# Resistors: every chain a kit array of horizontal bars, linked on metal1
set bar_pitch 1.17
set chain_gap 1.2

proc resistor_size {} {
    global sizing bar_pitch chain_gap ring ring_clearance
    set width 0.0
    set height [expr {-$chain_gap}]
    foreach chain {RT RN RP} {
        set width [expr {max($width, [dict get $sizing resistors $chain l] + 4.16)}]
        set height [expr {$height + [dict get $sizing resistors $chain segments] * $bar_pitch + $chain_gap}]
    }
    return [list [expr {$width + 2 * ($ring + $ring_clearance)}] [expr {$height + 2 * ($ring + $ring_clearance)}]]
}

proc draw_resistors {x y} {
    global sizing bar_pitch chain_gap ring ring_clearance
    lassign [resistor_size] width height
    set center_x [expr {$x + $width / 2}]
    set bar_y [expr {$y + $ring + $ring_clearance + 0.35}]
    foreach chain {RT RN RP} first {NRT NRN VDD} last {VSS VSS NRP} {
        set count [dict get $sizing resistors $chain segments]
        set length [dict get $sizing resistors $chain l]
        set cell [device_cell sky130::sky130_fd_pr__res_xhigh_po_0p69 l $length nx $count guard 0]
        set center_y [expr {$bar_y + ($count - 1) * $bar_pitch / 2}]
        place $cell $chain $center_x $center_y 90
        set body_half [expr {($length - 0.16) / 2}]
        set head_inner [expr {$body_half + 0.025}]
        set head_outer [expr {$body_half + 2.13}]
        set head_middle [expr {$body_half + 1.08}]
        for {set bar 0} {$bar < $count - 1} {incr bar} {
            set side [expr {$bar % 2 ? -1 : 1}]
            set y1 [expr {$bar_y + $bar * $bar_pitch - 0.295}]
            set y2 [expr {$y1 + $bar_pitch + 0.59}]
            draw m1 [expr {$center_x + min($side * $head_inner, $side * $head_outer)}] $y1 \
                [expr {$center_x + max($side * $head_inner, $side * $head_outer)}] $y2
        }
        set last_side [expr {($count - 1) % 2 ? -1 : 1}]
        foreach net [list $first $last] bar [list 0 [expr {$count - 1}]] side [list -1 $last_side] {
            set head_x [expr {$center_x + $side * $head_middle}]
            set head_y [expr {$bar_y + $bar * $bar_pitch}]
            draw_via1 $head_x $head_y
            add_track $net $head_y [expr {$head_x - 0.8}] [expr {$head_x + 0.8}] $head_x $head_x
        }
        set bar_y [expr {$bar_y + $count * $bar_pitch + $chain_gap}]
    }
    set x2 [expr {$x + $width}]
    draw_ring r $x $y $x2 [expr {$y + $height}]
    ring_strap VSS $x $x2 [expr {$y + $ring / 2}]
}

# MIM capacitors in one row, each plate brought out on metal4 below the row
set capacitor_order {CRA CCA CCB CRB}
array set plate_nets {
    CRA {CRA_B CRA_T} CCA {CMFB OUTN} CCB {CMFB OUTP} CRB {CRB_B CRB_T}
}
set m3_zones {}
set m4_zones {}

proc capacitor_size {} {
    global sizing capacitor_order
    set width 0.0
    set height 0.0
    foreach name $capacitor_order {
        set w [dict get $sizing capacitors [string range $name 0 1] w]
        set l [dict get $sizing capacitors [string range $name 0 1] l]
        set width [expr {$width + $w + 3.4}]
        set height [expr {max($height, $l + 3.0)}]
    }
    return [list $width $height]
}

proc draw_capacitors {x y} {
    global sizing capacitor_order plate_nets m3_zones m4_zones
    lassign [capacitor_size] width height
    set left $x
    foreach name $capacitor_order {
        set w [dict get $sizing capacitors [string range $name 0 1] w]
        set l [dict get $sizing capacitors [string range $name 0 1] l]
        set cell [device_cell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
        set center_x [expr {$left + $w / 2 + 0.93 + 0.3}]
        set center_y [expr {$y + 2.5 + $l / 2}]
        place $cell $name $center_x $center_y
        lassign $plate_nets($name) top bottom
        set stub_y [expr {$y + 0.5}]
        set plate_bottom [expr {$center_y - $l / 2}]
        set top_x [expr {$center_x - 0.73}]
        draw m4 [expr {$top_x - 0.3}] [expr {$stub_y - 0.25}] [expr {$top_x + 0.3}] [expr {$plate_bottom + 0.5}]
        set bottom_x [expr {$center_x + $w / 2 + 0.67}]
        draw m4 [expr {$bottom_x - 0.24}] [expr {$stub_y - 0.25}] [expr {$bottom_x + 0.24}] [expr {$plate_bottom + 0.3}]
        add_track $top $stub_y $top_x $top_x $top_x $top_x m4
        add_track $bottom $stub_y $bottom_x $bottom_x $bottom_x $bottom_x m4
        set reach 1.59
        lappend m3_zones [list [expr {$top_x - $w / 2 - $reach}] [expr {$plate_bottom - $reach}] \
            [expr {$top_x + $w / 2 + $reach}] [expr {$plate_bottom + $l + $reach}]]
        set left [expr {$left + $w + 3.4}]
    }
    lappend m4_zones [list [expr {$x - 0.6}] [expr {$y - 0.5}] [expr {$x + $width + 0.6}] [expr {$y + $height + 0.6}]]
}

# Router: metal3 columns join the tracks of a net, metal4 bridges join columns
set column_count 0
set bridge_count 0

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

start_cell ota

# Placement
set same_gap 0.6
set well_gap 2.4
set row_y 0.0
set row_type ""
set row_boxes {}
foreach row $rows {
    set height 0.0
    foreach group $row {
        size_group $group
        set height [expr {max($height, [info_of $group height])}]
    }
    set type [info_of [lindex $row 0] type]
    if {$row_type ne ""} {
        set row_y [expr {$row_y + ($type eq $row_type ? $same_gap : $well_gap)}]
    }
    set x 0.0
    foreach group $row {
        if {$x > 0} {
            # rings of one row share their top and bottom sides
            foreach y1 [list $row_y [expr {$row_y + $height - $ring}]] {
                set y2 [expr {$y1 + $ring}]
                draw [expr {$type eq "n" ? "mvpsd" : "mvnsd"}] [expr {$x - $same_gap}] $y1 $x $y2
                draw li [expr {$x - $same_gap}] $y1 $x $y2
                draw m1 [expr {$x - $same_gap}] $y1 $x $y2
            }
        }
        draw_group $group $x $row_y $height
        set x [expr {$x + [info_of $group width] + $same_gap}]
    }
    ring_strap [rail_of $type] 0.0 [expr {$x - $same_gap}] [expr {$row_y + $ring / 2}]
    lappend row_boxes [list [expr {$x - $same_gap}] $row_y [expr {$row_y + $height}]]
    set row_y [expr {$row_y + $height}]
    set row_type $type
}

# First x clear of every row that reaches into y1 to y2
proc clear_of_rows {y1 y2} {
    global row_boxes
    set x 0.0
    foreach box $row_boxes {
        lassign $box right bottom top
        if {$bottom < $y2 && $top > $y1} { set x [expr {max($x, $right)}] }
    }
    return [expr {$x + 1.5}]
}

# Resistors beside the middle rows, capacitors above them beside the switches
lassign [resistor_size] resistor_width resistor_height
lassign [capacitor_size] capacitor_width capacitor_height
set resistor_y [lindex $row_boxes 1 1]
set resistor_x [clear_of_rows $resistor_y [expr {$resistor_y + $resistor_height}]]
draw_resistors $resistor_x $resistor_y
set capacitor_y [expr {max([lindex $row_boxes 3 1], $resistor_y + $resistor_height + 1.0)}]
set capacitor_x [clear_of_rows $capacitor_y [expr {$capacitor_y + $capacitor_height}]]
draw_capacitors $capacitor_x $capacitor_y

# Cell outline
set cell_x1 -1.0
set cell_y1 -1.0
set cell_x2 [expr {max([lindex $row_boxes 0 0], $resistor_x + $resistor_width, $capacitor_x + $capacitor_width) + 1.0}]
set cell_y2 [expr {max([lindex $row_boxes end 2], $resistor_y + $resistor_height, $capacitor_y + $capacitor_height) + 1.0}]

# Ports. The summing nodes leave on their own gate tracks at the left edge.
for {set index 1} {$index <= $track_count} {incr index} {
    if {$track($index,net) in {INP INN}} {
        set track($index,kind) left
        set track($index,a) $cell_x1
    }
}
foreach {net side} {VSS bottom IBIAS bottom VDD top OUTP top OUTN top CMFB top VCMI top
                    P1 top P2 top VCM top} {
    set y [expr {$side eq "top" ? $cell_y2 - 0.3 : $cell_y1 + 0.3}]
    add_track $net $y [expr {$cell_x1 + 0.5}] [expr {$cell_x2 - 0.5}] 1e9 -1e9 pin
}

# OUTP and OUTN keep off the input pair
lassign [info_of input box] input_x1 input_y1 input_x2 input_y2
set output_zone [list $input_x1 $input_y1 $input_x2 $input_y2]

# Nets of the crowded switch groups go first
set route_order {CRA_T CRA_B CRB_T CRB_B VCM P1 P2 P1B P2B CMFB OUTN OUTP NRT NRN NRP XA XB YA YB TAIL RTAIL RX RY
                 VBREF VCN VCP VBP VCMI IBIAS VSS VDD}
foreach net $route_order {
    if {$net in {OUTP OUTN}} {
        set saved $m3_zones
        lappend m3_zones $output_zone
        route_net $net
        set m3_zones $saved
    } else {
        route_net $net
    }
}
draw_routes

finish_cell ota
quit -noprompt
