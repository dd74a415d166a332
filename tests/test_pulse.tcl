# ============================================================================
# test_pulse.tcl    PD-pulse bench figures on waveforms with known answers
# ============================================================================

source [file join $project benches figures.tcl]

# Table writing and capture come from test_figures.tcl, which runs first.
foreach helper {write_table table_of step figure capture} {
    if {[info procs $helper] eq ""} {
        error "helper $helper of test_figures.tcl is not loaded"
    }
}

set scratch [file join $project build tests pulse]
file mkdir $scratch

set outputs {snk0 snk1 snk2 snk3 src0 src1 src2 src3}

# ----------------------------------------------------------------------------
# Table writing
# ----------------------------------------------------------------------------

# Share of final: 1 - amplitude before t0, then exponential to 1. A negative
# amplitude settles from above final.
proc settle {t t0 tau amplitude} {
    if {$t < $t0} {
        return [expr {1.0 - $amplitude}]
    }
    return [expr {1.0 - $amplitude * exp(-($t - $t0) / $tau)}]
}

# Edge of 10 ns centred on its crossing time
proc edge {time} {
    return "\[step \$t [expr {$time - 5e-9}] 10e-9\]"
}

# PD rises with the supply, releases at 2 us and pulses from assert to
# release; READY rises at 4 us, falls and rises again. Outputs leave final
# at the assertion and settle from 200 ns after the release, each given as
# {final_ua tau_us amplitude}. The run ends at 30 us.
proc pulse_table {path assert release fall rise settling} {
    global outputs
    set names {v(vdd) v(pd) v(ready)}
    set expressions [list \
        {1.8 * [step $t 0 1e-6]} \
        "1.8 * (\[step \$t 0 1e-6\] - [edge 2e-6] + [edge $assert] - [edge $release])" \
        "1.8 * ([edge 4e-6] - [edge $fall] + [edge $rise])"]
    set start [expr {$release + 0.2e-6}]
    foreach name $outputs output $settling {
        lassign $output final tau amplitude
        lappend names "i(v.xloads.vm$name)"
        lappend expressions [format {%s * (($t < %s) ? [settle $t 2.2e-6 0.2e-6 1.0] : [settle $t %s %s %s])} \
            [expr {$final * 1e-6}] $assert $start [expr {$tau * 1e-6}] $amplitude]
    }
    write_table $path 0 30e-6 10e-9 $names $expressions
    return [table_of $path]
}

# A column of the table as an expression of t
proc column_of {table expression} {
    set values {}
    foreach t [dict get $table time] {
        lappend values [expr $expression]
    }
    return $values
}

# Every column cut after the last row at or before stop
proc table_until {table stop} {
    set count 0
    foreach t [dict get $table time] {
        if {$t > $stop} {
            break
        }
        incr count
    }
    set cut {}
    dict for {name values} $table {
        dict set cut $name [lrange $values 0 [expr {$count - 1}]]
    }
    return $cut
}

proc pulse_text {table} {
    return [capture {figures::pulse $table}]
}

# ----------------------------------------------------------------------------
# READY last: pulse 9 us to 10 us, READY back at 12 us
# ----------------------------------------------------------------------------

# snk1 enters its band last, at 10.2 + 0.3 ln(100) us, and is exp(-6)
# below final at READY; src2 settles from 50% above and is far inside.
set ready_settling {
    {10.0 0.2  1.0} {10.1 0.3  1.0} {9.8  0.2  1.0} {10.05 0.2  1.0}
    {10.0 0.2  1.0} {9.9  0.2  1.0} {10.2 0.2 -0.5} {9.95  0.2  1.0}
}
set ready_last [pulse_table [file join $scratch ready_last.dat] 9e-6 10e-6 9.04e-6 12e-6 $ready_settling]
set text [pulse_text $ready_last]
near pulse.ready_last_wake  {figure $text t_wake_us} 2.0 1e-3
near pulse.ready_last_error {figure $text ready_err_pct} [expr {100.0 * exp(-6.0)}] 1e-3

# Final is the mean over the last 2 us: snk1 steps up 0.04 uA at 29 us,
# so its final is 10.12 uA, not its 10.14 uA at the end.
set stepped [lmap t [dict get $ready_last time] value [dict get $ready_last i(v.xloads.vmsnk1)] {
    expr {$value + 0.04e-6 * [step $t 28.995e-6 10e-9]}
}]
set text [pulse_text [dict replace $ready_last i(v.xloads.vmsnk1) $stepped]]
near pulse.final_mean_error {figure $text ready_err_pct} [expr {100.0 * (1.0 - 10.1 / 10.12 * (1.0 - exp(-6.0)))}] 1e-3

# A 100 ns pulse whose READY falls 40 ns after its release
set short [pulse_table [file join $scratch short.dat] 9.9e-6 10e-6 10.04e-6 12e-6 $ready_settling]
set text [pulse_text $short]
near pulse.short_wake  {figure $text t_wake_us} 2.0 1e-3
near pulse.short_error {figure $text ready_err_pct} [expr {100.0 * exp(-6.0)}] 1e-3

# ----------------------------------------------------------------------------
# Output last: READY back at 11 us, src3 still settling from above
# ----------------------------------------------------------------------------

# src3 starts 80% above final with tau 0.5 us, so it enters its band at
# 10.2 + 0.5 ln(80) us and is 0.8 exp(-1.6) above final at READY. The
# others are exp(-4) below final there.
set output_settling {
    {10.0 0.2  1.0} {10.1 0.2  1.0} {9.8  0.2  1.0} {10.05 0.2  1.0}
    {10.0 0.2  1.0} {9.9  0.2  1.0} {10.2 0.2  1.0} {9.95  0.5 -0.8}
}
set output_wake  [expr {0.2 + 0.5 * log(80.0)}]
set output_error [expr {100.0 * 0.8 * exp(-1.6)}]

