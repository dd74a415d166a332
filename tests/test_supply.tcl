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

set cases [file join $tests_folder cases]

proc supply_names {} {
    global outputs
    set names {v(vdd) v(pd) v(ready) v(xdut.xready.q) v(supply_base) imaster case_kind}
    foreach name $outputs {
        lappend names "i(v.xloads.vm$name)"
    }
    return $names
}

# Event table, as a path or as a table already read, against a settled run
proc supply_text {event {settled supply_settled.dat}} {
    global cases
    if {[llength $event] == 1} {
        set event [table_of [file join $cases $event]]
    }
    return [capture {figures::supply $event [table_of [file join $cases $settled]]}]
}

# ----------------------------------------------------------------------------
# Bracketing and overlap
# ----------------------------------------------------------------------------

set xs {0.9 1.5 1.6 2.1}
same  bracket.first        {lindex [measure::bracket $xs 1.2] 0} 0
near  bracket.inside       {lindex [measure::bracket $xs 1.2] 1} 0.5 1e-9
same  bracket.index        {lindex [measure::bracket $xs 1.55] 0} 1
near  bracket.share        {lindex [measure::bracket $xs 1.55] 1} 0.5 1e-9
same  bracket.knot         {measure::bracket $xs 1.6} {2 0.0}
same  bracket.top          {measure::bracket $xs 2.1} {2 1.0}
fails bracket.below        {measure::bracket $xs 0.8} "outside the table"
fails bracket.above        {measure::bracket $xs 2.2} "outside the table"
fails bracket.falling      {measure::bracket {2.1 1.6 0.9} 1.0} "outside the table"
fails bracket.repeated     {measure::bracket {1.0 1.0} 1.0} "do not ascend"
fails bracket.one          {measure::bracket {1.0} 1.0} "fewer than two"

# First signal above zero from 1.5 to 6.5, second from 2.5 to 4.5 and from
# 5.5 to 9.5, so the overlaps last 2.0 and 1.0. The late signal, above zero
# from 1.5 to 3.5 and from 5.5 on, overlaps the second for 1.0 and 4.0.
set times  {0 1 2 3 4 5 6 7 8 9 10}
set first  {-1 -1 1 1 1 1 1 -1 -1 -1 -1}
set second {-1 -1 -1 1 1 -1 1 1 1 1 -1}
near  longest.first_longer  {measure::longest_both $times $first $second} 2.0 1e-12
near  longest.swapped       {measure::longest_both $times $second $first} 2.0 1e-12
set late {-1 -1 1 1 -1 -1 1 1 1 1 1}
near  longest.last_longer   {measure::longest_both $times $late $second} 4.0 1e-12
set never {-1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1}
same  longest.none          {measure::longest_both $times $first $never} 0.0
set open {-1 -1 -1 -1 -1 -1 -1 -1 1 1 1}
near  longest.open_end      {measure::longest_both $times $open $open} 2.5 1e-12
fails longest.lengths       {measure::longest_both $times $first {1 2}} "samples against"

# ----------------------------------------------------------------------------
# Settled run and band
# ----------------------------------------------------------------------------

# The settled run holds 2.1 V, then falls through 1.6 V, 1.5 V and 0.9 V with
# every output at 10.25 uA, 10.0 uA, 9.95 uA and 4.0 uA.
set curves [figures::settled_curves [table_of [file join $cases supply_settled.dat]]]
same  settled.supply      {dict get $curves supply} {0.9 1.5 1.6 2.1}
near  settled.src3_low    {lindex [dict get $curves src3] 0} 4.0e-6 1e-12
near  settled.src3_high   {lindex [dict get $curves src3] end} 10.25e-6 1e-12
near  settled.at_1v8      {lindex [figures::settled_at $curves 1.8] 7} 10.1e-6 1e-9
set reference [figures::settled_at $curves 1.6]

# At 1.8 V, 10.4 uA is 2.97% over its band, in either position
set high [lreplace [lrepeat 8 10.1e-6] 0 0 10.4e-6]
near  band.high_first     {figures::band_error $curves $reference 1.8 $high} [expr {10.4 / 10.1 - 1.0}] 1e-6
near  band.high_last      {figures::band_error $curves $reference 1.8 [lreverse $high]} [expr {10.4 / 10.1 - 1.0}] 1e-6

