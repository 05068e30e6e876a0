# OTA: telescopic cascode with switched-capacitor CMFB, sized by sizing/ota.json
source [file join [file dirname [info script]] common.tcl]
package require json

set root [file join [file dirname [info script]] ..]
set handle [open [file join $root sizing ota.json]]
set sizing [json::json2dict [read $handle]]
close $handle

proc fmt {value} { return [format %.3f $value] }

layout_defaults

# Topology
# Each finger: instance, device, drain, gate, source (fingers_of in common.tcl).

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

# Tracks are metal2 runs that the router joins with metal3 columns. Each has
# a y, the x span it may take (allowed) and the x span it must cover (needed).
set track_count 0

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
set capacitor_order {CV CRA CCA CCB CRB}
array set plate_nets {
    CRA {CRA_B CRA_T} CCA {CMFB OUTN} CCB {CMFB OUTP} CRB {CRB_B CRB_T} CV {VCMI VSS}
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
