# ============================================================================
# test_model_bench.tcl    Model bench wake-up and agreement figures
# ============================================================================

source [file join $project model bench.tcl]

set wake_names {v(pd) v(ready) imaster idd
    i(v.xloads.vmsnk0) i(v.xloads.vmsnk1) i(v.xloads.vmsnk2) i(v.xloads.vmsnk3)
    i(v.xloads.vmsrc0) i(v.xloads.vmsrc1) i(v.xloads.vmsrc2) i(v.xloads.vmsrc3)}

# Ramp from zero at t0 to 95% of final at t1, then to final at t2
proc settle_ramp {t t0 t1 t2 final} {
    if {$t <= $t0} {
        return 0.0
    }
    if {$t <= $t1} {
        return [expr {0.95 * $final * ($t - $t0) / ($t1 - $t0)}]
    }
    if {$t <= $t2} {
        return [expr {$final * (0.95 + 0.05 * ($t - $t1) / ($t2 - $t1))}]
    }
    return $final
}

# PD falls through 0.9 V at 5 us and READY rises through it at 8.5 us. One
# output settles late: it reaches the 1% band 80% of the way from t1 to t2.
proc wake_case {path late} {
    global wake_names
    set outputs {snk0 snk1 snk2 snk3 src0 src1 src2 src3}
    set expressions [list \
        {$t < 4.9e-6 ? 1.8 : ($t > 5.1e-6 ? 0.0 : 1.8 * (5.1e-6 - $t) / 0.2e-6)} \
        {$t < 8e-6 ? 0.0 : ($t > 9e-6 ? 1.8 : 1.8 * ($t - 8e-6) / 1e-6)} \
        {$t < 5.05e-6 ? 0.0 : 10e-6} \
        {$t < 5.05e-6 ? 4e-9 : 57e-6}]
    foreach output $outputs {
        if {$output eq $late} {
            lappend expressions {[settle_ramp $t 5e-6 7e-6 8e-6 10e-6]}
        } else {
            lappend expressions {[settle_ramp $t 5e-6 6e-6 7e-6 10e-6]}
        }
    }
    write_table $path 0 20e-6 0.1e-6 $wake_names $expressions
    return [bench::wake_figures [measure::read_table $path] 1.8]
}

# ----------------------------------------------------------------------------
# Wake-up, the late output first and last
# ----------------------------------------------------------------------------

set early [wake_case [file join $scratch wake_snk0_late.dat] snk0]
set late  [wake_case [file join $scratch wake_src3_late.dat] src3]
near model_bench.settle_first {dict get $early settle} 2.8e-6 1e-6
near model_bench.settle_last  {dict get $late settle}  2.8e-6 1e-6
near model_bench.ready        {dict get $late ready}   3.5e-6 1e-6
near model_bench.awake        {dict get $late awake}   57e-6  1e-9
near model_bench.asleep       {dict get $late asleep}  4e-9   1e-9
near model_bench.master       {dict get $late master}  10e-6  1e-9

# ----------------------------------------------------------------------------
# Agreement, the worst output first and last
# ----------------------------------------------------------------------------

proc temperature_table {currents} {
    set table [dict create temp-sweep {-40 125}]
    foreach output {snk0 snk1 snk2 snk3 src0 src1 src2 src3} pair $currents {
        dict set table i(v.xloads.vm$output) $pair
    }
    return $table
}

set reference [temperature_table [lrepeat 8 {8e-6 12e-6}]]
set sink_worst [temperature_table [list {8.2e-6 12e-6} {8e-6 12.1e-6} {8e-6 12e-6} {8e-6 12e-6} \
    {8e-6 12e-6} {8e-6 12e-6} {8e-6 12e-6} {8e-6 11.94e-6}]]
set source_worst [temperature_table [list {8.04e-6 12e-6} {8e-6 12e-6} {8e-6 12e-6} {8e-6 12e-6} \
    {8e-6 12e-6} {8e-6 12e-6} {8e-6 12e-6} {8e-6 11.64e-6}]]

near model_bench.agreement_first  {lindex [bench::agreement $reference $sink_worst] 0} 2.5 1e-9
same model_bench.where_first      {lrange [bench::agreement $reference $sink_worst] 1 2} {snk0 -40}
near model_bench.agreement_last   {lindex [bench::agreement $reference $source_worst] 0} 3.0 1e-9
same model_bench.where_last       {lrange [bench::agreement $reference $source_worst] 1 2} {src3 125}

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

set shifted [dict replace $sink_worst temp-sweep {-40 120}]
fails model_bench.other_sweep    {bench::agreement $reference $shifted} "sweep point"
fails model_bench.missing_output {bench::agreement $reference [dict remove $sink_worst i(v.xloads.vmsrc3)]} "no column"

set never [file join $scratch wake_never_ready.dat]
write_table $never 0 20e-6 0.1e-6 $wake_names [concat {{$t < 5e-6 ? 1.8 : 0.0} {0.0} {10e-6} {57e-6}} \
    [lrepeat 8 {[settle_ramp $t 5e-6 6e-6 7e-6 10e-6]}]]
