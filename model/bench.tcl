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

    # Settling band of the wake-up fit
    variable band         0.01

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

proc bench::environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
    return $env($name)
}

proc bench::output_column {table output} {
    return [measure::column $table "i(v.xloads.vm$output)"]
}

# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

proc bench::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc bench::prepare {folder} {
    variable project
    variable decks

    # Conditions shared by the macro's decks and the model's
    foreach name {held released} {
        file copy -force [file join $decks $name.spice] [file join $folder $name.spice]
    }
    write_file [file join $folder .spiceinit] [join {
        "set num_threads=1"
        "set ng_nomodcheck"
        "set ngbehavior=hsa"
        ""
    } "\n"]
    write_file [file join $folder setup.spice] [join [list \
        "* setup.spice    Models and cells, written by the model bench" \
        ".include [environment SIGNOFF_HEADER]" \
        ".include [environment SIGNOFF_NETLIST]" \
        ".include [file join $project spice pintail_bias.spice]" \
        ".include [file join $project benches loads.spice]" \
        ""] "\n"]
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
    write_file [file join $folder tables.spice] "[join $lines \n]\n"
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
            nbias_current_table [measure::column $core inbias] \
            pbias_current_table [measure::column $core ipbias]]
        run_deck $folder mirrors
        set mirrors [measure::read_table [file join $folder mirrors.dat] temp-sweep]
        set nbias [measure::column $mirrors v(nbias)]
        set pbias [measure::column $mirrors v(pbias)]
    }

    return [dict create \
        temperatures $temperatures \
        core         $core \
        supply       [measure::read_table [file join $folder core_supply.dat] v-sweep] \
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

    # Supply: slope about the corner supply, relative to the master there
    set supply [dict get $blocks supply]
    set vnom [dict get $parameters vnom]
    set volts {}
    foreach v [measure::column $supply v-sweep] {
        lappend volts [expr {$v - $vnom}]
    }
    lassign [fitting::polynomial $volts [measure::column $supply imaster] 1] at_vnom slope

    return [dict merge $parameters [dict create \
        rs0 $rs0 rs_tc1 $rs_tc1 rs_tc2 $rs_tc2 \
        gmr0 $gmr0 gmr_tc1 $gmr_tc1 gmr_tc2 $gmr_tc2 \
        beta0 $beta0 beta_exp [expr {-$power}] \
        line [expr {$slope / $at_vnom}]]]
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
# Macro runs
# ----------------------------------------------------------------------------

proc bench::pd_release {table vdd} {
    set times [measure::column $table time]
    return [measure::first_crossing_after $times [measure::column $table v(pd)] \
        [expr {$vdd / 2}] fall 0]
}

# Settling of every output after PD release, READY rise and supply current
proc bench::wake_figures {table vdd} {
    variable outputs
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
    set ready [measure::first_crossing_after $times [measure::column $table v(ready)] \
        [expr {$vdd / 2}] rise $release]

    # The held source pins return the output currents to VDD, so the supply
    # current holds no delivered current.
    set idd [measure::column $table idd]
    set awake [lindex $idd end]
    set asleep [measure::average $times $idd [expr {$release - 2e-6}] $release]

    return [dict create \
        settle [expr {$settled - $release}] \
        ready  [expr {$ready - $release}] \
        awake  $awake \
        asleep $asleep \
        master [lindex [measure::column $table imaster] end]]
}

proc bench::fit_wake {wake parameters} {
    variable band
    lassign [fitting::first_order_wake [dict get $wake settle] [dict get $wake ready] $band] \
        tau level
    return [dict merge $parameters [dict create \
        tau_wake    $tau \
        ready_level $level \
        idd_ratio   [expr {[dict get $wake awake] / [dict get $wake master]}] \
        idd_pd      [dict get $wake asleep]]]
}

# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

proc bench::write_model_card {folder parameters} {
    set lines [list "* card.spice    Fitted model parameters, written by the model bench" \
                    ".model pintail_bias_fitted pintail_bias"]
    foreach name [lsort [dict keys $parameters]] {
        lappend lines [format "+ %-13s = %.9g" $name [dict get $parameters $name]]
    }
    write_file [file join $folder card.spice] "[join $lines \n]\n"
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
    write_file [file join $folder temperature.dat] "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc bench::main {} {
    variable tnom
    variable vref

    set folder [environment SIGNOFF_DIR]
    set vdd [environment SIGNOFF_VDD]

    set blocks [block_runs $folder $vdd]

    set parameters [dict create tnom $tnom vnom $vdd vref_snk $vref vref_src $vref]
    set parameters [fit_master $blocks $parameters]
    set parameters [fit_swing [dict get $blocks sink_swing] {snk0 snk1 snk2 snk3} snk $parameters]
    set parameters [fit_swing [dict get $blocks source_swing] {src0 src1 src2 src3} src $parameters]
    set parameters [fit_ratios $blocks $parameters]

    run_deck $folder wake
    set wake [wake_figures [measure::read_table [file join $folder wake.dat]] $vdd]
    set parameters [fit_wake $wake $parameters]

    run_deck $folder macro
    set macro [measure::read_table [file join $folder macro.dat] temp-sweep]

    write_model_card $folder $parameters
    compile_model $folder
    run_deck $folder behaviour
    run_deck $folder behaviour_wake
    set model [measure::read_table [file join $folder behaviour.dat] temp-sweep]
    set model_wake [wake_figures [measure::read_table [file join $folder behaviour_wake.dat]] $vdd]

    # Figures
    lassign [agreement $macro $model] worst output temperature
    say model_err_pct $worst
    puts "model error worst at $output, $temperature C"
    say gmr_drift_pct [fitting::drift_pct [dict get $parameters gmr_tc1] \
        [dict get $parameters gmr_tc2] [offsets [dict get $blocks temperatures]]]

    say fit_rs0_kohm          [expr {[dict get $parameters rs0] / 1e3}]
    say fit_rs_tc1_ppm        [expr {[dict get $parameters rs_tc1] * 1e6}]
    say fit_rs_tc2_ppm        [expr {[dict get $parameters rs_tc2] * 1e6}]
    say fit_gmr0              [dict get $parameters gmr0]
    say fit_gmr_tc1_ppm       [expr {[dict get $parameters gmr_tc1] * 1e6}]
    say fit_gmr_tc2_ppm       [expr {[dict get $parameters gmr_tc2] * 1e6}]
    say fit_beta0_ua_v2       [expr {[dict get $parameters beta0] * 1e6}]
    say fit_beta_exp          [dict get $parameters beta_exp]
    say fit_line_pct_v        [expr {[dict get $parameters line] * 100}]
    foreach output {snk0 snk1 snk2 snk3 src0 src1 src2 src3} {
        say fit_ratio_$output [dict get $parameters ratio_$output]
    }
    say fit_ratio_snk_tc_ppm  [expr {[dict get $parameters ratio_snk_tc] * 1e6}]
    say fit_ratio_src_tc_ppm  [expr {[dict get $parameters ratio_src_tc] * 1e6}]
    say fit_lambda_snk_pct_v  [expr {[dict get $parameters lambda_snk] * 100}]
    say fit_lambda_src_pct_v  [expr {[dict get $parameters lambda_src] * 100}]
    say fit_knee_snk_mv       [expr {[dict get $parameters knee_snk] * 1e3}]
    say fit_knee_src_mv       [expr {[dict get $parameters knee_src] * 1e3}]
    say fit_tau_wake_ns       [expr {[dict get $parameters tau_wake] * 1e9}]
    say fit_ready_level       [dict get $parameters ready_level]
    say fit_idd_ratio         [dict get $parameters idd_ratio]
    say fit_idd_pd_na         [expr {[dict get $parameters idd_pd] * 1e9}]

    say wake_settle_us        [expr {[dict get $wake settle] * 1e6}]
    say wake_ready_us         [expr {[dict get $wake ready] * 1e6}]
    say model_settle_us       [expr {[dict get $model_wake settle] * 1e6}]
    say model_ready_us        [expr {[dict get $model_wake ready] * 1e6}]

    write_temperature_table $folder $macro $model
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bench::main} message]} {
        puts stderr "model bench: $message"
        exit 1
    }
}
