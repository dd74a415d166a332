# ============================================================================
# test_figures.tcl    Bench figures on waveforms with known answers
# ============================================================================

source [file join $project benches figures.tcl]

set scratch [file join $project build tests]
file mkdir $scratch

# ----------------------------------------------------------------------------
# Table writing
# ----------------------------------------------------------------------------

# Columns are evaluated as Tcl expressions of t, one table row per step.
proc write_table {path start stop step names expressions} {
    set channel [open $path w]
    puts $channel "time [join $names]"
    set count [expr {int(round(($stop - $start) / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$start + $i * $step}]
        set row [list [format %.9e $t]]
        foreach expression $expressions {
            lappend row [format %.9e [expr $expression]]
        }
        puts $channel [join $row " "]
    }
    close $channel
}

proc table_of {path} {
    return [measure::read_table $path]
}

# Settling toward final from zero, starting at t0, with time constant tau
proc rise {t t0 final tau} {
    if {$t < $t0} {
        return 0.0
    }
    return [expr {$final * (1.0 - exp(-($t - $t0) / $tau))}]
}

proc step {t t0 width} {
    if {$t <= $t0} { return 0.0 }
    if {$t >= $t0 + $width} { return 1.0 }
    return [expr {($t - $t0) / $width}]
}

# ----------------------------------------------------------------------------
# Measurement primitives
# ----------------------------------------------------------------------------

set times  {0 1 2 3 4}
set values {0 2 4 2 0}
near value_at.middle      {measure::value_at $times $values 1.5} 3.0 1e-9
near average.triangle     {measure::average $times $values 0 4} 2.0 1e-9
near average.window       {measure::average $times $values 1 2} 3.0 1e-9
same crossings.rise       {measure::crossings $times $values 3 rise} 1.5
same crossings.fall       {measure::crossings $times $values 3 fall} 2.5
fails value_at.outside    {measure::value_at $times $values 5} "outside"
fails crossings.direction {measure::crossings $times $values 3 up} "rise or fall"

same worst.negative_last  {measure::worst_abs {1.0 -3.0 2.0}} 3.0
same worst.negative_first {measure::worst_abs {-3.0 1.0 2.0}} 3.0
same worst.positive_last  {measure::worst_abs {-1.0 -2.0 3.0}} 3.0
same worst.positive_first {measure::worst_abs {3.0 -2.0 -1.0}} 3.0
same largest.last         {measure::largest {1 2 5}} 5
same largest.first        {measure::largest {5 2 1}} 5
same smallest.last        {measure::smallest {5 2 1}} 1
same smallest.first       {measure::smallest {1 2 5}} 1
fails worst.empty         {measure::worst_abs {}} "no values"

# Settling toward 1 with tau 1: 1% band entered at ln(100)
set times {}
set values {}
for {set i 0} {$i <= 1000} {incr i} {
    lappend times [expr {$i * 0.01}]
    lappend values [expr {1.0 - exp(-$i * 0.01)}]
}
near last_exit.rising  {measure::last_exit $times $values 0 10 1.0 0.01} [expr {log(100)}] 1e-3

set falling {}
foreach v $values {
    lappend falling [expr {2.0 - $v}]
}
near last_exit.falling {measure::last_exit $times $falling 0 10 1.0 0.01} [expr {log(100)}] 1e-3
near last_exit.inside  {measure::last_exit $times $values 6 10 1.0 0.01} 6.0 1e-9
fails last_exit.never  {measure::last_exit $times $values 0 2 1.0 0.01} "outside its band"

# A late excursion out of the band sets the settling time
set bumped {}
foreach t $times v $values {
    lappend bumped [expr {($t > 7.0 && $t < 7.5) ? 1.05 : $v}]
}
near last_exit.late_bump {measure::last_exit $times $bumped 0 10 1.0 0.01} 7.5 2e-3

# ----------------------------------------------------------------------------
# top: two wake-ups with known settling, power-down and supply current
# ----------------------------------------------------------------------------

# Sink and source finals in uA, time constants in us for each wake-up
set finals  {10.0 10.1 9.8 10.0 10.0 10.0 10.2 9.95}
set first_taus  [list 0.20 0.25 [expr {2.5 / log(100)}] 0.20 0.30 0.20 0.20 0.25]
set second_taus {0.20 0.20 0.20 0.20 0.20 0.20 0.20 0.20}
set outputs {snk0 snk1 snk2 snk3 src0 src1 src2 src3}

set names {v(vdd) v(pd) v(ready) idd imaster}
set expressions {
    {1.8 * [step $t 0 1e-6]}
    {1.8 * ([step $t 0 1e-6] - [step $t 4.995e-6 10e-9] + [step $t 14.995e-6 10e-9] - [step $t 19.995e-6 10e-9])}
    {1.8 * ([step $t 6.995e-6 10e-9] - [step $t 15.035e-6 10e-9] + [step $t 21.495e-6 10e-9])}
    {($t < 5e-6) ? 0.3e-6 : (($t < 15e-6) ? 80.2e-6 : (($t < 20e-6) ? 0.5e-6 : 82.2e-6))}
    {($t < 5e-6 || ($t >= 15e-6 && $t < 20e-6)) ? 0.0 : 10e-6}
}
foreach name $outputs final $finals first $first_taus second $second_taus {
    lappend names "i(v.xloads.vm$name)"
    lappend expressions "(\$t < 15e-6) ? \[rise \$t 5e-6 [expr {$final * 1e-6}] [expr {$first * 1e-6}]\] : \[rise \$t 20e-6 [expr {$final * 1e-6}] [expr {$second * 1e-6}]\]"
}
foreach name {isnk0 isnk1 isnk2 isnk3} pin {1.0 0.95 1.0 1.1} {
    lappend names "v($name)"
    lappend expressions $pin
}
foreach name {isrc0 isrc1 isrc2 isrc3} pin {0.8 0.8 1.1 0.9} {
    lappend names "v($name)"
    lappend expressions $pin
}
lappend names v(xdut.ng) v(xdut.pg)
lappend expressions \
    {($t < 5e-6) ? 0.02 : (($t < 15e-6) ? 0.7 : (($t < 20e-6) ? 0.05 : 0.7))} \
    {($t < 5e-6) ? 1.8 * [step $t 0 1e-6] - 0.07 : (($t < 15e-6) ? 1.1 : (($t < 20e-6) ? 1.76 : 1.1))}
set top_nets {xdut.ng VSS xdut.pg VDD}

write_table [file join $scratch top.dat] 0 30e-6 10e-9 $names $expressions
set top_table [table_of [file join $scratch top.dat]]

proc figure {text name} {
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] == 0} {
        error "no figure $name"
    }
    return $found
}

