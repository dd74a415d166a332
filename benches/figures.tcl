# ============================================================================
# figures.tcl    Bench figures from the decks' waveform tables
# ============================================================================

source [file join [file dirname [info script]] measure.tcl]

namespace eval figures {
    variable here [file dirname [file normalize [info script]]]

    # Supply range of the specification
    variable supply_low    1.6
    variable supply_high   1.98

    # Settling band and sample offsets
    variable band          0.01
    variable margin        50e-9
    variable ring_start    2e-6
    variable ring_stop     5e-6
    variable final_window  2e-6
    variable fall_window   100e-9

    # Held supply against the supply at READY
    variable held_supply   5e-3

    # Output step: reference taken before the first edge, window over both
    variable step_reference 50e-9
    variable step_window    2.9e-6

    # Supply events of the supply deck
    variable plateau_level   1.3
    variable plateau_band    5e-3
    variable sweep_start     0.02
    variable need_reference  1.6
    variable ready_floor     0.8
    variable arrival_band    1e-5
    variable settled_top     1e-3

    # Figures of a READY that never rises
    variable never_pct       100.0
    variable never_us        1000.0

    # Compliance windows, distance of the pin from its rail
    variable swing_low     0.4
    variable swing_high    1.4

    variable sinks   {snk0 snk1 snk2 snk3}
    variable sources {src0 src1 src2 src3}
}

