# ============================================================================
# test_model_bench.tcl    Model bench figures and fits on known answers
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

# READY rises from 10% to 90% of 1.8 V over 8.1 us to 8.9 us and stays high
near model_bench.ready_rise   {dict get $late ready_rise} 0.8e-6 1e-6
near model_bench.ready_high   {dict get $late ready_high} 100.0  1e-6

# The side without the late output rises 95% in 1 us, then the rest in 1 us,
# so each share p up to 95% is reached at p / 0.95 us and the band at 1.8 us
set ramp_times {}
foreach p {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9} {
    lappend ramp_times [expr {$p / 0.95 * 1e-6}]
}
lappend ramp_times 1.8e-6
foreach index {0 4 8 9} share {10 50 90 99} {
    near model_bench.sink_$share   {lindex [dict get $late sink] $index}    \
        [lindex $ramp_times $index] 1e-6
    near model_bench.source_$share {lindex [dict get $early source] $index} \
        [lindex $ramp_times $index] 1e-6
}

# A kick that passes every share early and falls back does not count
set kicked [file join $scratch wake_kicked.dat]
write_table $kicked 0 20e-6 0.1e-6 $wake_names [concat \
    {{$t < 4.9e-6 ? 1.8 : ($t > 5.1e-6 ? 0.0 : 1.8 * (5.1e-6 - $t) / 0.2e-6)}} \
    {{$t < 8e-6 ? 0.0 : ($t > 9e-6 ? 1.8 : 1.8 * ($t - 8e-6) / 1e-6)}} {10e-6} {57e-6} \
    [lrepeat 4 {$t > 5.15e-6 && $t < 5.25e-6 ? 14e-6 : [settle_ramp $t 5e-6 6e-6 7e-6 10e-6]}] \
    [lrepeat 4 {[settle_ramp $t 5e-6 6e-6 7e-6 10e-6]}]]
set kick [bench::wake_figures [measure::read_table $kicked] 1.8]
near model_bench.kick_50 {lindex [dict get $kick sink] 4} [lindex $ramp_times 4] 1e-6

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
# Wake-up error, the worst output first and last
# ----------------------------------------------------------------------------

# The model copies the macro's table, with two outputs 0.3 uA and 0.5 uA off
# from 6 us to 6.5 us, against a final 10 uA
proc wake_pair {path first second} {
    global wake_names
    set macro [concat {{$t < 4.9e-6 ? 1.8 : ($t > 5.1e-6 ? 0.0 : 1.8 * (5.1e-6 - $t) / 0.2e-6)}} \
        {{$t < 8e-6 ? 0.0 : 1.8}} {10e-6} {57e-6} [lrepeat 8 {[settle_ramp $t 5e-6 6e-6 7e-6 10e-6]}]]
    set model $macro
    foreach index [list [expr {4 + $first}] [expr {4 + $second}]] offset {0.3e-6 0.5e-6} {
        lset model $index "\[settle_ramp \$t 5e-6 6e-6 7e-6 10e-6\] + (\$t >= 6e-6 && \$t <= 6.5e-6 ? $offset : 0)"
    }
    write_table $path.macro 0 20e-6 0.1e-6 $wake_names $macro
    write_table $path.model 0 20e-6 0.05e-6 $wake_names $model
    return [bench::wake_error [measure::read_table $path.macro] [measure::read_table $path.model] 1.8]
}

set error_last  [wake_pair [file join $scratch wake_error_last] 0 7]
set error_first [wake_pair [file join $scratch wake_error_first] 7 0]
near model_bench.wake_error_last   {lindex $error_last 0}  5.0 1e-6
same model_bench.wake_where_last   {lindex $error_last 1}  src3
near model_bench.wake_after_last   {lindex $error_last 2}  1e-6 1e-6
near model_bench.wake_error_first  {lindex $error_first 0} 5.0 1e-6
same model_bench.wake_where_first  {lindex $error_first 1} snk0

near model_bench.resample {lindex [bench::resample {0 1 3} {0 10 50} {0.5 2.0 3.0}] 1} 30.0 1e-12
fails model_bench.resample_outside {bench::resample {0 1 3} {0 10 50} {3.5}} "outside the table"