# Figures are printed, so capture the lines
proc capture {script} {
    rename ::puts ::puts_original
    set ::captured {}
    proc ::puts {args} {
        append ::captured [lindex $args end] "\n"
    }
    set failed [catch {uplevel 1 $script} message]
    rename ::puts {}
    rename ::puts_original ::puts
    if {$failed} {
        error $message
    }
    return $::captured
}

set top_text [capture {figures::top $top_table $top_nets}]

# First wake-up: snk2 leaves its band last, 2.5 us after release
near top.t_wake_us       {figure $top_text t_wake_us} 2.5 2e-3
# snk2 at READY, 2 us after release: exp(-2 / tau) below its final
set tau2 [expr {2.5 / log(100)}]
near top.ready_err_pct   {figure $top_text ready_err_pct} [expr {100.0 * exp(-2.0 / $tau2)}] 2e-3
# Worst ratio: snk2 at READY against the settled 10 uA master
near top.ratio_err_pct   {figure $top_text ratio_err_pct} [expr {100.0 * (1.0 - 0.98 * (1.0 - exp(-2.0 / $tau2)))}] 2e-3
near top.ipd_ua          {figure $top_text ipd_ua} 0.5 1e-6
near top.pd_line_mv      {figure $top_text pd_line_mv} 70.0 1e-6
# Second window: 82.2 uA less the four sources (40.15 uA)
near top.idd_ua          {figure $top_text idd_ua} 42.05 1e-6
near top.ready_fall_ns   {figure $top_text ready_fall_ns} 40.0 1e-3
near top.sink_pin_v      {figure $top_text sink_pin_v} 0.95 1e-9
near top.source_room_v   {figure $top_text source_room_v} 0.7 1e-9

