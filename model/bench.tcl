# ============================================================================
# bench.tcl    Model bench: block runs, fit, model against macro
# ============================================================================

namespace eval bench {
    variable project      [file dirname [file dirname [file normalize [info script]]]]
    variable decks        [file join $project benches model]
    variable source_model [file join $project model pintail_bias.va]

    # Fit reference and held output voltage
    variable tnom         27.0
    variable kelvin       273.15
    variable vref         0.9

    # Settling band of the wake-up fit, the shares whose times it fits, and
    # the first-stage shares and powers of the turn-on that it tries
    variable band         0.01
    variable shares       {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.99}
    variable steps        {0.0}
    for {set hundredths 10} {$hundredths < 90} {incr hundredths} {
        lappend steps [expr {$hundredths / 100.0}]
    }
    variable powers       {}
    for {set hundredths 50} {$hundredths <= 400} {incr hundredths 5} {
        lappend powers [expr {$hundredths / 100.0}]
    }

    # READY trip on its state, written into the card
    variable ready_trip   0.5

    # Supply sweeps of the macro and the model, and the compared span
    variable supply_runs  {cold -40 room 27 hot 125}
    variable supply_low   1.6
    variable supply_high  1.98

    # First guesses of the mirror input voltages, from VSS and from VDD
    variable nbias_guess  0.65
    variable pbias_drop   1.15

    variable sinks        {snk0 snk1 snk2 snk3}
    variable sources      {src0 src1 src2 src3}
    variable outputs      {snk0 snk1 snk2 snk3 src0 src1 src2 src3}
}

source [file join $bench::project benches measure.tcl]
source [file join $bench::project model fitting.tcl]