# At 1.5 V, 9.85 uA is 1.01% under its settled value there and 1.5% under
# its value at 1.6 V, which counts.
set low [lreplace [lrepeat 8 9.95e-6] 7 7 9.85e-6]
near  band.shortfall      {figures::band_error $curves $reference 1.5 $low} 0.015 1e-6
near  band.shortfall_only {figures::band_error $curves $reference 1.5 [lrepeat 8 9.95e-6]} 0.005 1e-6
same  band.below_table    {figures::band_error $curves $reference 0.85 [lrepeat 8 4e-6]} 1.0
same  band.above_table    {figures::band_error $curves $reference 2.2 [lrepeat 8 10e-6]} 1.0

fails settled.rising {
    figures::settled_curves [table_of [file join $cases supply_settled_rising.dat]]
} "supply rises at 1.6200 V"
fails settled.short  {supply_text supply_dip.dat supply_settled_short.dat} "does not reach 1.6 V"
fails settled.missing {supply_text supply_dip.dat supply_settled_none.dat} "no table"

# ----------------------------------------------------------------------------
# Dip: READY high through the dip, then two READY rises
# ----------------------------------------------------------------------------

# PD is released at 10.0005 us and READY rises at 13.005 us with snk0 at
# 10.15 uA against 10.1 uA settled at 1.8 V. The supply falls to 1.2 V from
# 30 us to 31 us with READY high, so the sampled band error of the outputs
# at 10.1 uA grows to 44.80% there and leaves 1% at 30 + 0.01 / 0.44803 us,
# and READY falls at 33.955 us. The supply is back at 51 us, and READY rises
# at 60.005 us with snk0 at 10.4 uA, back at 10.1 uA at 61.01 us. READY sags
# to 60% of the supply at 80.5 us, and src2 ends at 10.12 uA.
set text [supply_text supply_dip.dat]
near  dip.ready_pct     {figure $text supply_ready_pct} [expr {100.0 * (10.4 / 10.1 - 1.0)}] 1e-5
near  dip.supply_v      {figure $text ready_supply_v} 1.8 1e-9
near  dip.out_us        {figure $text ready_out_us} [expr {33.955 - 30.0 - 0.01 / 0.448029}] 1e-5
near  dip.lag_us        {figure $text ready_lag_us} [expr {60.005 - 50.99997}] 1e-5
near  dip.hold_pct      {figure $text ready_hold_pct} 60.0 1e-9
near  dip.end_pct       {figure $text settled_end_pct} [expr {100.0 * (10.12 / 10.1 - 1.0)}] 1e-5

# The same with the worse rise first and the odd output last
set text [supply_text supply_dip_swapped.dat]
near  dip.ready_first   {figure $text supply_ready_pct} [expr {100.0 * (10.4 / 10.1 - 1.0)}] 1e-5
near  dip.out_swapped   {figure $text ready_out_us} [expr {33.955 - 30.0 - 0.01 / 0.448029}] 1e-5
near  dip.end_swapped   {figure $text settled_end_pct} [expr {100.0 * (10.12 / 10.1 - 1.0)}] 1e-5

# ----------------------------------------------------------------------------
# Release on a ramp: READY rises at 1.5 V, below 1.6 V
# ----------------------------------------------------------------------------

# The supply ramps at 1 mV/us, PD follows it to 300 us, and READY rises at
# 1.5 V, where src1 is 9.85 uA, 1.5% below its value at 1.6 V, and the
# others 9.95 uA, 0.5% below it. src1 steps back to its settled value at
# 1510 us, and READY is high when the supply stops at 1.8 V.
set text [supply_text supply_release.dat]
near  release.ready_pct {figure $text supply_ready_pct} 1.5 1e-5
near  release.supply_v  {figure $text ready_supply_v} 1.5 1e-6
near  release.out_us    {figure $text ready_out_us} 10.0005 1e-5
same  release.lag_us    {figure $text ready_lag_us} 0
near  release.hold_pct  {figure $text ready_hold_pct} 100.0 1e-9