# Same table with READY never rising after the second release
set expressions_no_ready $expressions
lset expressions_no_ready 2 {1.8 * ([step $t 6.995e-6 10e-9] - [step $t 15.035e-6 10e-9])}
write_table [file join $scratch top_no_ready.dat] 0 30e-6 10e-9 $names $expressions_no_ready
fails top.no_ready {
    capture {figures::top [table_of [file join $scratch top_no_ready.dat]] $top_nets}
} "no rise crossing"

# Listed gate net missing from the table
fails top.missing_net {
    capture {figures::top $top_table {xdut.ng VSS xdut.nbias VSS}}
} "no column v(xdut.nbias)"

# ----------------------------------------------------------------------------
# master, loop, compliance, mismatch, startup
# ----------------------------------------------------------------------------

# MP2 drain follows the supply from 0.82 V, saturation 0.14 V (room
# 0.68 V at 1.6 V); the feed cascode's room falls from 0.30 V to 0.26 V
# across the ramp.
set master_names {v(vdd) imaster mp2_vds mp2_vdsat feed_vds feed_vdsat}
write_table [file join $scratch master.dat] 19.9e-6 80e-6 100e-9 $master_names {
    {1.6 + 0.38 * [step $t 20e-6 50e-6]}
    {10e-6 * (1.0 + 0.015 * [step $t 20e-6 50e-6])}
    {0.82 + 0.38 * [step $t 20e-6 50e-6]}
    {0.14}
    {0.55}
    {0.25 + 0.04 * [step $t 20e-6 50e-6]}
}
set text [capture {figures::master [table_of [file join $scratch master.dat]]}]
near master.low      {lindex [figure $text imaster_ua] 0} 10.0 1e-6
near master.high     {lindex [figure $text imaster_ua] 1} 10.15 1e-6
near master.line_pct {figure $text line_pct} 1.5 1e-6
near master.mp2_room {figure $text mp2_room_v} 0.68 1e-6
near master.feed_room {figure $text feed_room_v} 0.26 1e-6

# Falling master: the change is a magnitude. Device values in the negative
# polarity, feed room least at the start this time.
write_table [file join $scratch master_falling.dat] 19.9e-6 80e-6 100e-9 $master_names {
    {1.6 + 0.38 * [step $t 20e-6 50e-6]}
    {10e-6 * (1.0 - 0.015 * [step $t 20e-6 50e-6])}
    {-0.82 - 0.38 * [step $t 20e-6 50e-6]}
    {-0.14}
    {-0.35 - 0.2 * [step $t 20e-6 50e-6]}
    {-0.25}
}
set text [capture {figures::master [table_of [file join $scratch master_falling.dat]]}]
near master.falling_line_pct {figure $text line_pct} 1.5 1e-6
near master.negative_room    {figure $text mp2_room_v} 0.68 1e-6
near master.room_least_first {figure $text feed_room_v} 0.10 1e-6

# A vdsat of the other sign is a wrong probe, not room
write_table [file join $scratch master_mixed_sign.dat] 19.9e-6 80e-6 100e-9 $master_names {
    {1.6 + 0.38 * [step $t 20e-6 50e-6]}
    {10e-6}
    {0.82}
    {-0.14}
    {0.55}
    {0.25}
}
fails master.mixed_sign {
    capture {figures::master [table_of [file join $scratch master_mixed_sign.dat]]}
} "not of one sign"

# Ringing of 0.02 uA amplitude in the window, a large spike before it
write_table [file join $scratch loop.dat] 12e-6 22e-6 5e-9 {v(vdd) imaster} {
    {1.6 + 0.38 * [step $t 15e-6 100e-9]}
    {10e-6 + (($t > 15.1e-6 && $t < 16.5e-6) ? 1e-6 : 0.0) + 0.02e-6 * sin(2 * 3.14159265 * $t / 0.5e-6)}
}
set text [capture {figures::loop [table_of [file join $scratch loop.dat]]}]
near loop.ring_pct {figure $text ring_pct} 0.4 1e-3

