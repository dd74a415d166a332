# ============================================================================
# test_supply.tcl    Supply bench figures on waveforms with known answers
# ============================================================================

source [file join $project benches figures.tcl]

# Table writing and capture come from test_figures.tcl, which runs first.
foreach helper {write_table table_of step figure capture} {
    if {[info procs $helper] eq ""} {
        error "helper $helper of test_figures.tcl is not loaded"
    }
}

set scratch [file join $project build tests supply]
file mkdir $scratch

set outputs {snk0 snk1 snk2 snk3 src0 src1 src2 src3}

proc supply_names {} {
    global outputs
    set names {v(vdd) v(pd) v(ready) v(xdut.xready.q) imaster case_code}
    foreach name $outputs {
        lappend names "i(v.xloads.vm$name)"
    }
    return $names
}

proc supply_text {path {held ""}} {
    set held_table {}
    if {$held ne ""} {
        set held_table [table_of $held]
    }
    return [capture {figures::supply [table_of $path] $held_table}]
}

# ----------------------------------------------------------------------------
# Dip: READY falls 2.45 us after the first output leaves its band
# ----------------------------------------------------------------------------

# The supply dips to 1.2 V from 30 us to 51 us. READY rises at 10 us, falls
# between the samples at 32.9 us and 33.0 us, crossing 0.9 V at 32.95 us, and
# rises again at 60 us, when one output is still 3% e^-4 above its final
# value. The early output is out of its band from the sample at 30.5 us, the
# others from 31.5 us.
proc dip_table {path early} {
    global outputs
    set vdd {1.8 - 0.6 * [step $t 30e-6 1e-6] + 0.6 * [step $t 50e-6 1e-6]}
    set expressions [list $vdd 0.0 \
        "($vdd) * (\[step \$t 9.95e-6 0.1e-6\] - \[step \$t 32.95e-6 0.1e-6\] + \[step \$t 59.95e-6 0.1e-6\])" \
        "($vdd)" 10e-6 4]
    foreach name $outputs {
        if {$name eq $early} {
            set drop {[step $t 30.45e-6 0.1e-6] - [step $t 51.95e-6 0.1e-6]}
        } else {
            set drop {[step $t 31.45e-6 0.1e-6] - [step $t 51.95e-6 0.1e-6]}
        }
        set expression "10e-6 * (1.0 - 0.2 * ($drop))"
        if {$name eq "src2"} {
            append expression { + ($t > 52e-6 ? 0.3e-6 * exp(-($t - 52e-6) / 2e-6) : 0.0)}
        }
        lappend expressions $expression
    }
    write_table $path 0 100e-6 0.1e-6 [supply_names] $expressions
}

dip_table [file join $scratch dip.dat] snk0
set text [supply_text [file join $scratch dip.dat]]
near supply.dip_late_us      {figure $text dip_late_us} 2.45 1e-3
near supply.dip_ready_pct    {figure $text supply_ready_pct} [expr {3.0 * exp(-4.0)}] 2e-3

# The early output last in the order
dip_table [file join $scratch dip_last.dat] src3
set text [supply_text [file join $scratch dip_last.dat]]
near supply.dip_late_last    {figure $text dip_late_us} 2.45 1e-3

# No output leaves its band
set names [supply_names]
set flat [list {1.8 - 0.6 * [step $t 30e-6 1e-6] + 0.6 * [step $t 50e-6 1e-6]} 0.0 \
    {1.8 * ([step $t 9.95e-6 0.1e-6] - [step $t 32.95e-6 0.1e-6] + [step $t 59.95e-6 0.1e-6])} 1.8 10e-6 4]
foreach name $outputs {
    lappend flat 10e-6
}
write_table [file join $scratch dip_flat.dat] 0 100e-6 0.1e-6 $names $flat
fails supply.dip_no_exit {supply_text [file join $scratch dip_flat.dat]} "no output left its band"

# ----------------------------------------------------------------------------
# Plateau: READY at 20% of the supply on the 1.3 V plateau
# ----------------------------------------------------------------------------

set vdd {1.3 * [step $t 0 10e-6] + 0.5 * [step $t 20e-6 10e-6]}
set expressions [list $vdd 0.0 \
    "0.26 * (\[step \$t 12e-6 0.5e-6\] - \[step \$t 14e-6 0.5e-6\]) + 1.8 * \[step \$t 49.95e-6 0.1e-6\]" \
    0.0 10e-6 5]
foreach name $outputs {
    lappend expressions 10e-6
}
write_table [file join $scratch plateau.dat] 0 80e-6 0.1e-6 $names $expressions
set text [supply_text [file join $scratch plateau.dat]]
near supply.plateau_pct       {figure $text plateau_ready_pct} 20.0 1e-6
near supply.plateau_ready_pct {expr {[figure $text supply_ready_pct] + 1.0}} 1.0 1e-9

