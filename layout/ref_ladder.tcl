# Reference ladder: eight res_xhigh_po segments in one row, a dummy at each end
source [file join [file dirname [info script]] common.tcl]

set width 1.41
set length 33.84
set bars 10
set wire 0.5
set via 0.3

# Bar geometry in the cell's own frame, as the kit's generator draws it.
# The drawn body is 0.16 um shorter than l, because the generator moves
# each contact head 0.08 um into the body.
set pitch [expr {$width + 0.48}]
set body_half [expr {($length - 0.16) / 2}]
set pad_half 0.655
set pad_inner [expr {$body_half + 0.025}]
set pad_outer [expr {$body_half + 2.13}]
set pad_middle [expr {($pad_inner + $pad_outer) / 2}]
set ring_x [expr {($bars - 1) * $pitch / 2 + 1.27}]
set ring_y [expr {$body_half + 2.725}]
set ring_half 0.085

proc bar_x {index} {
    global pitch bars
    return [expr {($index - ($bars - 1) / 2.0) * $pitch}]
}

# Tap k lies between segment k and segment k + 1, bar k being segment k
proc tap_x {tap} {
    return [expr {([bar_x $tap] + [bar_x [expr {$tap + 1}]]) / 2}]
}

start_cell ref_ladder

# Resistors
set ladder_cell [device_cell sky130::sky130_fd_pr__res_xhigh_po_1p41 \
    w $width l $length nx $bars guard 1]
place $ladder_cell ladder 0 0

# Series links on metal1: odd taps join the top heads, even taps the bottom heads
for {set tap 1} {$tap <= 7} {incr tap} {
    set x1 [expr {[bar_x $tap] - $pad_half}]
    set x2 [expr {[bar_x [expr {$tap + 1}]] + $pad_half}]
    if {$tap % 2} {
        draw m1 $x1 $pad_inner $x2 $pad_outer
    } else {
        draw m1 $x1 [expr {-$pad_outer}] $x2 [expr {-$pad_inner}]
    }
}

# VSS strips beside the guard ring, which the generator leaves without metal
set strip_inner [expr {$ring_x + $ring_half}]
set strip_outer [expr {$strip_inner + 0.8}]
set strip_top [expr {$ring_y - 1.0}]
foreach side {-1 1} {
    set inner [expr {$side * $strip_inner}]
    set outer [expr {$side * $strip_outer}]
    set contact_inner [expr {$side * ($strip_inner + 0.2)}]
    set contact_outer [expr {$side * ($strip_inner + 0.5)}]
    set metal_inner [expr {$side * ($strip_inner + 0.1)}]
    draw li [expr {min($inner, $outer)}] [expr {-$ring_y - $ring_half}] \
        [expr {max($inner, $outer)}] [expr {$ring_y + $ring_half}]
    draw mcon [expr {min($contact_inner, $contact_outer)}] [expr {-$strip_top}] \
        [expr {max($contact_inner, $contact_outer)}] $strip_top
    draw m1 [expr {min($metal_inner, $outer)}] [expr {-$strip_top}] \
        [expr {max($metal_inner, $outer)}] $strip_top
}

# Dummies: both heads tied to the substrate strip on their side
foreach {dummy side} [list 0 -1 [expr {$bars - 1}] 1] {
    set head [expr {[bar_x $dummy] - $side * $pad_half}]
    set strip [expr {$side * ($strip_inner + 0.1)}]
    foreach y1 [list $pad_inner [expr {-$pad_outer}]] {
        draw m1 [expr {min($head, $strip)}] $y1 [expr {max($head, $strip)}] [expr {$y1 + $pad_outer - $pad_inner}]
    }
}

# Metal2 wires from every tap and both ends down to the port row under the ring.
# The T7 and REFP wires are the closest pair, refp_gap apart. The metal spacing
# fault test patches this value, so keep it on its own line.
set refp_gap 0.4
set port_y [expr {-$ring_y - 1.5}]
set wire_x(REFN) [bar_x 1]
set wire_y(REFN) [expr {-$pad_middle}]
for {set tap 1} {$tap <= 7} {incr tap} {
    set wire_x(T$tap) [tap_x $tap]
    if {$tap % 2} {
        set wire_y(T$tap) $pad_middle
    } else {
        set wire_y(T$tap) [expr {-$pad_middle}]
    }
}
set wire_x(REFP) [expr {$wire_x(T7) + $wire + $refp_gap}]
set wire_y(REFP) [expr {-$pad_middle}]

foreach net {REFN T1 T2 T3 T4 T5 T6 T7 REFP} {
    set x $wire_x($net)
    set y $wire_y($net)
    draw via1 [expr {$x - $via / 2}] [expr {$y - $via / 2}] [expr {$x + $via / 2}] [expr {$y + $via / 2}]
    draw m2 [expr {$x - $wire / 2}] $port_y [expr {$x + $wire / 2}] [expr {$y + $wire / 2}]
    pin $net m2 [expr {$x - $wire / 2}] $port_y [expr {$x + $wire / 2}] [expr {$port_y + 0.6}]
}

# Ports
pin VSS m1 [expr {-$strip_outer}] [expr {-$strip_top}] [expr {-$strip_inner - 0.1}] [expr {-$strip_top + 1.0}]

finish_cell ref_ladder
quit -noprompt
