# Clock generator: the phases of one conversion from the rising edge of CLK
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] logic.tcl]

draw_logic clock
quit -noprompt
