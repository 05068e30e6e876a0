# Encoder: mirror full adder on B, C and D, and the buffered A
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] logic.tcl]

draw_logic encoder
quit -noprompt
