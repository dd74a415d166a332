# ============================================================================
# measure.tcl    Waveform table reading and measurements
# ============================================================================

namespace eval measure {
    variable project [file dirname [file dirname [file normalize [info script]]]]
}

# A finite decimal number, so that nan and inf from a failed run are refused
proc measure::number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {abs(double($text)) < Inf}]
}

# ----------------------------------------------------------------------------
# Table reading
# ----------------------------------------------------------------------------

# An ngspice wrdata table written with wr_singlescale and wr_vecnames: one
# header line of names, then rows of numbers with the scale first, which is
# time for a transient and the swept name (temp-sweep, v-sweep) for dc.
proc measure::read_table {path {scale time}} {
    if {![file readable $path]} {
        error "no table at $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2 || [lindex $names 0] ne $scale} {
        error "$path: header does not start with $scale"
    }
    set width [llength $names]
    foreach name $names {
        if {[number $name]} {
            error "$path: header holds a number, $name"
        }
        if {[info exists columns($name)]} {
            error "$path: column $name appears twice"
        }
        set columns($name) {}
    }

    set row 1
    set previous -Inf
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$path: row $row has [llength $fields] fields, header has $width"
        }
        foreach name $names field $fields {
            if {![number $field]} {
                error "$path: row $row, $name is not a number: $field"
            }
            lappend columns($name) [expr {double($field)}]
        }
        set now [lindex $fields 0]
        if {$now < $previous} {
            error "$path: $scale runs backwards at row $row"
        }
        set previous $now
    }
    if {[llength $columns($scale)] < 2} {
        error "$path: fewer than two rows"
    }
    return [array get columns]
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "table has no column $name"
    }
    return [dict get $table $name]
}

# ----------------------------------------------------------------------------
# Point values
# ----------------------------------------------------------------------------

proc measure::value_at {times values t} {
    set first [lindex $times 0]
    set last  [lindex $times end]
    if {$t < $first || $t > $last} {
        error "time $t outside the table ($first to $last)"
    }
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 >= $t} {
            set t0 [lindex $times [expr {$i - 1}]]
            set v0 [lindex $values [expr {$i - 1}]]
            set v1 [lindex $values $i]
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $values end]
}

# Trapezoidal mean over a window
proc measure::average {times values start stop} {
    if {$stop <= $start} {
        error "empty averaging window $start to $stop"
    }
    set area 0.0
    set previous_t $start
    set previous_v [value_at $times $values $start]
    foreach t $times v $values {
        if {$t <= $start} {
            continue
        }
        if {$t >= $stop} {
            break
        }
        set area [expr {$area + 0.5 * ($v + $previous_v) * ($t - $previous_t)}]
        set previous_t $t
        set previous_v $v
    }
    set end_v [value_at $times $values $stop]
    set area [expr {$area + 0.5 * ($end_v + $previous_v) * ($stop - $previous_t)}]
    return [expr {$area / ($stop - $start)}]
}

proc measure::extremes {times values start stop} {
    set low  [value_at $times $values $start]
    set high $low
    foreach t $times v $values {
        if {$t > $start && $t < $stop} {
            if {$v < $low}  { set low $v }
            if {$v > $high} { set high $v }
        }
    }
    set end_v [value_at $times $values $stop]
    if {$end_v < $low}  { set low $end_v }
    if {$end_v > $high} { set high $end_v }
    return [list $low $high]
}

