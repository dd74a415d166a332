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
# supply: READY under late release, dip, plateau and a slow triangle
# ----------------------------------------------------------------------------

# Output error at every READY rise against the value settled at the supply
# present then, from the held run where it stopped there, or from the end of
# the event run where READY rose at the final supply.
proc figures::rise_errors {table held level} {
    variable sinks
    variable sources
    variable held_supply

    set time  [measure::column $table time]
    set vdd   [measure::column $table v(vdd)]
    set ready [measure::column $table v(ready)]
    set rises [measure::crossings $time $ready $level rise]
    if {[llength $rises] == 0} {
        error "READY never rises"
    }
    set final_supply [lindex $vdd end]
    if {$held ne ""} {
        set held_supply_v [lindex [measure::column $held v(vdd)] end]
    }

    set errors {}
    set supplies {}
    foreach rise $rises {
        set supply_now [measure::value_at $time $vdd $rise]
        lappend supplies $supply_now
        if {$held ne "" && abs($supply_now - $held_supply_v) <= $held_supply} {
            set settled_table $held
        } elseif {abs($supply_now - $final_supply) <= $held_supply} {
            set settled_table $table
        } else {
            error [format "no settled value at %.4f V, the supply of the READY rise at %.4g s" \
                $supply_now $rise]
        }
        foreach name [concat $sinks $sources] {
            set settled [lindex [output_current $settled_table $name] end]
            if {$settled == 0} {
                error "$name carries no current at the end of a run"
            }
            set at_rise [measure::value_at $time [output_current $table $name] $rise]
            lappend errors [expr {100.0 * ($at_rise / $settled - 1.0)}]
        }
    }
    return [list [measure::worst_abs $errors] [measure::smallest $supplies]]
}

# READY as a share of the present supply
proc figures::ready_share {table} {
    set shares {}
    foreach v [measure::column $table v(vdd)] r [measure::column $table v(ready)] {
        lappend shares [expr {$v > 0 ? $r / $v : 0.0}]
    }
    return $shares
}

proc figures::supply {table held} {
    variable sinks
    variable sources
    variable band
    variable plateau_level
    variable plateau_band
    variable sweep_start

    set time  [measure::column $table time]
    set vdd   [measure::column $table v(vdd)]
    set ready [measure::column $table v(ready)]
    set event [expr {int(round([lindex [measure::column $table case_code] 0]))}]
    set level [expr {[lindex $vdd end] / 2.0}]

    switch -- $event {
        1 - 2 - 3 {
            if {$held eq ""} {
                error "event $event needs its held run"
            }
            lassign [rise_errors $table $held $level] worst supply_low
            say supply_ready_pct $worst
            say ready_supply_v   $supply_low
        }
        4 {
            # The dip starts where the supply leaves its final value after
            # READY first rose, and each output's band is about its value there.
            set first_rise [measure::first_crossing_after $time $ready $level rise [lindex $time 0]]
            set final_supply [lindex $vdd end]
            set dip [measure::first_crossing_after $time $vdd [expr {$final_supply - $sweep_start}] fall $first_rise]
            set exit Inf
            foreach name [concat $sinks $sources] {
                set current [output_current $table $name]
                set before [measure::value_at $time $current $dip]
                foreach t $time i $current {
                    if {$t > $dip && abs($i / $before - 1.0) > $band} {
                        set exit [expr {min($exit, $t)}]
                        break
                    }
                }
            }
            if {$exit == Inf} {
                error "no output left its band in the dip"
            }
            set fall [measure::first_crossing_after $time $ready $level fall $first_rise]
            lassign [rise_errors $table "" $level] worst supply_low
            say supply_ready_pct $worst
            say dip_late_us      [expr {1e6 * max(0.0, $fall - $exit)}]
        }
        5 {
            set shares {}
            foreach v $vdd share [ready_share $table] {
                if {abs($v - $plateau_level) <= $plateau_band} {
                    lappend shares $share
                }
            }
            if {[llength $shares] < 2} {
                error "no plateau at $plateau_level V"
            }
            lassign [rise_errors $table "" $level] worst supply_low
            say supply_ready_pct   $worst
            say plateau_ready_pct  [expr {100.0 * [measure::largest $shares]}]
        }
        6 {
            supply_trips $table
        }
        default {
            error "unknown supply event $event"
        }
    }
}

# Guard trips on the slow triangle, read from the reset node Q against half
# the present supply, and the need, where the first output falls 1% below
# its value at 1.6 V on the falling side.
proc figures::supply_trips {table} {
    variable sinks
    variable sources
    variable band
    variable sweep_start
    variable need_reference

    set time [measure::column $table time]
    set vdd  [measure::column $table v(vdd)]
    set top_index [lsearch -exact $vdd [measure::largest $vdd]]
    set top_time [lindex $time $top_index]
    set low [measure::smallest [lrange $vdd $top_index end]]
    set start [measure::first_crossing_after $time $vdd [expr {$low + $sweep_start}] rise [lindex $time 0]]

    set margin {}
    foreach v $vdd q [measure::column $table v(xdut.xready.q)] {
        lappend margin [expr {$q - $v / 2.0}]
    }
    if {[measure::value_at $time $margin $start] > 0} {
        error "the guard was released below the triangle"
    }
    set rise_time [measure::first_crossing_after $time $margin 0 rise $start]
    if {$rise_time > $top_time} {
        error "the guard was not released on the rising side"
    }
    set fall_time [measure::first_crossing_after $time $margin 0 fall $top_time]
    set rise_v [measure::value_at $time $vdd $rise_time]
    set fall_v [measure::value_at $time $vdd $fall_time]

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
        error "no output fell [expr {100 * $band}]% below its value at $need_reference V"
    }
    set need_v [measure::value_at $time $vdd $need_time]

    say guard_rise_v       $rise_v
    say guard_fall_v       $fall_v
    say need_v             $need_v
    say guard_margin_mv    [expr {1e3 * ($fall_v - $need_v)}]
    say guard_hysteresis_mv [expr {1e3 * ($rise_v - $fall_v)}]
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
    if {$bench ni {top master loop compliance mismatch startup supply mirror return}} {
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
            # Only the PD release events leave a held table.
            set held_path [file join $folder supply_held.dat]
            set held {}
            if {[file exists $held_path]} {
                set held [measure::read_table $held_path]
            }
            supply $table $held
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