fails model_bench.never_ready    {bench::wake_figures [measure::read_table $never] 1.8} "no rise crossing"

set held [file join $scratch wake_pd_held.dat]
write_table $held 0 20e-6 0.1e-6 $wake_names [concat {{1.8} {$t < 8e-6 ? 0.0 : 1.8} {10e-6} {57e-6}} \
    [lrepeat 8 {[settle_ramp $t 5e-6 6e-6 7e-6 10e-6]}]]
fails model_bench.pd_held        {bench::wake_figures [measure::read_table $held] 1.8} "no fall crossing"

fails model_bench.missing_table  {measure::read_table [file join $scratch wake_absent.dat]} "no table"

# ----------------------------------------------------------------------------
# Fits of block tables with known parameters
# ----------------------------------------------------------------------------

set temperatures {}
for {set t -40} {$t <= 125} {incr t 5} {
    lappend temperatures $t
}

proc law {t} {
    set dt [expr {$t - 27.0}]
    set rs   [expr {86e3 * (1 + 5e-4 * $dt + 1.1e-6 * $dt * $dt)}]
    set gmr  [expr {8.45 * (1 - 4.4e-4 * $dt + 1.6e-6 * $dt * $dt)}]
    set beta [expr {4.7e-4 * (($t + 273.15) / 300.15) ** -1.3}]
    return [list $rs $gmr $beta [expr {$gmr ** 2 / (2 * $beta * $rs ** 2)}]]
}

set core [dict create temp-sweep $temperatures]
foreach t $temperatures {
    lassign [law $t] rs gmr beta master
    set irs [expr {$master / 4}]
    dict lappend core imaster $master
    dict lappend core irs     $irs
    dict lappend core vrs     [expr {$irs * $rs}]
    dict lappend core gm      [expr {$gmr / $rs}]
}
set volts {1.6 1.7 1.8 1.9}
set supply [dict create v-sweep $volts imaster [lmap v $volts {expr {1e-5 * (1 + 0.034 * ($v - 1.8))}}]]
set blocks [dict create temperatures $temperatures core $core supply $supply]
set master [bench::fit_master $blocks [dict create vnom 1.8]]

near model_bench.fit_rs0      {dict get $master rs0}      86e3   1e-6
near model_bench.fit_rs_tc1   {dict get $master rs_tc1}   5e-4   1e-4
near model_bench.fit_gmr0     {dict get $master gmr0}     8.45   1e-6
near model_bench.fit_gmr_tc1  {dict get $master gmr_tc1}  -4.4e-4 1e-4
near model_bench.fit_beta0    {dict get $master beta0}    4.7e-4 1e-6
near model_bench.fit_beta_exp {dict get $master beta_exp} 1.3    1e-6
near model_bench.fit_line     {dict get $master line}     0.034  1e-6

# Sinks rise with the pin, sources fall, so a swapped sign shows
foreach side {snk src} lambda {0.003 -0.002} knee {0.07 0.09} {
    set volts {}
    for {set i 0} {$i <= 140} {incr i} {
        lappend volts [expr {$i * 0.01}]
    }
    set swing [dict create v-sweep $volts]
    foreach index {0 1 2 3} {
        dict set swing i(v.xloads.vm$side$index) [lmap v $volts {
            expr {1e-5 * (1 + $lambda * ($v - 0.9)) * tanh($v / $knee)}
        }]
    }
    set fitted [bench::fit_swing $swing [list ${side}0 ${side}1 ${side}2 ${side}3] $side {}]
    near model_bench.lambda_$side {dict get $fitted lambda_$side} $lambda 2e-2
    near model_bench.knee_$side   {dict get $fitted knee_$side}   $knee   1e-3
}

# Ratios against the core's master, one output 2% high with a slope
set mirrors [dict create temp-sweep $temperatures]
foreach output {snk0 snk1 snk2 snk3 src0 src1 src2 src3} {
    set scale [expr {$output eq "src2" ? 1.02 : 1.0}]
    dict set mirrors i(v.xloads.vm$output) [lmap t $temperatures m [dict get $core imaster] {
        expr {$scale * $m * (1 + 5e-5 * ($t - 27))}
    }]
}
set ratios [bench::fit_ratios [dict create temperatures $temperatures core $core mirrors $mirrors] \
    [dict create knee_snk 0.07 knee_src 0.09]]
near model_bench.ratio_src2   {dict get $ratios ratio_src2}   [expr {1.02 / tanh(0.9 / 0.09)}] 1e-6
near model_bench.ratio_snk0   {dict get $ratios ratio_snk0}   [expr {1.0 / tanh(0.9 / 0.07)}]  1e-6
near model_bench.ratio_src_tc {dict get $ratios ratio_src_tc} 5e-5 1e-6

fails model_bench.core_sign {
    bench::fit_master [dict replace $blocks core [dict replace $core irs [lmap i [dict get $core irs] {expr {-$i}}]]] \
        [dict create vnom 1.8]
} "must be positive"
