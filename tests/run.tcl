# ============================================================================
# run.tcl    Measurement tests and their tally
# ============================================================================

set tests_folder [file dirname [file normalize [info script]]]
set project      [file dirname $tests_folder]

namespace eval harness {
    variable passed 0
    variable failed 0
    variable missed {}
    variable failures {}
    variable known_misses {}
}

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

proc harness::record {name ok detail} {
    variable passed
    variable failed
    variable missed
    variable failures
    variable known_misses

    if {$ok} {
        incr passed
        return
    }
    if {$name in $known_misses} {
        lappend missed "$name: $detail"
    } else {
        incr failed
        lappend failures "$name: $detail"
    }
}

# Value within a relative tolerance
proc near {name script expected tolerance} {
    if {[catch {uplevel 1 $script} value]} {
        harness::record $name 0 "error: $value"
        return
    }
    set ok [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
    harness::record $name $ok "got $value, expected $expected"
}

proc same {name script expected} {
    if {[catch {uplevel 1 $script} value]} {
        harness::record $name 0 "error: $value"
        return
    }
    harness::record $name [expr {$value eq $expected}] "got $value, expected $expected"
}

# Script must raise an error whose message holds the pattern
proc fails {name script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        harness::record $name 0 "no error, returned $message"
        return
    }
    harness::record $name [string match -nocase "*$pattern*" $message] "error was: $message"
}

# ----------------------------------------------------------------------------
# Known misses
# ----------------------------------------------------------------------------

set misses_file [file join $tests_folder misses.txt]
if {[file readable $misses_file]} {
    set channel [open $misses_file r]
    foreach line [split [read $channel] "\n"] {
        set line [string trim [regsub {#.*} $line ""]]
        if {$line ne ""} {
            lappend harness::known_misses [lindex $line 0]
        }
    }
    close $channel
}

# ----------------------------------------------------------------------------
# Test files
# ----------------------------------------------------------------------------

foreach file [lsort [glob -directory $tests_folder test_*.tcl]] {
    if {[catch {source $file} message]} {
        harness::record [file tail $file] 0 "crashed: $message"
    }
}

foreach line $harness::failures {
    puts "FAIL $line"
}
foreach line $harness::missed {
    puts "MISS (listed) $line"
}
puts "$harness::passed passed, $harness::failed failed"
exit [expr {$harness::failed > 0}]