# ----------------------------------------------------------------------------
# Triangle: release at 1.56 V, trip at 1.545 V, need at 1.53 V
# ----------------------------------------------------------------------------

# One output falls 1% below its 1.6 V value at 1.53 V on the falling side,
# the other at 1.50 V, so the need is 1.53 V in either order.
proc triangle_table {path first second} {
    global outputs
    set vdd {1.45 * [step $t 0 10e-6] + 0.2 * [step $t 10e-6 1000e-6] - 0.2 * [step $t 1010e-6 1000e-6]}
    set expressions [list $vdd 0.0 0.0 \
        "($vdd) * (\[step \$t 559.95e-6 0.1e-6\] - \[step \$t 1534.95e-6 0.1e-6\])" 10e-6 6]
    foreach name $outputs {
        if {$name eq $first} {
            lappend expressions "10e-6 * (1.0 - 0.5 * max(0.0, 1.55 - ($vdd)))"
        } elseif {$name eq $second} {
            lappend expressions "10e-6 * (1.0 - 0.5 * max(0.0, 1.52 - ($vdd)))"
        } else {
            lappend expressions 10e-6
        }
    }
    write_table $path 0 2010e-6 1e-6 [supply_names] $expressions
}

triangle_table [file join $scratch triangle.dat] snk0 src1
set text [supply_text [file join $scratch triangle.dat]]
near supply.guard_rise_v        {figure $text guard_rise_v} 1.56 1e-6
near supply.guard_fall_v        {figure $text guard_fall_v} 1.545 1e-6
near supply.need_v              {figure $text need_v} 1.53 1e-4
near supply.guard_margin_mv     {figure $text guard_margin_mv} 15.0 1e-2
near supply.guard_hysteresis_mv {figure $text guard_hysteresis_mv} 15.0 1e-3

triangle_table [file join $scratch triangle_swapped.dat] src1 snk0
set text [supply_text [file join $scratch triangle_swapped.dat]]
near supply.need_v_swapped      {figure $text need_v} 1.53 1e-4

# ----------------------------------------------------------------------------
# PD release on the ramp: READY at 1.5 V, settled values from the held run
# ----------------------------------------------------------------------------

# READY rises at 750 us, where the ramp is at 1.35 V and src0 is 10.1 uA.
# The held run at 1.35 V settles every output at 10 uA.
set vdd {1.8 * [step $t 0 1e-3]}
set expressions [list $vdd 0.0 "1.8 * \[step \$t 749.5e-6 1e-6\]" 0.0 10e-6 1]
foreach name $outputs {
    lappend expressions [expr {$name eq "src0" ? "10.1e-6" : "10e-6"}]
}
write_table [file join $scratch release.dat] 0 1.5e-3 1e-6 $names $expressions
set held_names {v(vdd)}
set held_expressions {{1.35 * [step $t 0 10e-6]}}
foreach name $outputs {
    lappend held_names "i(v.xloads.vm$name)"
    lappend held_expressions 10e-6
}
write_table [file join $scratch release_held.dat] 0 60e-6 0.1e-6 $held_names $held_expressions
set text [supply_text [file join $scratch release.dat] [file join $scratch release_held.dat]]
near supply.release_pct      {figure $text supply_ready_pct} 1.0 1e-6
near supply.release_supply_v {figure $text ready_supply_v} 1.35 1e-6

# Held run at another supply, and no held run at all
set held_expressions [lreplace $held_expressions 0 0 {1.6 * [step $t 0 10e-6]}]
write_table [file join $scratch release_held_high.dat] 0 60e-6 0.1e-6 $held_names $held_expressions
fails supply.release_held_high {
    supply_text [file join $scratch release.dat] [file join $scratch release_held_high.dat]
} "no settled value"
fails supply.release_no_held {supply_text [file join $scratch release.dat]} "needs its held run"

# Unknown event code
set expressions [lreplace $expressions 5 5 9]
write_table [file join $scratch release_unknown.dat] 0 1.5e-3 1e-6 $names $expressions
fails supply.unknown_event {supply_text [file join $scratch release_unknown.dat]} "unknown supply event"

# Run folder as the bench leaves it, without the held table of a release
set run_folder [file join $scratch supply_run]
file delete -force $run_folder
file mkdir $run_folder
file copy [file join $scratch release.dat] [file join $run_folder supply.dat]
fails supply.main_no_held {
    capture {figures::main [list supply $run_folder]}
} "needs its held run"
file copy [file join $scratch release_held.dat] [file join $run_folder supply_held.dat]
set text [capture {figures::main [list supply $run_folder]}]
near supply.main_release_pct {figure $text supply_ready_pct} 1.0 1e-6