# Sinks rise 0.5% over 0.4 V to 1.4 V, sources 0.8%, large errors outside
set names {v(vdd)}
set expressions {1.6}
foreach name {snk0 snk1 snk2 snk3} slope {0.005 0.002 0.001 0.0} {
    lappend names "i(v.xloads.vm$name)"
    lappend expressions "(\[sink_pin \$t\] < 0.4 || \[sink_pin \$t\] > 1.4) ? 1e-6 : 5.5e-6 * (1.0 + $slope * (\[sink_pin \$t\] - 0.4))"
}
foreach name {src0 src1 src2 src3} slope {0.0 0.008 0.001 0.002} {
    lappend names "i(v.xloads.vm$name)"
    lappend expressions "(\[source_room \$t\] < 0.4 || \[source_room \$t\] > 1.4) ? 1e-6 : 5.5e-6 * (1.0 + $slope * (\[source_room \$t\] - 0.4))"
}
foreach name {isnk0 isnk1 isnk2 isnk3} {
    lappend names "v($name)"
    lappend expressions {[sink_pin $t]}
}
foreach name {isrc0 isrc1 isrc2 isrc3} {
    lappend names "v($name)"
    lappend expressions {1.6 - [source_room $t]}
}
proc sink_pin {t} {
    if {$t < 20e-6} { return 0.9 }
    if {$t < 25e-6} { return [expr {0.9 - 0.55 * ($t - 20e-6) / 5e-6}] }
    if {$t < 45e-6} { return [expr {0.35 + 1.1 * ($t - 25e-6) / 20e-6}] }
    return 0.9
}
proc source_room {t} {
    if {$t < 50e-6} { return 0.9 }
    if {$t < 55e-6} { return [expr {0.9 - 0.55 * ($t - 50e-6) / 5e-6}] }
    if {$t < 75e-6} { return [expr {0.35 + 1.1 * ($t - 55e-6) / 20e-6}] }
    return 0.9
}
write_table [file join $scratch compliance.dat] 19e-6 80e-6 50e-9 $names $expressions
set text [capture {figures::compliance [table_of [file join $scratch compliance.dat]]}]
near compliance.sink   {figure $text sink_change_pct} 0.5 1e-2
near compliance.source {figure $text source_change_pct} 0.8 1e-2

# Current into the pin capacitance on the falling slews, 2% on ISNK0 and 3%
# on ISRC3, is no output change and leaves the figures as they were.
set slew_expressions $expressions
lset slew_expressions 1 "[lindex $expressions 1] * ((\$t > 20e-6 && \$t < 25e-6) ? 1.02 : 1.0)"
lset slew_expressions 8 "[lindex $expressions 8] * ((\$t > 50e-6 && \$t < 55e-6) ? 1.03 : 1.0)"
write_table [file join $scratch compliance_slew.dat] 19e-6 80e-6 50e-9 $names $slew_expressions
set text [capture {figures::compliance [table_of [file join $scratch compliance_slew.dat]]}]
near compliance.sink_slew   {figure $text sink_change_pct} 0.5 1e-2
near compliance.source_slew {figure $text source_change_pct} 0.8 1e-2

# A sweep that stops short of 1.4 V is no measurement
set short_expressions $expressions
foreach index {9 10 11 12} {
    lset short_expressions $index {[expr {min([sink_pin $t], 1.0)}]}
}
write_table [file join $scratch compliance_short.dat] 19e-6 80e-6 50e-9 $names $short_expressions
fails compliance.short_sweep {
    capture {figures::compliance [table_of [file join $scratch compliance_short.dat]]}
} "was not swept"

write_table [file join $scratch mismatch.dat] 19e-6 20e-6 50e-9 \
    {imaster i(v.xloads.vmsnk0) i(v.xloads.vmsnk1) i(v.xloads.vmsnk2) i(v.xloads.vmsnk3)
     i(v.xloads.vmsrc0) i(v.xloads.vmsrc1) i(v.xloads.vmsrc2) i(v.xloads.vmsrc3)} \
    {10e-6 10.1e-6 9.9e-6 10e-6 10.05e-6 9.8e-6 10.2e-6 10e-6 10e-6}
set text [capture {figures::mismatch [table_of [file join $scratch mismatch.dat]]}]
near mismatch.snk0 {figure $text err_snk0_pct} 1.0 1e-6
near mismatch.snk1 {figure $text err_snk1_pct} -1.0 1e-6
near mismatch.src0 {figure $text err_src0_pct} -2.0 1e-6
near mismatch.src1 {figure $text err_src1_pct} 2.0 1e-6

