package require json

lassign $::argv json_file kit_spice spice_file
set top sequencer
set supplies {VPWR VDD VPB VDD VGND VSS VNB VSS}

proc fail {message} {
    puts stderr "cells2spice: $message"
    exit 1
}

# pin order and driven pins of every kit cell
set fh [open $kit_spice]
set cell ""
while {[gets $fh line] >= 0} {
    set words [regexp -all -inline {\S+} $line]
    switch -glob -- [string tolower [lindex $words 0]] {
        .subckt {
            set cell [lindex $words 1]
            set pins($cell) [lrange $words 2 end]
            set driven($cell) {}
        }
        .ends {
            set cell ""
        }
        x* {
            # a pin that reaches a channel or a resistor end is not a bare input
            if {$cell ne ""} {
                set model [lindex $words end]
                while {[string match *=* $model]} {
                    set words [lrange $words 0 end-1]
                    set model [lindex $words end]
                }
                if {[string match *fet* $model]} {
                    lappend driven($cell) [lindex $words 1] [lindex $words 3]
                } else {
                    lappend driven($cell) {*}[lrange $words 1 end-1]
                }
            }
        }
    }
}
close $fh

# netlist from yosys
set fh [open $json_file]
set design [json::json2dict [read $fh]]
close $fh
if {![dict exists $design modules $top]} {
    fail "no module $top in $json_file"
}
set module [dict get $design modules $top]

proc node_name {name} {
    regsub -all {[^A-Za-z0-9_]} $name _ name
    return [string trim $name _]
}

# ports keep their names, then named wires, then numbered nets
set ports {}
dict for {name port} [dict get $module ports] {
    set bits [dict get $port bits]
    if {[llength $bits] != 1} {
        fail "port $name is not a single bit"
    }
    set net([lindex $bits 0]) $name
    lappend ports $name
}
dict for {name wire} [dict get $module netnames] {
    if {[dict get $wire hide_name]} {
        continue
    }
    set bits [dict get $wire bits]
    set index 0
    foreach bit $bits {
        if {[string is integer -strict $bit] && ![info exists net($bit)]} {
            if {[llength $bits] == 1} {
                set net($bit) [node_name $name]
            } else {
                set net($bit) [node_name ${name}_$index]
            }
        }
        incr index
    }
}
set net(0) VSS
set net(1) VDD

# one line per cell, pins in the kit's order
set lines {}
set count 0
dict for {name instance} [dict get $module cells] {
    incr count
    set type [dict get $instance type]
    if {![info exists pins($type)]} {
        fail "cell $type of $name is not in $kit_spice"
    }
    set connections [dict get $instance connections]
    set nodes {}
    foreach pin $pins($type) {
        if {[dict exists $supplies $pin]} {
            lappend nodes [dict get $supplies $pin]
        } elseif {[dict exists $connections $pin]} {
            set bit [lindex [dict get $connections $pin] 0]
            if {![string is integer -strict $bit] && $bit ni {0 1}} {
                fail "pin $pin of $name is tied to $bit"
            }
            if {![info exists net($bit)]} {
                set net($bit) net$bit
            }
            lappend nodes $net($bit)
        } elseif {$pin in $driven($type)} {
            lappend nodes open_${count}_$pin
        } else {
            fail "input $pin of $name ($type) is not connected"
        }
    }
    lappend lines "x$count [join $nodes] $type"
}
if {$count == 0} {
    fail "no cells in $top"
}

set fh [open $spice_file w]
puts $fh "* sequencer as sky130_fd_sc_hd cells, written from the yosys netlist by rtl/cells2spice.tcl"
puts $fh ""
puts $fh ".subckt $top VDD VSS [join $ports]"
puts $fh [join $lines \n]
puts $fh ".ends"
close $fh