# Index of the lower point and the share of the way to the next one, in a
# table of ascending abscissae
proc measure::bracket {xs x} {
    set last [expr {[llength $xs] - 1}]
    if {$last < 1} {
        error "fewer than two points to interpolate in"
    }
    set low  [lindex $xs 0]
    set high [lindex $xs end]
    if {!($x >= $low && $x <= $high)} {
        error "$x outside the table ($low to $high)"
    }
    set lower 0
    set upper $last
    while {$upper - $lower > 1} {
        set middle [expr {($lower + $upper) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set lower $middle
        } else {
            set upper $middle
        }
    }
    set x0 [lindex $xs $lower]
    set x1 [lindex $xs $upper]
    if {$x1 <= $x0} {
        error "abscissae do not ascend at $x0"
    }
    return [list $lower [expr {($x - $x0) / double($x1 - $x0)}]]
}

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

# Interpolated times where values cross level; direction rise or fall
proc measure::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }
    set found {}
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        if {$direction eq "rise"} {
            set crossed [expr {$previous_v < $level && $v >= $level}]
        } else {
            set crossed [expr {$previous_v > $level && $v <= $level}]
        }
        if {$crossed} {
            set share [expr {($level - $previous_v) / double($v - $previous_v)}]
            lappend found [expr {$previous_t + $share * ($t - $previous_t)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $found
}

proc measure::first_crossing_after {times values level direction after} {
    foreach t [crossings $times $values $level $direction] {
        if {$t > $after} {
            return $t
        }
    }
    error "no $direction crossing of $level after $after"
}

# Longest time over which two signals both lie above zero. An entry is
# taken at the later crossing of the signals that rose in that step and an
# exit at the earlier crossing of those that fell.
proc measure::longest_both {times first second} {
    set count [llength $times]
    if {[llength $first] != $count || [llength $second] != $count} {
        error "signals of [llength $first] and [llength $second] samples against $count times"
    }
    set longest 0.0
    set previous_t [lindex $times 0]
    set previous_a [lindex $first 0]
    set previous_b [lindex $second 0]
    set inside [expr {$previous_a > 0 && $previous_b > 0}]
    set since $previous_t
    foreach t [lrange $times 1 end] a [lrange $first 1 end] b [lrange $second 1 end] {
        set now_inside [expr {$a > 0 && $b > 0}]
        set step [expr {$t - $previous_t}]
        if {!$inside && $now_inside} {
            set since $previous_t
            foreach {before after} [list $previous_a $a $previous_b $b] {
                if {$before <= 0} {
                    set crossing [expr {$previous_t - $before / double($after - $before) * $step}]
                    set since [expr {max($since, $crossing)}]
                }
            }
        } elseif {$inside && !$now_inside} {
            set until $t
            foreach {before after} [list $previous_a $a $previous_b $b] {
                if {$after <= 0} {
                    set crossing [expr {$previous_t + $before / double($before - $after) * $step}]
                    set until [expr {min($until, $crossing)}]
                }
            }
            set longest [expr {max($longest, $until - $since)}]
        }
        set inside $now_inside
        set previous_t $t
        set previous_a $a
        set previous_b $b
    }
    if {$inside} {
        set longest [expr {max($longest, $previous_t - $since)}]
    }
    return $longest
}

# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------
# Last time in the window at which the signal lies outside a relative band
# about final, or start when it never leaves. A signal still outside at the
# end of the window has not settled, which is an error.
proc measure::last_exit {times values start stop final band} {
    if {$final == 0} {
        error "settling band about a final value of zero"
    }
    set outside_at {}
    set previous_t $start
    set previous_v [value_at $times $values $start]
    set previous_out [expr {abs($previous_v / $final - 1.0) > $band}]
    if {$previous_out} {
        set outside_at $start
    }
    foreach t $times v $values {
        if {$t <= $start} {
            continue
        }
        if {$t > $stop} {
            break
        }
        set out [expr {abs($v / $final - 1.0) > $band}]
        if {$previous_out && !$out} {
            # Band entry, interpolated on the edge that was crossed
            if {$v > $previous_v} {
                set edge [expr {$final * (1.0 - $band * ($final > 0 ? 1 : -1))}]
            } else {
                set edge [expr {$final * (1.0 + $band * ($final > 0 ? 1 : -1))}]
            }
            set share [expr {($edge - $previous_v) / double($v - $previous_v)}]
            set outside_at [expr {$previous_t + $share * ($t - $previous_t)}]
        } elseif {$out} {
            set outside_at $t
        }
        set previous_t $t
        set previous_v $v
        set previous_out $out
    }
    if {$previous_out} {
        error "signal outside its band at the end of the window ($stop)"
    }
    if {$outside_at eq ""} {
        return $start
    }
    return $outside_at
}

# ----------------------------------------------------------------------------
# Worst cases
# ----------------------------------------------------------------------------

proc measure::require_values {values} {
    if {[llength $values] == 0} {
        error "no values to pick a worst from"
    }
}

proc measure::worst_abs {values} {
    require_values $values
    set magnitudes {}
    foreach v $values {
        lappend magnitudes [expr {abs($v)}]
    }
    return [tcl::mathfunc::max {*}$magnitudes]
}

proc measure::largest {values} {
    require_values $values
    return [tcl::mathfunc::max {*}$values]
}

proc measure::smallest {values} {
    require_values $values
    return [tcl::mathfunc::min {*}$values]
}

# ----------------------------------------------------------------------------
# Listing files
# ----------------------------------------------------------------------------

# Lines of a listing with comments and blank lines dropped
proc measure::listing {path what} {
    if {![file readable $path]} {
        error "no $what at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text "\n"] {
        set line [string trim [regsub {#.*} $line ""]]
        if {$line ne ""} {
            lappend lines $line
        }
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Run folders of the command benches
# ----------------------------------------------------------------------------

proc measure::environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
    return $env($name)
}

proc measure::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# One ngspice thread, the kit's header, the cells, the top cell and the loads
proc measure::write_setup {folder writer cells} {
    write_file [file join $folder .spiceinit] [join {
        "set num_threads=1"
        "set ng_nomodcheck"
        "set ngbehavior=hsa"
        ""
    } "\n"]
    write_file [file join $folder setup.spice] [join [list \
        "* setup.spice    Models and cells, written by the $writer" \
        ".include [environment SIGNOFF_HEADER]" \
        ".include $cells" \
        ".include [file join $measure::project spice pintail_bias.spice]" \
        ".include [file join $measure::project benches loads.spice]" \
        ""] "\n"]
}