# Systematic error: the worst magnitude, low and first in one table, high
# and last in the other
set mismatch_names {imaster i(v.xloads.vmsnk0) i(v.xloads.vmsnk1) i(v.xloads.vmsnk2)
    i(v.xloads.vmsnk3) i(v.xloads.vmsrc0) i(v.xloads.vmsrc1) i(v.xloads.vmsrc2) i(v.xloads.vmsrc3)}
write_table [file join $scratch systematic_low_first.dat] 19e-6 20e-6 50e-9 $mismatch_names \
    {10e-6 9.7e-6 10.1e-6 10e-6 10e-6 10e-6 10e-6 10e-6 10.15e-6}
set text [capture {figures::mismatch [table_of [file join $scratch systematic_low_first.dat]]}]
near mismatch.systematic_low_first {figure $text systematic_pct} 3.0 1e-6
write_table [file join $scratch systematic_high_last.dat] 19e-6 20e-6 50e-9 $mismatch_names \
    {20e-6 19.9e-6 20e-6 20e-6 20e-6 20e-6 20e-6 20e-6 20.5e-6}
set text [capture {figures::mismatch [table_of [file join $scratch systematic_high_last.dat]]}]
near mismatch.systematic_high_last {figure $text systematic_pct} 2.5 1e-6
fails mismatch.no_source {
    capture {figures::mismatch [table_of [file join $tests_folder cases mismatch_no_source.dat]]}
} "no column i(v.xloads.vmsrc3)"
fails mismatch.dead_master {
    capture {figures::mismatch [table_of [file join $tests_folder cases mismatch_dead_master.dat]]}
} "master current is not positive"

# Start-up: READY 5 us into a 20 us run, snk1 still 3% low there
set names {v(vdd) v(ready) imaster iinject}
set expressions {
    {1.8 * [step $t 0 1e-6]}
    {1.8 * [step $t 4.995e-6 10e-9]}
    {10e-6 * [step $t 0.5e-6 2e-6]}
    {1e-6 * (1.0 - [step $t 0.5e-6 2e-6]) + 0.01e-6}
}
foreach name $outputs {
    lappend names "i(v.xloads.vm$name)"
    if {$name eq "snk1"} {
        lappend expressions {10e-6 * (0.97 + 0.03 * [step $t 5e-6 5e-6])}
    } else {
        lappend expressions {10e-6 * [step $t 0.5e-6 2e-6]}
    }
}
write_table [file join $scratch startup.dat] 0 21e-6 10e-9 $names $expressions

# Held at 1.8 V, where every output has its final value
set held_names {v(vdd)}
set held_expressions {{1.8 * [step $t 0 1e-6]}}
foreach name $outputs {
    lappend held_names "i(v.xloads.vm$name)"
    lappend held_expressions {10e-6 * [step $t 0.5e-6 2e-6]}
}
write_table [file join $scratch startup_held.dat] 0 55e-6 100e-9 $held_names $held_expressions
set text [capture {
    figures::startup [table_of [file join $scratch startup.dat]] [table_of [file join $scratch startup_held.dat]]
}]
near startup.imaster     {figure $text imaster_ua} 10.0 1e-6
near startup.inject_pct  {figure $text inject_pct} 0.1 1e-6
near startup.t_ready_us  {figure $text t_ready_us} 5.0 1e-3
near startup.supply_v    {figure $text ready_supply_v} 1.8 1e-6
near startup.ready_pct   {figure $text startup_ready_pct} 3.0 1e-3
near startup.held_pct    {figure $text startup_held_pct} 3.0 1e-3

# ----------------------------------------------------------------------------
# startup: READY during the ramp, outputs settled at the held supply
# ----------------------------------------------------------------------------

# READY crosses 0.9 V rising at 3.0 us, where VDD is 1.35 V and every output
# is 10 uA, then falls at 6 us and rises again at 8 us. The ramp run ends with
# snk0 at 10.2 uA and src3 at 9.7 uA, the held run with snk0 at 9.6 uA and
# src3 at 10.1 uA, the rest at 10.1 uA and 10.05 uA.
set cases [file join $tests_folder cases]
proc startup_case {ramp held} {
    global cases
    return [capture {
        figures::startup [table_of [file join $cases $ramp]] [table_of [file join $cases $held]]
    }]
}
set ready_worst [expr {100.0 * (10.0 / 9.7 - 1.0)}]
set held_worst  [expr {100.0 * (10.0 / 9.6 - 1.0)}]

