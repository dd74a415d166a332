# ============================================================================
# test_pd_nets.tcl    Power-down gate-net list against the netlists
# ============================================================================

source [file join $project benches figures.tcl]

# ----------------------------------------------------------------------------
# SPICE reading
# ----------------------------------------------------------------------------

# Logical lines, lower case, with continuations joined and comments dropped
proc spice_lines {path} {
    if {![file readable $path]} {
        error "no netlist at $path"
    }
    set channel [open $path r]
    set lines {}
    foreach raw [split [read $channel] "\n"] {
        set line [string tolower [string trim $raw]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                close $channel
                error "$path: continuation with no line before it"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    close $channel
    return $lines
}

# Subcircuits as name -> {ports instances}, each instance {name nodes master}
proc read_subcircuits {paths} {
    set subcircuits [dict create]
    foreach path $paths {
        set current ""
        foreach line [spice_lines $path] {
            set words [regexp -all -inline {\S+} $line]
            switch -glob -- [lindex $words 0] {
                .subckt {
                    set current [lindex $words 1]
                    set ports {}
                    foreach word [lrange $words 2 end] {
                        if {[string first = $word] >= 0} {
                            break
                        }
                        lappend ports $word
                    }
                    dict set subcircuits $current [list $ports {}]
                }
                .ends {
                    set current ""
                }
                x* {
                    if {$current eq ""} {
                        continue
                    }
                    set nodes {}
                    foreach word [lrange $words 1 end] {
                        if {[string first = $word] >= 0} {
                            break
                        }
                        lappend nodes $word
                    }
                    set master [lindex $nodes end]
                    set nodes [lrange $nodes 0 end-1]
                    lassign [dict get $subcircuits $current] ports instances
                    lappend instances [list [lindex $words 0] $nodes $master]
                    dict set subcircuits $current [list $ports $instances]
                }
            }
        }
    }
    return $subcircuits
}

# Flat names of every MOSFET gate net below a cell instance
proc gate_nets {subcircuits cell prefix connections} {
    if {![dict exists $subcircuits $cell]} {
        error "no subcircuit $cell"
    }
    lassign [dict get $subcircuits $cell] ports instances
    if {[llength $ports] != [llength $connections]} {
        error "$cell has [llength $ports] ports, called with [llength $connections]"
    }
    set map [dict create]
    foreach port $ports net $connections {
        dict set map $port $net
    }
    set found {}
    foreach instance $instances {
        lassign $instance name nodes master
        set flat {}
        foreach node $nodes {
            if {[dict exists $map $node]} {
                lappend flat [dict get $map $node]
            } else {
                lappend flat "$prefix$node"
            }
        }
        if {[regexp {^sky130_fd_pr__[np]fet_} $master]} {
            lappend found [lindex $flat 1]
        } elseif {[string match sky130_fd_pr__* $master]} {
            continue
        } else {
            lappend found {*}[gate_nets $subcircuits $master "$prefix$name." $flat]
        }
    }
    return [lsort -unique $found]
}

# The macro's instance line in the top bench
proc bench_connections {path} {
    foreach line [spice_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "xdut"} {
            return [list [lrange $words 1 end-1] [lindex $words end]]
        }
    }
    error "$path: no xdut line"
}

# Node names the top deck writes, from its wrdata command
proc written_nodes {path} {
    foreach line [spice_lines $path] {
        if {[string match "wrdata top.dat *" $line]} {
            set nodes {}
            foreach {all node} [regexp -all -inline {v\(([^)]+)\)} $line] {
                lappend nodes $node
            }
            return $nodes
        }
    }
    error "$path: no wrdata line for top.dat"
}

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

set netlists [list [file join $project spice pintail_bias.spice]]
foreach cell {pb_core pb_startup pb_nmirror pb_pmirror pb_clamp pb_ready} {
    lappend netlists [file join $project build xschem $cell.spice]
}
set top_deck [file join $project benches top.spice]

set gates {}
set listed {}
if {[catch {
    set subcircuits [read_subcircuits $netlists]
    lassign [bench_connections $top_deck] connections cell
    set rails {0 vdd}
    foreach net [gate_nets $subcircuits $cell "xdut." $connections] {
        if {$net ni $rails} {
            lappend gates $net
        }
    }
    foreach {net rail} [figures::read_pd_nets [file join $project benches pd_nets.txt]] {
        lappend listed [string tolower $net]
    }
    set written [written_nodes $top_deck]
} message]} {
    harness::record pd_nets.read 0 $message
} else {
    set unlisted {}
    foreach net $gates {
        if {$net ni $listed} {
            lappend unlisted $net
        }
    }
    set stale {}
    foreach net $listed {
        if {$net ni $gates} {
            lappend stale $net
        }
    }
    set unwritten {}
    foreach net $listed {
        if {$net ni $written} {
            lappend unwritten $net
        }
    }
    harness::record pd_nets.every_gate_listed [expr {[llength $unlisted] == 0}] "unlisted: $unlisted"
    harness::record pd_nets.only_gates_listed [expr {[llength $stale] == 0}] "not gate nets: $stale"
    harness::record pd_nets.written_by_deck  [expr {[llength $unwritten] == 0}] "not written: $unwritten"
    harness::record pd_nets.found_gates      [expr {[llength $gates] >= 10}] "only [llength $gates] gate nets found"
}

# ----------------------------------------------------------------------------
# Reader on own cases
# ----------------------------------------------------------------------------

set cases [file join $tests_folder cases]
same pd_nets.case_flattening {
    set subcircuits [read_subcircuits [list [file join $cases two_level.spice]]]
    gate_nets $subcircuits outer "xdut." {vdd 0 in}
} {vdd xdut.mid xdut.xinner.bias}
fails pd_nets.case_port_count {
    set subcircuits [read_subcircuits [list [file join $cases two_level.spice]]]
    gate_nets $subcircuits outer "xdut." {vdd 0}
} "ports"
fails pd_nets.case_missing_cell {
    set subcircuits [read_subcircuits [list [file join $cases two_level.spice]]]
    gate_nets $subcircuits absent "xdut." {}
} "no subcircuit"
fails pd_nets.case_no_netlist {
    read_subcircuits [list [file join $cases no_such_netlist.spice]]
} "no netlist"
