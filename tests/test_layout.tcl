# ============================================================================
# test_layout.tcl    Order check, drop table and output step figures
# ============================================================================

source [file join $project layout order.tcl]
source [file join $project benches figures.tcl]

set cases [file join $tests_folder cases]
set scratch [file join $project build tests layout]
file mkdir $scratch

# ----------------------------------------------------------------------------
# Column order read back from a flat extraction
# ----------------------------------------------------------------------------

proc order_of {name} {
    global cases
    return [order::check [order::columns [order::devices [file join $cases $name]] NBIAS VSS]]
}

same  order.symmetric {order_of order_symmetric_devices.txt} {a_10_20# ISNK0 ISNK1 ISNK1 ISNK0 a_10_20#}
fails order.repeated  {order_of order_repeated_devices.txt} "not symmetric about the row centre: column 0"
fails order.uneven    {order_of order_uneven_devices.txt} "is not mirrored"
fails order.garbled   {order_of order_garbled_devices.txt} "unparsed device line"
fails order.missing   {order_of order_absent_devices.txt} "no extraction"
same  order.written   {
    order::agree [order_of order_symmetric_devices.txt] [order::written [file join $cases order_written.txt]]
} ""
fails order.written_swapped {
    order::agree [order_of order_symmetric_devices.txt] [order::written [file join $cases order_written_swapped.txt]]
} "differs from the written order"

# Both drawn mirrors, as built by make layout
foreach {cell columns} {pb_nmirror 16 pb_pmirror 14} {
    same order.built_$cell {
        llength [order::cell [file join $project build layout $cell] $cell]
    } $columns
}

# ----------------------------------------------------------------------------
# Source return drop table
# ----------------------------------------------------------------------------

proc drop_text {name {netlist drop_netlist.spice}} {
    global cases
    return [capture {figures::drop [file join $cases $name] [file join $cases $netlist]}]
}

near  drop.high_first {figure [drop_text drop_high_first.txt] return_drop_uv} 2.5 1e-6
near  drop.low_last   {figure [drop_text drop_low_last.txt] return_drop_uv} 5.0 1e-6
fails drop.garbled    {drop_text drop_garbled.txt} "not a number"
fails drop.one_unit   {drop_text drop_one_unit.txt} "fewer than two"
fails drop.twice      {drop_text drop_twice.txt} "appears twice"
fails drop.missing    {drop_text drop_absent.txt} "no drop table"
fails drop.other_cell {drop_text drop_high_first.txt drop_netlist_other.spice} "OUT0_B has no stack node"
fails drop.no_netlist {drop_text drop_high_first.txt drop_netlist_absent.spice} "no netlist"

# ----------------------------------------------------------------------------
# Output steps
# ----------------------------------------------------------------------------

# A kick of the given size on one victim, from an edge and for a while
proc kick_box {t edge width size} {
    if {$t > $edge && $t < $edge + $width} {
        return $size
    }
    return 0.0
}

set kick_names {iout0 iout1 iout2 iout3 imon ifeed
    step_iout0 step_iout1 step_iout2 step_iout3 step_imon}

# Rising steps. iout3 kicks 2% after the step on iout1, iout0 0.5% after the
# step on imon; the stepped output itself moves 30% and is not counted.
set rising {
    {10e-6 * (1.0 + [kick_box $t 33.005e-6 100e-9 0.005])}
    {10e-6 * (1.0 + 0.3 * [step $t 24e-6 10e-9])}
    {10e-6}
    {10e-6 * (1.0 + [kick_box $t 24.005e-6 100e-9 0.02])}
    {10e-6}
    {10e-6}
    {[step $t 21e-6 10e-9] - [step $t 22.5e-6 10e-9]}
    {[step $t 24e-6 10e-9] - [step $t 25.5e-6 10e-9]}
    {[step $t 27e-6 10e-9] - [step $t 28.5e-6 10e-9]}
    {[step $t 30e-6 10e-9] - [step $t 31.5e-6 10e-9]}
    {[step $t 33e-6 10e-9] - [step $t 34.5e-6 10e-9]}
}
write_table [file join $scratch kick_rising.dat] 20e-6 36e-6 10e-9 $kick_names $rising
near kick.rising {
    figure [capture {figures::kick [table_of [file join $scratch kick_rising.dat]]}] kick_pct
} 2.0 1e-6

# Falling steps of the sources. imon dips 1.5% at the falling edge of the
# last step, ifeed rises 1.2% after the first; the figure is a magnitude.
set falling {
    {10e-6}
    {10e-6}
    {10e-6}
    {10e-6}
    {10e-6 * (1.0 - [kick_box $t 31.505e-6 100e-9 0.015])}
    {10e-6 * (1.0 + [kick_box $t 21.005e-6 100e-9 0.012])}
    {-[step $t 21e-6 10e-9] + [step $t 22.5e-6 10e-9]}
    {-[step $t 24e-6 10e-9] + [step $t 25.5e-6 10e-9]}
    {-[step $t 27e-6 10e-9] + [step $t 28.5e-6 10e-9]}
    {-[step $t 30e-6 10e-9] + [step $t 31.5e-6 10e-9]}
    {-[step $t 33e-6 10e-9] + [step $t 34.5e-6 10e-9]}
}
write_table [file join $scratch kick_falling.dat] 20e-6 36e-6 10e-9 $kick_names $falling
near kick.falling {
    figure [capture {figures::kick [table_of [file join $scratch kick_falling.dat]]}] kick_pct
} 1.5 1e-6

# No step, a missing step column, and a dead victim must fail
set flat [lreplace $rising 7 7 {0.0}]
write_table [file join $scratch kick_flat.dat] 20e-6 36e-6 10e-9 $kick_names $flat
fails kick.not_stepped {
    capture {figures::kick [table_of [file join $scratch kick_flat.dat]]}
} "iout1 is not stepped"
write_table [file join $scratch kick_short.dat] 20e-6 36e-6 10e-9 [lrange $kick_names 0 end-1] \
    [lrange $rising 0 end-1]
fails kick.missing_step {
    capture {figures::kick [table_of [file join $scratch kick_short.dat]]}
} "no column step_imon"
set dead [lreplace $rising 2 2 {0.0}]
write_table [file join $scratch kick_dead.dat] 20e-6 36e-6 10e-9 $kick_names $dead
fails kick.dead_victim {
    capture {figures::kick [table_of [file join $scratch kick_dead.dat]]}
} "iout2 carries no current"