set text [startup_case startup_ramp.dat startup_held.dat]
near startup.case_t_ready_us {figure $text t_ready_us} 3.0 1e-6
near startup.case_supply_v   {figure $text ready_supply_v} 1.35 1e-6
near startup.case_imaster    {figure $text imaster_ua} 10.0 1e-6
near startup.case_inject_pct {figure $text inject_pct} 0.1 1e-6
near startup.case_ready_last {figure $text startup_ready_pct} $ready_worst 1e-4
near startup.case_held_first {figure $text startup_held_pct} $held_worst 1e-4

# Same runs with the eight outputs in reverse order
set text [startup_case startup_ramp_swapped.dat startup_held_swapped.dat]
near startup.case_ready_first {figure $text startup_ready_pct} $ready_worst 1e-4
near startup.case_held_last   {figure $text startup_held_pct} $held_worst 1e-4

# Held run that did not stop at the supply of the READY rise
fails startup.case_held_high {
    startup_case startup_ramp.dat startup_held_high.dat
} "is not the supply at READY"
fails startup.case_held_column {
    startup_case startup_ramp.dat startup_held_no_src3.dat
} "no column i(v.xloads.vmsrc3)"
fails startup.case_held_zero {
    startup_case startup_ramp.dat startup_held_zero.dat
} "carries no current"

# Run folder as the bench leaves it, then without its held table
set run_folder [file join $scratch startup_run]
file delete -force $run_folder
file mkdir $run_folder
file copy [file join $cases startup_ramp.dat] [file join $run_folder startup.dat]
file copy [file join $cases startup_held.dat] [file join $run_folder startup_held.dat]
set text [capture {figures::main [list startup $run_folder]}]
near startup.main_held {figure $text startup_held_pct} $held_worst 1e-4
file delete [file join $run_folder startup_held.dat]
fails startup.main_no_held {
    capture {figures::main [list startup $run_folder]}
} "no table"

# ----------------------------------------------------------------------------
# Missing and garbled tables
# ----------------------------------------------------------------------------

set cases [file join $tests_folder cases]
fails table.missing      {table_of [file join $cases no_such_table.dat]} "no table"
fails table.no_time      {table_of [file join $cases no_time_header.dat]} "does not start with time"
fails table.not_number   {table_of [file join $cases not_a_number.dat]} "not a number"
fails table.ragged       {table_of [file join $cases ragged_row.dat]} "fields"
fails table.backwards    {table_of [file join $cases time_backwards.dat]} "backwards"
fails table.one_row      {table_of [file join $cases one_row.dat]} "fewer than two rows"
fails table.twice        {table_of [file join $cases column_twice.dat]} "appears twice"
fails table.nan          {table_of [file join $cases nan_value.dat]} "not a number"
fails table.number_name  {table_of [file join $cases numeric_header.dat]} "header holds a number"
fails table.wrong_scale  {table_of [file join $cases temperature_sweep.dat]} "does not start with time"
near  table.sweep_scale  {lindex [dict get [measure::read_table [file join $cases temperature_sweep.dat] temp-sweep] imaster] 1} 1.2e-5 1e-9
fails master.no_imaster  {
    capture {figures::master [table_of [file join $cases master_no_imaster.dat]]}
} "no column imaster"
fails master.no_headroom {
    capture {figures::master [table_of [file join $cases master_no_headroom.dat]]}
} "no column feed_vds"
fails master.wrong_range {
    capture {figures::master [table_of [file join $cases master_wrong_range.dat]]}
} "does not end at"
fails main.no_folder {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set result [catch {figures::main {top}} message]
    array set ::env $saved
    if {$result} { error $message }
} "SIGNOFF_DIR"
fails main.unknown_bench {figures::main [list ring $cases]} "no figures for bench"
fails pd_nets.garbled    {figures::read_pd_nets [file join $cases pd_nets_garbled.txt]} "unparsed line"
fails pd_nets.empty      {figures::read_pd_nets [file join $cases pd_nets_empty.txt]} "no nets"