set output_last [pulse_table [file join $scratch output_last.dat] 9e-6 10e-6 9.04e-6 11e-6 $output_settling]
set text [pulse_text $output_last]
near pulse.output_last_wake  {figure $text t_wake_us} $output_wake 1e-3
near pulse.output_last_error {figure $text ready_err_pct} $output_error 1e-3

# Same outputs in reverse order, the slow one on snk0
set text [pulse_text [pulse_table [file join $scratch output_first.dat] 9e-6 10e-6 9.04e-6 11e-6 \
    [lreverse $output_settling]]]
near pulse.output_first_wake  {figure $text t_wake_us} $output_wake 1e-3
near pulse.output_first_error {figure $text ready_err_pct} $output_error 1e-3

# ----------------------------------------------------------------------------
# READY that never comes back
# ----------------------------------------------------------------------------

# READY high through the pulse
set held_ready [column_of $ready_last {1.8 * [step $t 3.995e-6 10e-9]}]
set held       [dict replace $ready_last v(ready) $held_ready]
set text [pulse_text $held]
near pulse.held_wake  {figure $text t_wake_us} 1000.0 1e-12
near pulse.held_error {figure $text ready_err_pct} 100.0 1e-12

# READY low from the pulse on
set low_ready [column_of $ready_last {1.8 * ([step $t 3.995e-6 10e-9] - [step $t 9.035e-6 10e-9])}]
set text [pulse_text [dict replace $ready_last v(ready) $low_ready]]
near pulse.low_wake  {figure $text t_wake_us} 1000.0 1e-12
near pulse.low_error {figure $text ready_err_pct} 100.0 1e-12

# READY holds through the pulse and the settling after it, then drops for
# 500 ns at 25 us with every output settled. That drop is no response to
# the pulse, so READY did not fall in it.
set late_ready [column_of $ready_last \
    {1.8 * ([step $t 3.995e-6 10e-9] - [step $t 24.995e-6 10e-9] + [step $t 25.495e-6 10e-9])}]
set text [pulse_text [dict replace $ready_last v(ready) $late_ready]]
near pulse.late_drop_wake  {figure $text t_wake_us} 1000.0 1e-12
near pulse.late_drop_error {figure $text ready_err_pct} 100.0 1e-12

# ----------------------------------------------------------------------------
# Missing and garbled runs
# ----------------------------------------------------------------------------

fails pulse.no_ready  {pulse_text [dict remove $ready_last v(ready)]} "no column v(ready)"
fails pulse.no_source {pulse_text [dict remove $ready_last i(v.xloads.vmsrc3)]} "no column i(v.xloads.vmsrc3)"
fails pulse.no_pd     {pulse_text [dict remove $ready_last v(pd)]} "no column v(pd)"

# The output columns are part of the run whatever READY does
fails pulse.held_no_source {pulse_text [dict remove $held i(v.xloads.vmsrc3)]} "no column i(v.xloads.vmsrc3)"

# Second pulse at 20 us, then no pulse after the first release
set two_pulses [column_of $ready_last \
    {1.8 * ([step $t 0 1e-6] - [step $t 1.995e-6 10e-9] + [step $t 8.995e-6 10e-9] - [step $t 9.995e-6 10e-9]
            + [step $t 19.995e-6 10e-9] - [step $t 20.095e-6 10e-9])}]
fails pulse.two_pulses {pulse_text [dict replace $ready_last v(pd) $two_pulses]} "expected two PD rises and two falls"
set no_pulse [column_of $ready_last {1.8 * ([step $t 0 1e-6] - [step $t 1.995e-6 10e-9])}]
fails pulse.no_pulse {pulse_text [dict replace $ready_last v(pd) $no_pulse]} "expected two PD rises and two falls"

# PD high from the first row and again from 29 us
set pd_high_end [column_of $ready_last \
    {1.8 * (1.0 - [step $t 1.995e-6 10e-9] + [step $t 8.995e-6 10e-9] - [step $t 9.995e-6 10e-9]
            + [step $t 28.995e-6 10e-9])}]
fails pulse.pd_high_end {pulse_text [dict replace $ready_last v(pd) $pd_high_end]} "out of order"

# READY first rises after the pulse
set late_ready_only [column_of $ready_last {1.8 * [step $t 11.995e-6 10e-9]}]
fails pulse.ready_low_before {
    pulse_text [dict replace $ready_last v(ready) $late_ready_only]
} "READY is low when the pulse starts"

# Run cut 1.5 us after the release
fails pulse.short_run {pulse_text [table_until $ready_last 11.5e-6]} "no final window"

# src1 drifts up 5% a microsecond from its start, so it ends 5% above its
# mean over the last 2 us.
set drift [column_of $ready_last {9.9e-6 * (1.0 + 0.05e6 * max(0.0, $t - 10.2e-6))}]
fails pulse.drifting_output {
    pulse_text [dict replace $ready_last i(v.xloads.vmsrc1) $drift]
} "src1 after the release"

# ----------------------------------------------------------------------------
# Run folder as the bench leaves it
# ----------------------------------------------------------------------------

set run_folder [file join $scratch pulse_run]
file delete -force $run_folder
file mkdir $run_folder
fails pulse.main_no_table {capture {figures::main [list pulse $run_folder]}} "no table"
file copy [file join $scratch output_last.dat] [file join $run_folder pulse.dat]
set text [capture {figures::main [list pulse $run_folder]}]
near pulse.main_wake {figure $text t_wake_us} $output_wake 1e-3
