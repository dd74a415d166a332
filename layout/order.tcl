# ============================================================================
# order.tcl    Column order of a drawn mirror, read back
# ============================================================================

namespace eval order {
    variable here [file dirname [file normalize [info script]]]

    # Mirror cells, their cascode gate line and their rail
    variable mirrors {
        pb_nmirror {line NBIAS rail VSS}
        pb_pmirror {line PBIAS rail VDD}
    }

    # Column centres may differ by this much, in extraction units, from the
    # mirror image of their partner
    variable tolerance 2
}

source [file join [file dirname $order::here] benches measure.tcl]

# ----------------------------------------------------------------------------
# Extraction reading
# ----------------------------------------------------------------------------

# MOSFETs of a flat Magic extraction as {x gate terminals}
proc order::devices {path} {
    if {![file readable $path]} {
        error "no extraction at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set found {}
    foreach line [split $text "\n"] {
        if {![string match "device msubckt *" $line]} {
            continue
        }
        if {[catch {llength $line} count] || $count < 12} {
            error "$path: unparsed device line: $line"
        }
        set words $line
        set x [lindex $words 3]
        if {![string is integer -strict $x]} {
            error "$path: no position in device line: $line"
        }

        # Substrate, then the gate and each diffusion terminal with its
        # length and attributes, after the parameters
        set index 7
        while {$index < [llength $words] && [string first = [lindex $words $index]] >= 0} {
            incr index
        }
        set gate [lindex $words [expr {$index + 1}]]
        set terminals {}
        for {set i [expr {$index + 4}]} {$i < [llength $words]} {incr i 3} {
            lappend terminals [lindex $words $i]
        }
        if {$gate eq "" || [llength $terminals] != 2} {
            error "$path: device line without gate and two terminals: $line"
        }
        lappend found [list $x $gate $terminals]
    }
    if {[llength $found] == 0} {
        error "$path: no devices"
    }
    return $found
}

# Output net of every cascode, in the order of the columns. A cascode has its
# gate on the line, and its source is the stack node that it shares with a
# bottom device.
proc order::columns {devices line rail} {
    set bottom_nets {}
    foreach device $devices {
        lassign $device x gate terminals
        if {$gate ne $line && $gate ne $rail} {
            lappend bottom_nets {*}$terminals
        }
    }
    set cascodes {}
    foreach device $devices {
        lassign $device x gate terminals
        if {$gate ne $line} {
            continue
        }
        lassign $terminals first second
        if {$first in $bottom_nets && $second ni $bottom_nets} {
            set output $second
        } elseif {$second in $bottom_nets && $first ni $bottom_nets} {
            set output $first
        } else {
            error "cascode at $x has no single stack node: $terminals"
        }
        lappend cascodes [list $x $output]
    }
    if {[llength $cascodes] < 2} {
        error "fewer than two cascodes on $line"
    }
    return [lsort -integer -index 0 $cascodes]
}

# ----------------------------------------------------------------------------
# Symmetry
# ----------------------------------------------------------------------------

# Each column's output must equal that of its mirror image about the row
# centre, and the two must sit at mirrored positions.
proc order::check {columns} {
    variable tolerance
    set count [llength $columns]
    if {$count % 2} {
        error "odd number of columns, $count"
    }
    set first [lindex $columns 0 0]
    set last  [lindex $columns end 0]
    for {set i 0} {$i < $count / 2} {incr i} {
        lassign [lindex $columns $i] x_left left
        lassign [lindex $columns end-$i] x_right right
        if {$left ne $right} {
            error "not symmetric about the row centre: column $i drives $left, its mirror image drives $right"
        }
        if {abs(($x_left - $first) - ($last - $x_right)) > $tolerance} {
            error "not symmetric about the row centre: column $i at $x_left is not mirrored at $x_right"
        }
    }
    return [lmap column $columns {lindex $column 1}]
}

# The order that the layout script wrote, as output nets
proc order::written {path} {
    set nets {}
    foreach line [measure::listing $path "written order"] {
        if {[llength $line] != 5} {
            error "$path: unparsed line: $line"
        }
        if {[lindex $line 2] ne "dummy"} {
            lappend nets [lindex $line 4]
        }
    }
    return $nets
}

# Extracted order against the written one, where the net has a port name
proc order::agree {extracted written} {
    if {[llength $extracted] != [llength $written]} {
        error "[llength $extracted] cascodes extracted, [llength $written] written"
    }
    foreach net $extracted name $written {
        if {[string match *#* $net]} {
            continue
        }
        if {$net ne $name} {
            error "extracted order $extracted differs from the written order $written"
        }
    }
}

proc order::cell {folder cell} {
    variable mirrors
    set info [dict get $mirrors $cell]
    set devices [devices [file join $folder ${cell}_flat.ext]]
    set nets [check [columns $devices [dict get $info line] [dict get $info rail]]]
    agree $nets [written [file join $folder order.txt]]
    return $nets
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc order::main {arguments} {
    variable here
    variable mirrors
    set root [file dirname $here]
    set cells [expr {[llength $arguments] ? $arguments : [dict keys $mirrors]}]
    foreach cell $cells {
        set nets [cell [file join $root build layout $cell] $cell]
        puts "order $cell: symmetric, [llength $nets] columns: $nets"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {order::main $argv} message]} {
        puts stderr "order: $message"
        exit 1
    }
}