# ----------------------------------------------------------------------------
# READY that never rises
# ----------------------------------------------------------------------------

# READY stands above half the supply only below 0.8 V, at 0.36 V, where it
# is not read.
set text [supply_text supply_never.dat]
near  never.ready_pct   {figure $text supply_ready_pct} 100.0 1e-12
same  never.supply_v    {figure $text ready_supply_v} 0
same  never.out_us      {figure $text ready_out_us} 0
near  never.lag_us      {figure $text ready_lag_us} 1000.0 1e-12
same  never.hold_pct    {figure $text ready_hold_pct} 0

# ----------------------------------------------------------------------------
# Plateau: READY at 20% of the supply on the 1.3 V plateau
# ----------------------------------------------------------------------------

set text [supply_text supply_plateau.dat]
near  plateau.ready_pct {figure $text plateau_ready_pct} 20.0 1e-9
same  plateau.rise_pct  {figure $text supply_ready_pct} 0
near  plateau.lag_us    {figure $text ready_lag_us} [expr {230.005 - 199.9982}] 1e-5

# ----------------------------------------------------------------------------
# Garbled events
# ----------------------------------------------------------------------------

set table [table_of [file join $cases supply_dip.dat]]
set rows [llength [dict get $table time]]
fails event.kind      {supply_text [dict replace $table case_kind [lrepeat $rows 3]]} "unknown case kind 3"
fails event.pd_high   {
    supply_text [dict replace $table v(pd) [lreplace [dict get $table v(pd)] end end 1.8]]
} "PD is high at the end"
fails event.no_base   {supply_text [dict remove $table v(supply_base)]} "no column v(supply_base)"
fails event.no_supply {
    supply_text [dict replace $table v(supply_base) [lreplace [dict get $table v(supply_base)] end end 0.0]]
} "the supply ends at"
fails event.no_kind   {supply_text [dict remove $table case_kind]} "no column case_kind"

# ----------------------------------------------------------------------------
# Triangle: release at 1.56 V, trip at 1.545 V, need at 1.53 V
# ----------------------------------------------------------------------------

# One output falls 1% below its 1.6 V value at 1.53 V on the falling side,
# the other at 1.50 V, so the need is 1.53 V in either order.
proc triangle_table {path first second} {
    global outputs
    set vdd {1.45 * [step $t 0 10e-6] + 0.2 * [step $t 10e-6 1000e-6] - 0.2 * [step $t 1010e-6 1000e-6]}
    set expressions [list $vdd 0.0 0.0 \
        "($vdd) * (\[step \$t 559.95e-6 0.1e-6\] - \[step \$t 1534.95e-6 0.1e-6\])" $vdd 10e-6 2]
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

# A guard that never releases leaves the need printed and its trips out
set table [table_of [file join $scratch triangle.dat]]
set rows [llength [dict get $table time]]
set text [supply_text [dict replace $table v(xdut.xready.q) [lrepeat $rows 0.0]]]
near  supply.need_no_guard      {figure $text need_v} 1.53 1e-4
fails supply.trips_no_guard     {figure $text guard_rise_v} "no figure guard_rise_v"

# Where no output falls by 1%, the bottom of the triangle bounds the need
set flat $table
foreach name $outputs {
    dict set flat "i(v.xloads.vm$name)" [lrepeat $rows 10e-6]
}
near  supply.need_below         {figure [supply_text $flat] need_v} 1.45 1e-6
fails supply.triangle_no_q      {supply_text [dict remove $table v(xdut.xready.q)]} "no column v(xdut.xready.q)"

# ----------------------------------------------------------------------------
# Run folder as the bench leaves it
# ----------------------------------------------------------------------------

set run_folder [file join $scratch supply_run]
file delete -force $run_folder
file mkdir $run_folder
file copy [file join $cases supply_dip.dat] [file join $run_folder supply.dat]
fails supply.main_no_settled {
    capture {figures::main [list supply $run_folder]}
} "no table"
file copy [file join $cases supply_settled.dat] [file join $run_folder supply_settled.dat]
set text [capture {figures::main [list supply $run_folder]}]
near  supply.main_out_us {figure $text ready_out_us} [expr {33.955 - 30.0 - 0.01 / 0.448029}] 1e-5