set short [file join $scratch wake_short.dat]
write_table $short 0 15e-6 0.1e-6 $wake_names [concat {{$t < 5e-6 ? 1.8 : 0.0} {0.0} {10e-6} {57e-6}} \
    [lrepeat 8 {[settle_ramp $t 5e-6 6e-6 7e-6 10e-6]}]]
fails model_bench.wake_error_end {
    bench::wake_error [measure::read_table [file join $scratch wake_error_last.macro]] \
        [measure::read_table $short] 1.8
} "runs end"
fails model_bench.wake_error_column {
    bench::wake_error [measure::read_table [file join $scratch wake_error_last.macro]] \
        [dict remove [measure::read_table [file join $scratch wake_error_last.model]] \
            i(v.xloads.vmsrc2)] 1.8
} "no column"

# ----------------------------------------------------------------------------
# Supply agreement, the worst output first and last
# ----------------------------------------------------------------------------

# Outputs of 10 uA at 1.5 V, 1.6 V, 1.8 V and 1.98 V, with errors placed at
# the output, temperature and supply given. A 50% error at 1.5 V lies
# outside the compared span.
proc supply_case {errors} {
    set tables {}
    foreach temperature {-40 27 125} {
        set table [dict create v-sweep {1.5 1.6 1.8 1.98} imaster {10e-6 10e-6 10e-6 10e-6}]
        foreach output {snk0 snk1 snk2 snk3 src0 src1 src2 src3} {
            set currents {}
            foreach v {1.5 1.6 1.8 1.98} {
                set scale 1.0
                foreach {where_output where_temperature where_v share} $errors {
                    if {$output eq $where_output && $temperature == $where_temperature
                            && $v == $where_v} {
                        set scale [expr {1 + $share}]
                    }
                }
                lappend currents [expr {10e-6 * $scale}]
            }
            dict set table i(v.xloads.vm$output) $currents
        }
        dict set tables $temperature $table
    }
    return $tables
}

set flat [supply_case {}]
set late_worst  [supply_case {snk1 125 1.5 0.5  snk0 -40 1.6 0.012  src3 125 1.98 -0.015}]
set early_worst [supply_case {snk1 125 1.5 0.5  snk0 -40 1.6 -0.015  src3 125 1.98 0.012}]
near model_bench.supply_last       {lindex [bench::supply_agreement $flat $late_worst] 0}  1.5 1e-6
same model_bench.supply_where_last {lrange [bench::supply_agreement $flat $late_worst] 1 3} {src3 125 1.98}
near model_bench.supply_first      {lindex [bench::supply_agreement $flat $early_worst] 0} 1.5 1e-6
same model_bench.supply_where_first {lrange [bench::supply_agreement $flat $early_worst] 1 3} {snk0 -40 1.6}

fails model_bench.supply_temperatures {bench::supply_agreement $flat [dict remove $late_worst 27]} "supply sweeps"
fails model_bench.supply_sweep {
    bench::supply_agreement $flat [dict map {temperature table} $late_worst {
        dict replace $table v-sweep {1.5 1.6 1.8 1.96}
    }]
} "sweep point"
fails model_bench.supply_span {
    bench::supply_agreement [dict map {temperature table} $flat {dict replace $table v-sweep {1.0 1.1 1.2 1.3}}] \
        [dict map {temperature table} $flat {dict replace $table v-sweep {1.0 1.1 1.2 1.3}}]
} "no point"

# ----------------------------------------------------------------------------
# Supply fit of tables with known parameters
# ----------------------------------------------------------------------------