proc bench::say {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc bench::output_column {table output} {
    return [measure::column $table "i(v.xloads.vm$output)"]
}

# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

proc bench::prepare {folder} {
    variable decks

    # Conditions shared by the macro's decks and the model's
    foreach name {held released} {
        file copy -force [file join $decks $name.spice] [file join $folder $name.spice]
    }
    measure::write_setup $folder "model bench" [measure::environment SIGNOFF_NETLIST]
}

# One function of temperature for each named table
proc bench::write_tables {folder temperatures tables} {
    set lines [list "* tables.spice    Block conditions against temperature, written by the model bench"]
    dict for {name values} $tables {
        set points {}
        foreach t $temperatures v $values {
            lappend points [format "%g, %.9g" $t $v]
        }
        lappend lines ".func ${name}() {pwl(temper, [join $points {, }])}"
    }
    measure::write_file [file join $folder tables.spice] "[join $lines \n]\n"
}

proc bench::require_sweep {what values expected} {
    if {[llength $values] != [llength $expected]} {
        error "$what: [llength $values] sweep points, [llength $expected] expected"
    }
    foreach value $values point $expected {
        if {abs($value - $point) > 1e-6 * max(1.0, abs($point))} {
            error "$what: sweep point $value where $point was expected"
        }
    }
}

proc bench::run_deck {folder name} {
    variable decks
    file copy -force [file join $decks $name.spice] [file join $folder $name.spice]
    set log [file join $folder $name.log]
    if {[catch {exec sh -c "cd '$folder' && ngspice -b $name.spice > $name.log 2>&1"} message]} {
        error "ngspice failed on $name.spice, see $log: $message"
    }
}

# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

# The core's copies depend on the mirror input voltages, and the mirror input
# voltages on the core's currents, so the two blocks are run twice in turn.
proc bench::block_runs {folder vdd} {
    variable nbias_guess
    variable pbias_drop

    prepare $folder

    set temperatures {}
    for {set t -40} {$t <= 125} {incr t 5} {
        lappend temperatures $t
    }
    set nbias [lrepeat [llength $temperatures] $nbias_guess]
    set pbias [lrepeat [llength $temperatures] [expr {$vdd - $pbias_drop}]]

    foreach pass {1 2} {
        write_tables $folder $temperatures [dict create \
            nbias_table $nbias pbias_table $pbias]
        run_deck $folder core
        set core [measure::read_table [file join $folder core.dat] temp-sweep]
        require_sweep core.dat [measure::column $core temp-sweep] $temperatures

        write_tables $folder $temperatures [dict create \
            nbias_current_table [measure::column $core inbias]]
        run_deck $folder mirrors
        set mirrors [measure::read_table [file join $folder mirrors.dat] temp-sweep]
        set nbias [measure::column $mirrors v(nbias)]
        set pbias [measure::column $mirrors v(pbias)]
    }

    return [dict create \
        temperatures $temperatures \
        core         $core \
        mirrors      $mirrors \
        sink_swing   [measure::read_table [file join $folder mirrors_sink_swing.dat] v-sweep] \
        source_swing [measure::read_table [file join $folder mirrors_source_swing.dat] v-sweep]]
}

# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

proc bench::offsets {temperatures} {
    variable tnom
    set offsets {}
    foreach t $temperatures {
        lappend offsets [expr {$t - $tnom}]
    }
    return $offsets
}

# Master law: RS, gm RS of the reference device, then its effective beta
proc bench::fit_master {blocks parameters} {
    variable tnom
    variable kelvin

    set temperatures [dict get $blocks temperatures]
    set core [dict get $blocks core]
    set offsets [offsets $temperatures]

    set resistances {}
    set products {}
    foreach voltage [measure::column $core vrs] current [measure::column $core irs] \
            gm [measure::column $core gm] {
        if {$current <= 0 || $voltage <= 0 || $gm <= 0} {
            error "core.dat: RS voltage, RS current and gm must be positive"
        }
        set resistance [expr {$voltage / $current}]
        lappend resistances $resistance
        lappend products [expr {$gm * $resistance}]
    }
    lassign [fitting::relative_quadratic $offsets $resistances] rs0 rs_tc1 rs_tc2
    lassign [fitting::relative_quadratic $offsets $products] gmr0 gmr_tc1 gmr_tc2

    set ratios {}
    set betas {}
    foreach t $temperatures dt $offsets current [measure::column $core imaster] {
        set resistance [expr {$rs0 * (1 + $rs_tc1 * $dt + $rs_tc2 * $dt * $dt)}]
        set product [expr {$gmr0 * (1 + $gmr_tc1 * $dt + $gmr_tc2 * $dt * $dt)}]
        lappend ratios [expr {($t + $kelvin) / ($tnom + $kelvin)}]
        lappend betas [expr {$product ** 2 / (2 * $current * $resistance ** 2)}]
    }
    lassign [fitting::power_law $ratios $betas 1.0] beta0 power

    return [dict merge $parameters [dict create \
        rs0 $rs0 rs_tc1 $rs_tc1 rs_tc2 $rs_tc2 \
        gmr0 $gmr0 gmr_tc1 $gmr_tc1 gmr_tc2 $gmr_tc2 \
        beta0 $beta0 beta_exp [expr {-$power}]]]
}

# Line through the settled part of the swing, then the knee below it
proc bench::fit_swing {swing outputs side parameters} {
    variable vref

    set volts [measure::column $swing v-sweep]
    set means [lrepeat [llength $volts] 0.0]
    foreach output $outputs {
        set sums {}
        foreach mean $means current [output_column $swing $output] {
            lappend sums [expr {$mean + $current / [llength $outputs]}]
        }
        set means $sums
    }

    set line_v {}
    set line_i {}
    foreach v $volts i $means {
        if {$v >= 0.5} {
            lappend line_v [expr {$v - $vref}]
            lappend line_i $i
        }
    }
    lassign [fitting::polynomial $line_v $line_i 1] at_vref slope
    set lambda [expr {$slope / $at_vref}]

    set fractions {}
    foreach v $volts i $means {
        lappend fractions [expr {$i / ($at_vref * (1 + $lambda * ($v - $vref)))}]
    }
    set knee [fitting::tanh_knee $volts $fractions]

    return [dict merge $parameters [dict create lambda_$side $lambda knee_$side $knee]]
}

# Each output against the core's master, one temperature slope per side
proc bench::fit_ratios {blocks parameters} {
    variable sinks
    variable sources
    variable vref

    set offsets [offsets [dict get $blocks temperatures]]
    set masters [measure::column [dict get $blocks core] imaster]
    set mirrors [dict get $blocks mirrors]

    foreach side {snk src} outputs [list $sinks $sources] {
        set knee [dict get $parameters knee_$side]
        set slopes {}
        foreach output $outputs {
            set ratios {}
            foreach current [output_column $mirrors $output] master $masters {
                lappend ratios [expr {$current / $master}]
            }
            lassign [fitting::polynomial $offsets $ratios 1] at_tnom slope
            dict set parameters ratio_$output [expr {$at_tnom / tanh($vref / $knee)}]
            lappend slopes [expr {$slope / $at_tnom}]
        }
        dict set parameters ratio_${side}_tc [expr {[tcl::mathop::+ {*}$slopes] / [llength $slopes]}]
    }
    return $parameters
}

# ----------------------------------------------------------------------------
# Supply
# ----------------------------------------------------------------------------

proc bench::supply_tables {folder prefix} {
    variable supply_runs
    set tables {}
    foreach {name temperature} $supply_runs {
        dict set tables $temperature \
            [measure::read_table [file join $folder $prefix$name.dat] v-sweep]
    }
    return $tables
}

# Mean of the outputs of one side
proc bench::side_mean {table outputs} {
    set means {}
    foreach output $outputs {
        set column [output_column $table $output]
        if {$means eq ""} {
            set means [lrepeat [llength $column] 0.0]
        }
        set sums {}
        foreach mean $means current $column {
            lappend sums [expr {$mean + $current / [llength $outputs]}]
        }
        set means $sums
    }
    return $means
}

# Slope of values about vnom over the compared span, relative to the value
# at vnom, and that value
proc bench::supply_slope {volts values vnom} {
    variable supply_low
    variable supply_high
    set offsets {}
    set used {}
    foreach v $volts value $values {
        if {$v >= $supply_low - 1e-9 && $v <= $supply_high + 1e-9} {
            lappend offsets [expr {$v - $vnom}]
            lappend used $value
        }
    }
    lassign [fitting::polynomial $offsets $used 1] at_vnom slope
    if {$at_vnom <= 0} {
        error "supply sweep: no current at the corner supply"
    }
    return [list [expr {$slope / $at_vnom}] $at_vnom]
}

# The master's slope and knee, and each side's slope against the master, at
# each temperature, then lines through the temperatures
proc bench::fit_supply {tables parameters} {
    variable sinks
    variable sources
    variable tnom

    set vnom [dict get $parameters vnom]
    set offsets {}
    foreach name {line line_snk line_src vdd_min vdd_width} {
        set fitted($name) {}
    }
    dict for {temperature table} $tables {
        lappend offsets [expr {$temperature - $tnom}]
        set volts [measure::column $table v-sweep]
        set masters [measure::column $table imaster]

        lassign [supply_slope $volts $masters $vnom] slope at_vnom
        lappend fitted(line) $slope
        foreach side {snk src} outputs [list $sinks $sources] {
            set ratios [lmap current [side_mean $table $outputs] master $masters {
                expr {$current / $master}
            }]
            lappend fitted(line_$side) [lindex [supply_slope $volts $ratios $vnom] 0]
        }

        set shares [lmap v $volts master $masters {
            expr {$master / ($at_vnom * (1 + $slope * ($v - $vnom)))}
        }]
        lassign [fitting::supply_knee $volts $shares] vdd_min width
        lappend fitted(vdd_min) $vdd_min
        lappend fitted(vdd_width) $width
    }
    foreach name {line line_snk line_src vdd_min vdd_width} {
        lassign [fitting::polynomial $offsets $fitted($name) 1] value slope
        dict set parameters $name $value
        dict set parameters ${name}_tc $slope
    }
    return $parameters
}

# ----------------------------------------------------------------------------
# Wake-up and READY
# ----------------------------------------------------------------------------

proc bench::pd_release {table vdd} {
    set times [measure::column $table time]
    return [measure::first_crossing_after $times [measure::column $table v(pd)] \
        [expr {$vdd / 2}] fall 0]
}

# Times after release at which a waveform last rises through each share of
# its final value, so that a kick that passes a share early does not count.
# The last share is the settling band's, whose time is the last exit.
proc bench::rise_times {times values release} {
    variable shares
    variable band
    set final [lindex $values end]
    if {$final <= 0} {
        error "wake-up: final current is not positive: $final"
    }
    set found {}
    foreach share [lrange $shares 0 end-1] {
        set crossings {}
        foreach t [measure::crossings $times $values [expr {$share * $final}] rise] {
            if {$t > $release} {
                lappend crossings $t
            }
        }
        if {[llength $crossings] == 0} {
            error "wake-up: no rise through $share of final after $release"
        }
        lappend found [expr {[lindex $crossings end] - $release}]
    }
    set exit [measure::last_exit $times $values $release [lindex $times end] $final $band]
    lappend found [expr {$exit - $release}]
    return $found
}

# Settling of every output after PD release, the rise times of each side,
# READY and supply current
proc bench::wake_figures {table vdd} {
    variable outputs
    variable sinks
    variable sources
    variable band

    set times [measure::column $table time]
    set release [pd_release $table $vdd]
    set stop [lindex $times end]

    set settled $release
    foreach output $outputs {
        set values [output_column $table $output]
        set exit [measure::last_exit $times $values $release $stop [lindex $values end] $band]
        if {$exit > $settled} {
            set settled $exit
        }
    }

    # READY from 10% to 90% of the supply, and its settled level
    set ready_values [measure::column $table v(ready)]
    set ready [measure::first_crossing_after $times $ready_values [expr {$vdd / 2}] rise $release]
    set low [measure::first_crossing_after $times $ready_values [expr {0.1 * $vdd}] rise $release]
    set high [measure::first_crossing_after $times $ready_values [expr {0.9 * $vdd}] rise $low]

    # The held source pins return the output currents to VDD, so the supply
    # current holds no delivered current.
    set idd [measure::column $table idd]
    set awake [lindex $idd end]
    set asleep [measure::average $times $idd [expr {$release - 2e-6}] $release]

    return [dict create \
        release    $release \
        settle     [expr {$settled - $release}] \
        sink       [rise_times $times [side_mean $table $sinks] $release] \
        source     [rise_times $times [side_mean $table $sources] $release] \
        ready      [expr {$ready - $release}] \
        ready_rise [expr {$high - $low}] \
        ready_high [expr {100.0 * [lindex $ready_values end] / $vdd}] \
        awake      $awake \
        asleep     $asleep \
        master     [lindex [measure::column $table imaster] end]]
}

proc bench::fit_wake {wake parameters} {
    variable shares
    variable steps
    variable powers
    variable ready_trip
    foreach side {snk src} key {sink source} {
        lassign [fitting::slewing_wake [dict get $wake $key] $shares $steps $powers] \
            tau slew start onset step power
        dict set parameters tau_$side   $tau
        dict set parameters slew_$side  $slew
        dict set parameters start_$side $start
        dict set parameters onset_$side $onset
        dict set parameters step_$side  $step
        dict set parameters power_$side $power
    }
    lassign [fitting::ready_timer [dict get $wake ready] [dict get $wake ready_rise] $ready_trip] \
        tau width
    return [dict merge $parameters [dict create \
        tau_ready   $tau \
        ready_trip  $ready_trip \
        ready_width $width \
        idd_ratio   [expr {[dict get $wake awake] / [dict get $wake master]}] \
        idd_pd      [dict get $wake asleep]]]
}

# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

# The card names its corner and its generator, because make cards copies it
# into model/ as card_CORNER.spice.
proc bench::write_model_card {folder corner parameters} {
    set lines [list \
        "* [string repeat = 76]" \
        "* card_$corner.spice    Model card at $corner, generated" \
        "* [string repeat = 76]" \
        "" \
        "* Written by the model bench, model/bench.tcl, and copied here by" \
        "* make cards. Do not edit: rerun make cards." \
        ".model pintail_bias_fitted pintail_bias"]
    foreach name [lsort [dict keys $parameters]] {
        lappend lines [format "+ %-13s = %.9g" $name [dict get $parameters $name]]
    }
    measure::write_file [file join $folder card.spice] "[join $lines \n]\n"
}

proc bench::compile_model {folder} {
    variable source_model
    set osdi [file join $folder pintail_bias.osdi]
    if {[catch {exec openvaf $source_model -o $osdi 2>@1} message]} {
        error "openvaf failed: $message"
    }
    if {![file exists $osdi]} {
        error "openvaf wrote no $osdi"
    }
}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

# Values at new times, linear between points, in one pass over both lists
proc bench::resample {times values new_times} {
    set count [llength $times]
    set first [lindex $times 0]
    set last [lindex $times end]
    set i 1
    set result {}
    foreach t $new_times {
        if {$t < $first || $t > $last} {
            error "time $t outside the table ($first to $last)"
        }
        while {$i < $count - 1 && [lindex $times $i] < $t} {
            incr i
        }
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {$t1 == $t0} {
            lappend result $v1
        } else {
            lappend result [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return $result
}

# Worst current error of the model over the wake-up, from PD release to the
# end, as a share of the macro's final current, with the output and the
# time after release where it lies
proc bench::wake_error {macro model vdd} {
    variable outputs
    set release [pd_release $macro $vdd]
    set times [measure::column $macro time]
    set model_times [measure::column $model time]
    if {abs([lindex $model_times end] - [lindex $times end]) > 1e-9} {
        error "wake-up runs end at [lindex $times end] and [lindex $model_times end]"
    }
    set compared {}
    foreach t $times {
        if {$t >= $release} {
            lappend compared $t
        }
    }
    set worst -1.0
    foreach output $outputs {
        set reference [resample $times [output_column $macro $output] $compared]
        set values [resample $model_times [output_column $model $output] $compared]
        set final [lindex $reference end]
        if {$final <= 0} {
            error "wake-up: final current of $output is not positive"
        }
        foreach t $compared r $reference v $values {
            set error [expr {100.0 * abs($v - $r) / $final}]
            if {$error > $worst} {
                set worst $error
                set where [list $output [expr {$t - $release}]]
            }
        }
    }
    return [list $worst {*}$where]
}

# Worst output error over the compared supply span at each temperature, with
# the output, temperature and supply where it lies
proc bench::supply_agreement {macro model} {
    variable outputs
    variable supply_low
    variable supply_high
    if {[lsort -real [dict keys $macro]] ne [lsort -real [dict keys $model]]} {
        error "supply sweeps at [dict keys $macro] and [dict keys $model]"
    }
    set worst -1.0
    dict for {temperature reference} $macro {
        set table [dict get $model $temperature]
        set volts [measure::column $reference v-sweep]
        require_sweep "model supply sweep" [measure::column $table v-sweep] $volts
        foreach output $outputs {
            foreach v $volts r [output_column $reference $output] m [output_column $table $output] {
                if {$v < $supply_low - 1e-9 || $v > $supply_high + 1e-9} {
                    continue
                }
                set error [fitting::worst_error_pct [list $m] [list $r]]
                if {$error > $worst} {
                    set worst $error
                    set where [list $output $temperature $v]
                }
            }
        }
    }
    if {$worst < 0} {
        error "supply sweep holds no point from $supply_low V to $supply_high V"
    }
    return [list $worst {*}$where]
}

# Worst output error of the model against the macro over the sweep, with
# the output and temperature where it lies
proc bench::agreement {macro model} {
    variable outputs
    set temperatures [measure::column $macro temp-sweep]
    require_sweep "model sweep" [measure::column $model temp-sweep] $temperatures
    set worst -1.0
    foreach output $outputs {
        foreach t $temperatures reference [output_column $macro $output] \
                value [output_column $model $output] {
            set error [fitting::worst_error_pct [list $value] [list $reference]]
            if {$error > $worst} {
                set worst $error
                set where [list $output $t]
            }
        }
    }
    return [list $worst {*}$where]
}

proc bench::write_temperature_table {folder macro model} {
    variable outputs
    set names [list temp imaster_tran imaster_model]
    foreach output $outputs { lappend names i${output}_tran }
    foreach output $outputs { lappend names i${output}_model }
    set columns [list [measure::column $macro temp-sweep] \
                      [measure::column $macro imaster] \
                      [measure::column $model imaster]]
    foreach output $outputs { lappend columns [output_column $macro $output] }
    foreach output $outputs { lappend columns [output_column $model $output] }

    set lines [list [join $names " "]]
    set count [llength [lindex $columns 0]]
    for {set i 0} {$i < $count} {incr i} {
        set row {}
        foreach column $columns {
            lappend row [format %.9g [lindex $column $i]]
        }
        lappend lines [join $row " "]
    }
    measure::write_file [file join $folder temperature.dat] "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc bench::main {} {
    variable tnom
    variable vref
    variable sinks
    variable sources

    set folder [measure::environment SIGNOFF_DIR]
    set vdd [measure::environment SIGNOFF_VDD]
    set corner [measure::environment SIGNOFF_CORNER]

    # Blocks, then the macro against supply and released from PD
    set blocks [block_runs $folder $vdd]
    run_deck $folder supply
    set supply [supply_tables $folder supply_]
    run_deck $folder wake
    set wake_table [measure::read_table [file join $folder wake.dat]]
    set wake [wake_figures $wake_table $vdd]

    # Fit
    set parameters [dict create tnom $tnom vnom $vdd vref_snk $vref vref_src $vref]
    set parameters [fit_master $blocks $parameters]
    set parameters [fit_swing [dict get $blocks sink_swing] $sinks snk $parameters]
    set parameters [fit_swing [dict get $blocks source_swing] $sources src $parameters]
    set parameters [fit_ratios $blocks $parameters]
    set parameters [fit_supply $supply $parameters]
    set parameters [fit_wake $wake $parameters]

    # Macro and model under the same conditions
    run_deck $folder macro
    set macro [measure::read_table [file join $folder macro.dat] temp-sweep]
    write_model_card $folder $corner $parameters
    compile_model $folder
    run_deck $folder behaviour
    run_deck $folder behaviour_supply
    run_deck $folder behaviour_wake
    set model [measure::read_table [file join $folder behaviour.dat] temp-sweep]
    set model_supply [supply_tables $folder behaviour_supply_]
    set model_wake_table [measure::read_table [file join $folder behaviour_wake.dat]]
    set model_wake [wake_figures $model_wake_table $vdd]

    # Figures
    lassign [agreement $macro $model] worst output temperature
    say model_err_pct $worst
    puts "model error worst at $output, $temperature C"
    lassign [supply_agreement $supply $model_supply] worst output temperature volts
    say model_supply_err_pct $worst
    puts "model supply error worst at $output, $temperature C, $volts V"
    lassign [wake_error $wake_table $model_wake_table $vdd] worst output after
    say model_wake_err_pct $worst
    puts [format "model wake-up error worst at %s, %.3f us after PD release" $output [expr {$after * 1e6}]]
    say model_ready_high_pct  [dict get $model_wake ready_high]
    say model_ready_rise_ns   [expr {[dict get $model_wake ready_rise] * 1e9}]
    say ready_high_pct        [dict get $wake ready_high]
    say ready_rise_ns         [expr {[dict get $wake ready_rise] * 1e9}]
    say gmr_drift_pct [fitting::drift_pct [dict get $parameters gmr_tc1] \
        [dict get $parameters gmr_tc2] [offsets [dict get $blocks temperatures]]]

    say wake_settle_us        [expr {[dict get $wake settle] * 1e6}]
    say wake_ready_us         [expr {[dict get $wake ready] * 1e6}]
    say model_settle_us       [expr {[dict get $model_wake settle] * 1e6}]
    say model_ready_us        [expr {[dict get $model_wake ready] * 1e6}]
    foreach key {sink source} side {snk src} {
        foreach share {10 20 30 40 50 60 70 80 90 99} macro_time [dict get $wake $key] \
                model_time [dict get $model_wake $key] {
            if {$share in {10 50 90 99}} {
                say wake_${side}_${share}_us  [expr {$macro_time * 1e6}]
                say model_${side}_${share}_us [expr {$model_time * 1e6}]
            }
        }
    }

    say fit_rs0_kohm          [expr {[dict get $parameters rs0] / 1e3}]
    say fit_rs_tc1_ppm        [expr {[dict get $parameters rs_tc1] * 1e6}]
    say fit_rs_tc2_ppm        [expr {[dict get $parameters rs_tc2] * 1e6}]
    say fit_gmr0              [dict get $parameters gmr0]
    say fit_gmr_tc1_ppm       [expr {[dict get $parameters gmr_tc1] * 1e6}]
    say fit_gmr_tc2_ppm       [expr {[dict get $parameters gmr_tc2] * 1e6}]
    say fit_beta0_ua_v2       [expr {[dict get $parameters beta0] * 1e6}]
    say fit_beta_exp          [dict get $parameters beta_exp]
    foreach output {snk0 snk1 snk2 snk3 src0 src1 src2 src3} {
        say fit_ratio_$output [dict get $parameters ratio_$output]
    }
    say fit_ratio_snk_tc_ppm  [expr {[dict get $parameters ratio_snk_tc] * 1e6}]
    say fit_ratio_src_tc_ppm  [expr {[dict get $parameters ratio_src_tc] * 1e6}]
    say fit_lambda_snk_pct_v  [expr {[dict get $parameters lambda_snk] * 100}]
    say fit_lambda_src_pct_v  [expr {[dict get $parameters lambda_src] * 100}]
    say fit_knee_snk_mv       [expr {[dict get $parameters knee_snk] * 1e3}]
    say fit_knee_src_mv       [expr {[dict get $parameters knee_src] * 1e3}]
    say fit_line_pct_v        [expr {[dict get $parameters line] * 100}]
    say fit_line_snk_pct_v    [expr {[dict get $parameters line_snk] * 100}]
    say fit_line_src_pct_v    [expr {[dict get $parameters line_src] * 100}]
    say fit_vdd_min_v         [dict get $parameters vdd_min]
    say fit_vdd_width_mv      [expr {[dict get $parameters vdd_width] * 1e3}]
    foreach side {snk src} {
        say fit_tau_${side}_ns  [expr {[dict get $parameters tau_$side] * 1e9}]
        say fit_slew_$side      [dict get $parameters slew_$side]
        say fit_start_$side     [dict get $parameters start_$side]
        say fit_onset_$side     [dict get $parameters onset_$side]
        say fit_step_$side      [dict get $parameters step_$side]
        say fit_power_$side     [dict get $parameters power_$side]
    }
    say fit_tau_ready_us      [expr {[dict get $parameters tau_ready] * 1e6}]
    say fit_ready_width       [dict get $parameters ready_width]
    say fit_idd_ratio         [dict get $parameters idd_ratio]
    say fit_idd_pd_na         [expr {[dict get $parameters idd_pd] * 1e9}]

    write_temperature_table $folder $macro $model
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bench::main} message]} {
        puts stderr "model bench: $message"
        exit 1
    }
}