proc figures::say {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc figures::output_current {table name} {
    return [measure::column $table "i(v.xloads.vm$name)"]
}

# ----------------------------------------------------------------------------
# Gate nets held in power-down
# ----------------------------------------------------------------------------

proc figures::read_pd_nets {path} {
    set nets {}
    foreach line [measure::listing $path "gate-net list"] {
        if {[llength $line] != 2 || [lindex $line 1] ni {VDD VSS}} {
            error "$path: unparsed line: $line"
        }
        lappend nets [lindex $line 0] [lindex $line 1]
    }
    if {[llength $nets] == 0} {
        error "$path: no nets"
    }
    return $nets
}

# ----------------------------------------------------------------------------
# top: wake-up, ratio, power-down and supply current
# ----------------------------------------------------------------------------

proc figures::top {table pd_nets} {
    variable band
    variable margin
    variable sinks
    variable sources

    set time   [measure::column $table time]
    set vdd    [measure::column $table v(vdd)]
    set pd     [measure::column $table v(pd)]
    set ready  [measure::column $table v(ready)]
    set idd    [measure::column $table idd]
    set master [measure::column $table imaster]
    set half   [expr {[lindex $vdd end] / 2.0}]
    set end    [lindex $time end]

    set releases [measure::crossings $time $pd $half fall]
    set asserts  [measure::crossings $time $pd $half rise]
    if {[llength $releases] != 2} {
        error "expected two PD releases, found [llength $releases]"
    }
    set first_release [lindex $releases 0]
    set reassert {}
    foreach t $asserts {
        if {$t > $first_release} {
            lappend reassert $t
        }
    }
    if {[llength $reassert] != 1} {
        error "expected one PD assertion between the releases, found [llength $reassert]"
    }
    set reassert [lindex $reassert 0]
    set windows [list \
        [list $first_release $reassert] \
        [list [lindex $releases 1] $end]]
    set pd_phases [list $first_release [lindex $releases 1]]

    set wake {}
    set ready_errors {}
    set ratio_errors {}
    set supply {}
    set sink_pins {}
    set source_room {}
    foreach window $windows {
        lassign $window release stop
        set settled [expr {$stop - $margin}]
        set master_final [measure::value_at $time $master $settled]
        set ready_time [measure::first_crossing_after $time $ready $half rise $release]
        if {$ready_time > $settled} {
            error "READY rose after the settling sample ($ready_time)"
        }
        set latest $ready_time
        set delivered 0.0
        foreach name [concat $sinks $sources] {
            set current [output_current $table $name]
            set final [measure::value_at $time $current $settled]
            set at_ready [measure::value_at $time $current $ready_time]
            lappend ready_errors [expr {100.0 * ($at_ready / $final - 1.0)}]
            lappend ratio_errors [expr {100.0 * ($at_ready / $master_final - 1.0)}]
            lappend ratio_errors [expr {100.0 * ($final / $master_final - 1.0)}]
            if {[catch {measure::last_exit $time $current $release $settled $final $band} exit]} {
                error "$name after the release at $release: $exit"
            }
            if {$exit > $latest} {
                set latest $exit
            }
        }
        foreach name $sources {
            set delivered [expr {$delivered + [measure::value_at $time [output_current $table $name] $settled]}]
        }
        lappend supply [expr {[measure::value_at $time $idd $settled] - $delivered}]
        lappend wake [expr {$latest - $release}]

        set supply_now [measure::value_at $time $vdd $settled]
        foreach name $sinks {
            lappend sink_pins [measure::value_at $time [measure::column $table v(i$name)] $settled]
        }
        foreach name $sources {
            lappend source_room [expr {$supply_now - [measure::value_at $time [measure::column $table v(i$name)] $settled]}]
        }
    }

    # Power-down phases end at each release
    set line_distance {}
    set pd_current {}
    foreach release $pd_phases {
        set sample [expr {$release - $margin}]
        set supply_now [measure::value_at $time $vdd $sample]
        foreach {net rail} $pd_nets {
            set v [measure::value_at $time [measure::column $table "v($net)"] $sample]
            if {$rail eq "VSS"} {
                lappend line_distance $v
            } else {
                lappend line_distance [expr {$supply_now - $v}]
            }
        }
        lappend pd_current [measure::average $time $idd [expr {$release - 1e-6}] $sample]
    }

    set fall [measure::first_crossing_after $time $ready $half fall $reassert]

    say t_wake_us      [expr {1e6 * [measure::largest $wake]}]
    say ready_err_pct  [measure::worst_abs $ready_errors]
    say ratio_err_pct  [measure::worst_abs $ratio_errors]
    say ipd_ua         [expr {1e6 * [measure::largest $pd_current]}]
    say pd_line_mv     [expr {1e3 * [measure::worst_abs $line_distance]}]
    say idd_ua         [expr {1e6 * [measure::largest $supply]}]
    say ready_fall_ns  [expr {1e9 * ($fall - $reassert)}]
    say sink_pin_v     [measure::smallest $sink_pins]
    say source_room_v  [measure::smallest $source_room]
}

# ----------------------------------------------------------------------------
# pulse: wake-up and READY after a PD pulse with READY high
# ----------------------------------------------------------------------------

# The pulse is the last PD assertion and its release the last fall. Each
# output's final value is its mean over the last final_window of the run.
# A READY that does not fall by fall_window after the release, or never
# rises after it, reads the figures of a READY that never rises.
proc figures::pulse {table} {
    variable band
    variable final_window
    variable fall_window
    variable never_pct
    variable never_us
    variable sinks
    variable sources

    set time  [measure::column $table time]
    set vdd   [measure::column $table v(vdd)]
    set pd    [measure::column $table v(pd)]
    set ready [measure::column $table v(ready)]
    set half  [expr {[lindex $vdd end] / 2.0}]
    set end   [lindex $time end]
    set currents {}
    foreach name [concat $sinks $sources] {
        lappend currents $name [output_current $table $name]
    }

    set asserts  [measure::crossings $time $pd $half rise]
    set releases [measure::crossings $time $pd $half fall]
    if {[llength $asserts] != 2 || [llength $releases] != 2} {
        error "expected two PD rises and two falls, found [llength $asserts] and [llength $releases]"
    }
    set assert  [lindex $asserts end]
    set release [lindex $releases end]
    if {!($assert > [lindex $releases 0] && $release > $assert)} {
        error "PD edges out of order"
    }
    if {[measure::value_at $time $ready $assert] < $half} {
        error "READY is low when the pulse starts"
    }
    set window_start [expr {$end - $final_window}]
    if {$window_start <= $release} {
        error "no final window after the release"
    }

    set ready_time {}
    if {![catch {measure::first_crossing_after $time $ready $half fall $assert} fall]
        && $fall <= $release + $fall_window} {
        catch {measure::first_crossing_after $time $ready $half rise $fall} ready_time
    }
    if {![string is double -strict $ready_time]} {
        say t_wake_us     $never_us
        say ready_err_pct $never_pct
        return
    }

    set latest [expr {max($ready_time, $release)}]
    set errors {}
    foreach {name current} $currents {
        set final [measure::average $time $current $window_start $end]
        set at_ready [measure::value_at $time $current $ready_time]
        lappend errors [expr {100.0 * ($at_ready / $final - 1.0)}]
        if {[catch {measure::last_exit $time $current $release $end $final $band} exit]} {
            error "$name after the release at $release: $exit"
        }
        set latest [expr {max($latest, $exit)}]
    }

    say t_wake_us     [expr {1e6 * ($latest - $release)}]
    say ready_err_pct [measure::worst_abs $errors]
}

# ----------------------------------------------------------------------------
# master: current at both supply ends
# ----------------------------------------------------------------------------

proc figures::master {table} {
    variable supply_low
    variable supply_high

    set time   [measure::column $table time]
    set vdd    [measure::column $table v(vdd)]
    set master [measure::column $table imaster]

    if {abs([lindex $vdd 0] - $supply_low) > 2e-3} {
        error "table does not start at $supply_low V"
    }
    if {abs([lindex $vdd end] - $supply_high) > 2e-3} {
        error "table does not end at $supply_high V"
    }
    set low  [lindex $master 0]
    set high [lindex $master end]
    if {$low <= 0} {
        error "master current at $supply_low V is not positive"
    }
    say imaster_ua [expr {1e6 * $low}]
    say imaster_ua [expr {1e6 * $high}]
    say line_pct   [expr {100.0 * abs($high / $low - 1.0)}]
    say mp2_room_v [headroom $table mp2]
    say feed_room_v [headroom $table feed]
}

# Least distance of a device's drain voltage above its saturation voltage.
# ngspice gives both in the device's own polarity, so magnitudes are taken
# and a sign difference means a wrong probe.
proc figures::headroom {table device} {
    set drain      [measure::column $table ${device}_vds]
    set saturation [measure::column $table ${device}_vdsat]
    set rooms {}
    foreach vds $drain vdsat $saturation {
        if {$vds * $vdsat <= 0} {
            error "$device: vds $vds and vdsat $vdsat are not of one sign"
        }
        lappend rooms [expr {abs($vds) - abs($vdsat)}]
    }
    return [measure::smallest $rooms]
}

# ----------------------------------------------------------------------------
# loop: master ringing after a supply step
# ----------------------------------------------------------------------------

proc figures::loop {table} {
    variable supply_low
    variable supply_high
    variable ring_start
    variable ring_stop

    set time   [measure::column $table time]
    set vdd    [measure::column $table v(vdd)]
    set master [measure::column $table imaster]

    set middle [expr {($supply_low + $supply_high) / 2.0}]
    set step [measure::first_crossing_after $time $vdd $middle rise [lindex $time 0]]
    set start [expr {$step + $ring_start}]
    set stop  [expr {$step + $ring_stop}]
    lassign [measure::extremes $time $master $start $stop] low high
    set mean [measure::average $time $master $start $stop]
    if {$mean <= 0} {
        error "master current after the step is not positive"
    }
    say ring_pct [expr {100.0 * ($high - $low) / $mean}]
}

# ----------------------------------------------------------------------------
# compliance: output current over the output swing
# ----------------------------------------------------------------------------

proc figures::compliance {table} {
    variable swing_low
    variable swing_high
    variable sinks
    variable sources

    # Only samples on the rising sweep count. The fast slews to the sweep start
    # and back drive the pin capacitance, whose current is no output change.
    set vdd [measure::column $table v(vdd)]
    foreach group {sink source} names [list $sinks $sources] {
        set changes {}
        foreach name $names {
            set current [output_current $table $name]
            set pin [measure::column $table v(i$name)]
            set inside {}
            set lowest_pin Inf
            set highest_pin -Inf
            set previous Inf
            foreach i $current v $pin supply $vdd {
                set room [expr {$group eq "sink" ? $v : $supply - $v}]
                if {$room > $previous && $room >= $swing_low && $room <= $swing_high} {
                    lappend inside $i
                    set lowest_pin [expr {min($lowest_pin, $room)}]
                    set highest_pin [expr {max($highest_pin, $room)}]
                }
                set previous $room
            }
            if {$lowest_pin > $swing_low + 0.02 || $highest_pin < $swing_high - 0.02} {
                error "$name was not swept from $swing_low V to $swing_high V"
            }
            set low [measure::smallest $inside]
            set high [measure::largest $inside]
            if {$low <= 0} {
                error "$name carries no current in the swing"
            }
            lappend changes [expr {100.0 * ($high - $low) / $low}]
        }
        say ${group}_change_pct [measure::largest $changes]
    }
}

# ----------------------------------------------------------------------------
# mismatch: each output against the master
# ----------------------------------------------------------------------------

proc figures::mismatch {table} {
    variable sinks
    variable sources

    set master [lindex [measure::column $table imaster] end]
    if {$master <= 0} {
        error "master current is not positive"
    }
    set errors {}
    foreach name [concat $sinks $sources] {
        set current [lindex [output_current $table $name] end]
        set error [expr {100.0 * ($current / $master - 1.0)}]
        say err_${name}_pct $error
        lappend errors $error
    }

    # Judged on the nominal run only, where it is the systematic error
    say systematic_pct [measure::worst_abs $errors]
}

# ----------------------------------------------------------------------------
# startup: master, injector and READY after a supply ramp
# ----------------------------------------------------------------------------

# The held table comes from a second run of the same deck whose supply stops
# at its level when READY rises, so its last row is the output settled there.
proc figures::startup {table held} {
    variable sinks
    variable sources
    variable held_supply

    set time     [measure::column $table time]
    set vdd      [measure::column $table v(vdd)]
    set ready    [measure::column $table v(ready)]
    set master   [measure::column $table imaster]
    set injector [measure::column $table iinject]
    set final_master [lindex $master end]
    if {$final_master <= 0} {
        error "master current at the end is not positive"
    }

    say imaster_ua [expr {1e6 * $final_master}]
    say inject_pct [expr {100.0 * abs([lindex $injector end]) / $final_master}]

    set half [expr {[lindex $vdd end] / 2.0}]
    set ready_time [measure::first_crossing_after $time $ready $half rise [lindex $time 0]]

    set supply_at_ready [measure::value_at $time $vdd $ready_time]
    set supply_held     [lindex [measure::column $held v(vdd)] end]
    if {abs($supply_held - $supply_at_ready) > $held_supply} {
        error [format "held supply %.4f V is not the supply at READY, %.4f V" \
            $supply_held $supply_at_ready]
    }

    set errors {}
    set held_errors {}
    foreach name [concat $sinks $sources] {
        set current  [output_current $table $name]
        set final    [lindex $current end]
        set settled  [lindex [output_current $held $name] end]
        set at_ready [measure::value_at $time $current $ready_time]
        if {$final == 0 || $settled == 0} {
            error "$name carries no current at the end of a run"
        }
        lappend errors      [expr {100.0 * ($at_ready / $final - 1.0)}]
        lappend held_errors [expr {100.0 * ($at_ready / $settled - 1.0)}]
    }
    say t_ready_us        [expr {1e6 * $ready_time}]
    say ready_supply_v    $supply_at_ready
    say startup_ready_pct [measure::worst_abs $errors]
    say startup_held_pct  [measure::worst_abs $held_errors]
}

# ----------------------------------------------------------------------------
# supply: READY against the output band under supply events
# ----------------------------------------------------------------------------

# Settled outputs against supply, in ascending supply, from the falling ramp
# of the settled run that starts at the last sample at its top
proc figures::settled_curves {settled} {
    variable sinks
    variable sources
    variable settled_top

    set supply [measure::column $settled v(vdd)]
    set top [measure::largest $supply]
    set first 0
    set index 0
    foreach v $supply {
        if {$v >= $top - $settled_top} {
            set first $index
        }
        incr index
    }

    # The drop across the supply resistor moves the pin by microvolts as the
    # current changes, so a sample that does not fall below every earlier
    # one is skipped, and only a rise of more than 1 mV is an error.
    set kept {}
    set lowest Inf
    set index $first
    foreach v [lrange $supply $first end] {
        if {$v > $lowest + $settled_top} {
            error [format "settled run: supply rises at %.4f V" $v]
        }
        if {$v < $lowest} {
            lappend kept $index
            set lowest $v
        }
        incr index
    }
    if {[llength $kept] < 2} {
        error "settled run: no falling supply"
    }

    set curves [dict create]
    foreach name [concat supply $sinks $sources] {
        set column [expr {$name eq "supply" ? $supply : [output_current $settled $name]}]
        set values {}
        foreach index [lreverse $kept] {
            lappend values [lindex $column $index]
        }
        dict set curves $name $values
    }
    return $curves
}

proc figures::settled_at {curves supply} {
    variable sinks
    variable sources

    lassign [measure::bracket [dict get $curves supply] $supply] index share
    set values {}
    foreach name [concat $sinks $sources] {
        set column [dict get $curves $name]
        set low [lindex $column $index]
        set high [lindex $column [expr {$index + 1}]]
        lappend values [expr {$low + $share * ($high - $low)}]
    }
    return $values
}

# Worst share by which the outputs stand off their band at one supply: the
# error against the value settled at that supply or the shortfall against
# the value settled at 1.6 V, whichever is larger. A supply outside the
# settled run, or a settled value that is not positive, reads 100%.
proc figures::band_error {curves reference supply currents} {
    if {[catch {settled_at $curves $supply} settled]} {
        return 1.0
    }
    set worst 0.0
    foreach current $currents here $settled there $reference {
        if {$here <= 0 || $there <= 0} {
            return 1.0
        }
        set error [expr {max(abs($current / $here - 1.0), 1.0 - $current / $there)}]
        set worst [expr {max($worst, $error)}]
    }
    return $worst
}

# READY as a share of the present supply
proc figures::ready_share {table} {
    set shares {}
    foreach v [measure::column $table v(vdd)] r [measure::column $table v(ready)] {
        lappend shares [expr {$v > 0 ? $r / $v : 0.0}]
    }
    return $shares
}

# READY and PD are read against half the present supply. Below 0.8 V,
# half the lowest corner supply, READY counts as low as in the startup
# bench, because its own stages cannot pull it low there.
proc figures::supply {table settled} {
    variable sinks
    variable sources
    variable band
    variable margin
    variable need_reference
    variable ready_floor
    variable arrival_band
    variable never_pct
    variable never_us
    variable plateau_level
    variable plateau_band

    set time  [measure::column $table time]
    set vdd   [measure::column $table v(vdd)]
    set pd    [measure::column $table v(pd)]
    set ready [measure::column $table v(ready)]
    set base  [measure::column $table v(supply_base)]
    set kind  [expr {int(round([lindex [measure::column $table case_kind] 0]))}]
    if {$kind ni {0 1 2}} {
        error "unknown case kind $kind"
    }
    set currents {}
    foreach name [concat $sinks $sources] {
        lappend currents [output_current $table $name]
    }
    set curves [settled_curves $settled]
    if {[catch {settled_at $curves $need_reference} reference]} {
        error "settled run does not reach $need_reference V"
    }
    set start [lindex $time 0]
    set end   [lindex $time end]

    # READY high and outputs out of band, each above zero when true
    set ready_margin {}
    set pd_margin {}
    set out_margin {}
    set index 0
    foreach v $vdd r $ready p $pd {
        lappend ready_margin [expr {$v >= $ready_floor ? $r - $v / 2.0 : -1.0}]
        lappend pd_margin [expr {$p - $v / 2.0}]
        set now {}
        foreach column $currents {
            lappend now [lindex $column $index]
        }
        lappend out_margin [expr {[band_error $curves $reference $v $now] - $band}]
        incr index
    }

    # Every READY rise
    set rises [measure::crossings $time $ready_margin 0 rise]
    set rise_errors {}
    set rise_supplies {}
    foreach rise $rises {
        set supply_now [measure::value_at $time $vdd $rise]
        set now {}
        foreach column $currents {
            lappend now [measure::value_at $time $column $rise]
        }
        lappend rise_errors [band_error $curves $reference $supply_now $now]
        lappend rise_supplies $supply_now
    }

    # Later of the last PD release and the supply's arrival at its end value
    if {[lindex $pd_margin end] > 0} {
        error "PD is high at the end of the run"
    }
    set release $start
    set releases [measure::crossings $time $pd_margin 0 fall]
    if {[llength $releases] > 0} {
        set release [lindex $releases end]
    }
    set final [lindex $base end]
    if {$final <= 0} {
        error "the supply ends at $final V"
    }
    set arrival [measure::last_exit $time $base $start $end $final $arrival_band]
    set settle_from [expr {max($release, $arrival)}]

    # Lag and hold from there
    set hold_from {}
    set lag $never_us
    if {[measure::value_at $time $ready_margin $settle_from] > 0} {
        set hold_from $settle_from
        set lag 0.0
    } else {
        foreach rise $rises {
            if {$rise > $settle_from} {
                set hold_from $rise
                set lag [expr {1e6 * ($rise - $settle_from)}]
                break
            }
        }
    }
    set hold 0.0
    if {$hold_from ne "" && $hold_from + $margin < $end} {
        lassign [measure::extremes $time [ready_share $table] [expr {$hold_from + $margin}] $end] hold
    }

    # Outputs settled at the end against the settled run
    set end_errors {}
    set now {}
    foreach column $currents {
        lappend now [lindex $column end]
    }
    foreach current $now settled_value [settled_at $curves [lindex $vdd end]] {
        lappend end_errors [expr {100.0 * ($current / $settled_value - 1.0)}]
    }

    if {[llength $rises] > 0} {
        say supply_ready_pct [expr {100.0 * [measure::largest $rise_errors]}]
        say ready_supply_v   [measure::smallest $rise_supplies]
    } else {
        say supply_ready_pct $never_pct
        say ready_supply_v   0.0
    }
    say ready_out_us    [expr {1e6 * [measure::longest_both $time $ready_margin $out_margin]}]
    say ready_lag_us    $lag
    say ready_hold_pct  [expr {100.0 * $hold}]
    say settled_end_pct [measure::worst_abs $end_errors]

    switch -- $kind {
        1 {
            set shares {}
            foreach v $vdd share [ready_share $table] {
                if {abs($v - $plateau_level) <= $plateau_band} {
                    lappend shares $share
                }
            }
            if {[llength $shares] < 2} {
                error "no plateau at $plateau_level V"
            }
            say plateau_ready_pct [expr {100.0 * [measure::largest $shares]}]
        }
        2 {
            supply_trips $table
        }
    }
}

# Need and guard trips on the slow triangle. The need is where the first
# output falls 1% below its value at 1.6 V on the falling side, and where
# none does, the bottom of the triangle bounds it. The trips are read from
# the reset node Q against half the present supply. A guard that does not
# trip leaves its figures out, so that the need is still printed.
proc figures::supply_trips {table} {
    variable sinks
    variable sources
    variable band
    variable need_reference

    set time [measure::column $table time]
    set vdd  [measure::column $table v(vdd)]
    set q    [measure::column $table v(xdut.xready.q)]
    set top_index [lsearch -exact $vdd [measure::largest $vdd]]
    set top_time [lindex $time $top_index]

    set reference_time [measure::first_crossing_after $time $vdd $need_reference fall $top_time]
    set need_time Inf
    foreach name [concat $sinks $sources] {
        set current [output_current $table $name]
        set reference [measure::value_at $time $current $reference_time]
        foreach crossed [measure::crossings $time $current [expr {$reference * (1.0 - $band)}] fall] {
            if {$crossed > $reference_time} {
                set need_time [expr {min($need_time, $crossed)}]
                break
            }
        }
    }
    if {$need_time == Inf} {
        set need_v [measure::smallest [lrange $vdd $top_index end]]
    } else {
        set need_v [measure::value_at $time $vdd $need_time]
    }
    say need_v $need_v

    set margin {}
    foreach v $vdd level $q {
        lappend margin [expr {$level - $v / 2.0}]
    }
    if {[catch {guard_trips $time $vdd $margin $top_index} trips]} {
        puts stderr "figures: no guard trips: $trips"
        return
    }
    lassign $trips rise_v fall_v
    say guard_rise_v        $rise_v
    say guard_fall_v        $fall_v
    say guard_margin_mv     [expr {1e3 * ($fall_v - $need_v)}]
    say guard_hysteresis_mv [expr {1e3 * ($rise_v - $fall_v)}]
}

proc figures::guard_trips {time vdd margin top_index} {
    variable sweep_start

    set top_time [lindex $time $top_index]
    set low [measure::smallest [lrange $vdd $top_index end]]
    set start [measure::first_crossing_after $time $vdd [expr {$low + $sweep_start}] rise [lindex $time 0]]
    if {[measure::value_at $time $margin $start] > 0} {
        error "the guard was released below the triangle"
    }
    set rise_time [measure::first_crossing_after $time $margin 0 rise $start]
    if {$rise_time > $top_time} {
        error "the guard was not released on the rising side"
    }
    set fall_time [measure::first_crossing_after $time $margin 0 fall $top_time]
    return [list [measure::value_at $time $vdd $rise_time] [measure::value_at $time $vdd $fall_time]]
}

# ----------------------------------------------------------------------------
# nmirror, pmirror: one drawn mirror against its input
# ----------------------------------------------------------------------------

# The NMOS mirror's table adds ifeed, the output that feeds the PMOS mirror.
proc figures::mirror {table} {
    set input [lindex [measure::column $table iin] end]
    if {$input <= 0} {
        error "input current is not positive"
    }
    set names {iout0 iout1 iout2 iout3 imon}
    if {[dict exists $table ifeed]} {
        lappend names ifeed
    }
    set errors {}
    foreach name $names {
        set current [lindex [measure::column $table $name] end]
        lappend errors [expr {100.0 * ($current / $input - 1.0)}]
    }
    say ratio_err_pct [measure::worst_abs $errors]
}

# Worst transient error of the other outputs while one output steps by 1 V.
# Each victim is taken against its value just before the step's first edge,
# over the window that holds both edges.
proc figures::kick {table} {
    variable step_reference
    variable step_window

    set time [measure::column $table time]
    set stepped {iout0 iout1 iout2 iout3 imon}
    set victims $stepped
    if {[dict exists $table ifeed]} {
        lappend victims ifeed
    }
    set errors {}
    foreach name $stepped {
        set step [measure::column $table step_$name]
        set base [lindex $step 0]
        set high [measure::largest $step]
        set low  [measure::smallest $step]
        if {$high - $base >= $base - $low} {
            set direction rise
            set swing [expr {$high - $base}]
        } else {
            set direction fall
            set swing [expr {$base - $low}]
        }
        if {$swing < 0.5} {
            error "$name is not stepped"
        }
        set level [expr {$direction eq "rise" ? $base + $swing / 2 : $base - $swing / 2}]
        set edge [measure::first_crossing_after $time $step $level $direction [lindex $time 0]]
        set start [expr {$edge - $step_reference}]
        set stop  [expr {$edge + $step_window}]
        if {$start < [lindex $time 0] || $stop > [lindex $time end]} {
            error "the window of the step on $name leaves the table"
        }
        foreach victim $victims {
            if {$victim eq $name} {
                continue
            }
            set current [measure::column $table $victim]
            set reference [measure::value_at $time $current $start]
            if {$reference == 0} {
                error "$victim carries no current before the step on $name"
            }
            lassign [measure::extremes $time $current $start $stop] least most
            lappend errors [expr {100.0 * ($least / $reference - 1.0)}] \
                [expr {100.0 * ($most / $reference - 1.0)}]
        }
    }
    say kick_pct [measure::worst_abs $errors]
}

# ----------------------------------------------------------------------------
# Source return of a drawn mirror: drop table printed by its layout script
# ----------------------------------------------------------------------------

# Every half of the table must have its stack node in the extracted netlist,
# so that the table belongs to the layout under test.
proc figures::drop {path netlist} {
    if {![file readable $path]} {
        error "no drop table at $path"
    }
    if {![file readable $netlist]} {
        error "no netlist at $netlist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $netlist r]
    set nets [regexp -all -inline {\S+} [string tolower [read $channel]]]
    close $channel

    set names {}
    set drops {}
    foreach line [split $text "\n"] {
        set line [string trim [regsub {#.*} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[llength $line] != 4} {
            error "$path: unparsed line: $line"
        }
        lassign $line name x distance drop
        foreach value [list $x $distance $drop] {
            if {![measure::number $value]} {
                error "$path: not a number: $value"
            }
        }
        if {$name in $names} {
            error "$path: $name appears twice"
        }
        if {"stack_[string tolower $name]" ni $nets} {
            error "$name has no stack node in $netlist"
        }
        lappend names $name
        lappend drops $drop
    }
    if {[llength $drops] < 2} {
        error "$path: fewer than two units"
    }
    say return_drop_uv [expr {[measure::largest $drops] - [measure::smallest $drops]}]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc figures::main {arguments} {
    variable here
    global env

    if {[llength $arguments] < 1} {
        error "usage: figures.tcl BENCH \[FOLDER\]"
    }
    set bench [lindex $arguments 0]
    if {[llength $arguments] > 1} {
        set folder [lindex $arguments 1]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        error "no run folder given and SIGNOFF_DIR is not set"
    }
    if {$bench ni {top pulse master loop compliance mismatch startup supply mirror return}} {
        error "no figures for bench $bench"
    }
    if {$bench eq "return"} {
        if {![info exists env(SIGNOFF_NETLIST)]} {
            error "SIGNOFF_NETLIST is not set"
        }
        drop [file join $folder drop.txt] $env(SIGNOFF_NETLIST)
        return
    }
    set table [measure::read_table [file join $folder $bench.dat]]

    switch -- $bench {
        top {
            top $table [read_pd_nets [file join $here pd_nets.txt]]
        }
        startup {
            startup $table [measure::read_table [file join $folder startup_held.dat]]
        }
        mirror {
            mirror $table
            kick [measure::read_table [file join $folder step.dat]]
        }
        supply {
            supply $table [measure::read_table [file join $folder supply_settled.dat]]
        }
        default {
            $bench $table
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {figures::main $argv} message]} {
        puts stderr "figures: $message"
        exit 1
    }
}