set supply_tables {}
set volts {}
for {set millivolts 900} {$millivolts <= 1980} {incr millivolts 20} {
    lappend volts [expr {$millivolts / 1000.0}]
}
foreach temperature {-40 27 125} {
    set dt [expr {$temperature - 27.0}]
    set line     [expr {0.035 - 7e-5 * $dt}]
    set line_snk [expr {0.001 + 2e-6 * $dt}]
    set line_src [expr {0.036 - 1.1e-4 * $dt}]
    set vdd_min  [expr {1.3 - 8e-4 * $dt}]
    set width    [expr {0.1 + 4e-4 * $dt}]
    set masters {}
    foreach v $volts {
        lappend masters [expr {10e-6 * (1 + $line * ($v - 1.8))
            * (1 - exp(-exp(($v - $vdd_min) / $width)))}]
    }
    set table [dict create v-sweep $volts imaster $masters]
    foreach output {snk0 snk1 snk2 snk3} {
        dict set table i(v.xloads.vm$output) [lmap v $volts m $masters {
            expr {$m * (1 + $line_snk * ($v - 1.8))}
        }]
    }
    foreach output {src0 src1 src2 src3} {
        dict set table i(v.xloads.vm$output) [lmap v $volts m $masters {
            expr {$m * (1 + $line_src * ($v - 1.8))}
        }]
    }
    dict set supply_tables $temperature $table
}
set fitted [bench::fit_supply $supply_tables [dict create vnom 1.8]]
near model_bench.fit_line         {dict get $fitted line}         0.035   1e-5
near model_bench.fit_line_tc      {dict get $fitted line_tc}      -7e-5   1e-4
near model_bench.fit_line_snk     {dict get $fitted line_snk}     0.001   1e-4
near model_bench.fit_line_src     {dict get $fitted line_src}     0.036   1e-6
near model_bench.fit_line_src_tc  {dict get $fitted line_src_tc}  -1.1e-4 1e-4
near model_bench.fit_vdd_min      {dict get $fitted vdd_min}      1.3     1e-6
near model_bench.fit_vdd_min_tc   {dict get $fitted vdd_min_tc}   -8e-4   1e-4
near model_bench.fit_vdd_width    {dict get $fitted vdd_width}    0.1     1e-6
near model_bench.fit_vdd_width_tc {dict get $fitted vdd_width_tc} 4e-4    1e-4

# ----------------------------------------------------------------------------
# Wake-up fit of figures with known parameters
# ----------------------------------------------------------------------------

# Sinks with a first stage and sources that start late on a plain turn-on
set wake_known [dict create \
    sink       [fitting::wake_times 0.18e-6 0.8 0.6 0.65 0.36 2.0 $bench::shares] \
    source     [fitting::wake_times 0.1e-6 1e3 0.95 0.95 0.0 1.5 $bench::shares] \
    ready      2.0e-6 \
    ready_rise 1e-9 \
    awake      57e-6 \
    asleep     4e-9 \
    master     10e-6]
set wake_fit [bench::fit_wake $wake_known {}]
near model_bench.fit_tau_snk    {dict get $wake_fit tau_snk}    0.18e-6 1e-6
near model_bench.fit_step_snk   {dict get $wake_fit step_snk}   0.36    1e-6
near model_bench.fit_onset_snk  {dict get $wake_fit onset_snk}  0.65    1e-6
near model_bench.fit_tau_src    {dict get $wake_fit tau_src}    0.1e-6  1e-6
near model_bench.fit_onset_src  {dict get $wake_fit onset_src}  0.95    1e-6
near model_bench.fit_power_src  {dict get $wake_fit power_src}  1.5     1e-6
near model_bench.fit_tau_ready  {dict get $wake_fit tau_ready}  [expr {2.0e-6 / log(2)}] 1e-9
near model_bench.fit_idd_ratio  {dict get $wake_fit idd_ratio}  5.7     1e-9
near model_bench.fit_idd_pd     {dict get $wake_fit idd_pd}     4e-9    1e-9

# ----------------------------------------------------------------------------
# Card
# ----------------------------------------------------------------------------

bench::write_model_card $scratch slow [dict create rs0 86e3 beta_exp 1.3]
set channel [open [file join $scratch card.spice] r]
set card_text [read $channel]
close $channel
same model_bench.card_corner    {regexp {card_slow\.spice +Model card at slow, generated} $card_text} 1
same model_bench.card_generator {regexp {model/bench\.tcl} $card_text} 1
same model_bench.card_value     {regexp {\+ rs0 += 86000\n} $card_text} 1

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
set blocks [dict create temperatures $temperatures core $core]
set master [bench::fit_master $blocks [dict create vnom 1.8]]

near model_bench.fit_rs0      {dict get $master rs0}      86e3   1e-6
near model_bench.fit_rs_tc1   {dict get $master rs_tc1}   5e-4   1e-4
near model_bench.fit_gmr0     {dict get $master gmr0}     8.45   1e-6
near model_bench.fit_gmr_tc1  {dict get $master gmr_tc1}  -4.4e-4 1e-4
near model_bench.fit_beta0    {dict get $master beta0}    4.7e-4 1e-6
near model_bench.fit_beta_exp {dict get $master beta_exp} 1.3    1e-6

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
