# ============================================================================
# fitting.tcl    Least-squares fits and errors of the model
# ============================================================================

namespace eval fitting {}

# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

proc fitting::require_numbers {what values} {
    if {[llength $values] == 0} {
        error "$what: no values"
    }
    foreach v $values {
        if {![string is double -strict $v]} {
            error "$what: not a number: $v"
        }
    }
}

proc fitting::require_pairs {what xs ys least} {
    require_numbers "$what x" $xs
    require_numbers "$what y" $ys
    if {[llength $xs] != [llength $ys]} {
        error "$what: [llength $xs] x values against [llength $ys] y values"
    }
    if {[llength $xs] < $least} {
        error "$what: [llength $xs] points, at least $least needed"
    }
}

# ----------------------------------------------------------------------------
# Polynomial, c0 + c1 x + c2 x^2 ...
# ----------------------------------------------------------------------------

proc fitting::polynomial {xs ys degree} {
    set size [expr {$degree + 1}]
    require_pairs polynomial $xs $ys [expr {$size + 1}]

    set rows {}
    foreach x $xs {
        set row {}
        for {set i 0} {$i < $size} {incr i} {
            lappend row [expr {pow($x, $i)}]
        }
        lappend rows $row
    }
    if {[catch {least_squares $rows $ys} coefficients]} {
        error "polynomial: $coefficients, the x values do not spread"
    }
    return $coefficients
}

proc fitting::evaluate {coefficients x} {
    set sum 0.0
    set power 1.0
    foreach c $coefficients {
        set sum [expr {$sum + $c * $power}]
        set power [expr {$power * $x}]
    }
    return $sum
}

# Relative coefficients of y = y0 (1 + t1 x + t2 x^2), fitted about x = 0
proc fitting::relative_quadratic {xs ys} {
    lassign [polynomial $xs $ys 2] c0 c1 c2
    if {$c0 == 0} {
        error "relative_quadratic: zero value at x = 0"
    }
    return [list $c0 [expr {$c1 / $c0}] [expr {$c2 / $c0}]]
}

# ----------------------------------------------------------------------------
# Power law, y = a (x / x0)^p
# ----------------------------------------------------------------------------

proc fitting::power_law {xs ys x0} {
    require_pairs power_law $xs $ys 2
    set logs_x {}
    set logs_y {}
    foreach x $xs y $ys {
        if {$x <= 0 || $y <= 0} {
            error "power_law: values must be positive, got $x and $y"
        }
        lappend logs_x [expr {log($x / $x0)}]
        lappend logs_y [expr {log($y)}]
    }
    lassign [polynomial $logs_x $logs_y 1] intercept slope
    return [list [expr {exp($intercept)}] $slope]
}

# ----------------------------------------------------------------------------
# Compliance knee, y = tanh(v / knee)
# ----------------------------------------------------------------------------

# Only points inside the knee count, because a saturated point carries no
# information on its scale and the deep triode region departs from tanh.
proc fitting::tanh_knee {voltages fractions} {
    require_pairs tanh_knee $voltages $fractions 2
    set used_v {}
    set used_f {}
    foreach v $voltages f $fractions {
        if {$v > 0 && $f > 0.05 && $f < 0.98} {
            lappend used_v $v
            lappend used_f $f
        }
    }
    if {[llength $used_v] < 2} {
        error "tanh_knee: fewer than two points inside the knee"
    }

    set cost {{knee} {
        upvar used_v used_v used_f used_f
        set sum 0.0
        foreach v $used_v f $used_f {
            set sum [expr {$sum + (tanh($v / $knee) - $f) ** 2}]
        }
        return $sum
    }}

    # Golden-section search between 1 mV and 1 V
    set ratio [expr {(sqrt(5.0) - 1) / 2}]
    set low  1e-3
    set high 1.0
    for {set i 0} {$i < 100} {incr i} {
        set left  [expr {$high - $ratio * ($high - $low)}]
        set right [expr {$low + $ratio * ($high - $low)}]
        if {[apply $cost $left] < [apply $cost $right]} {
            set high $right
        } else {
            set low $left
        }
    }
    return [expr {($low + $high) / 2}]
}

# ----------------------------------------------------------------------------
# Wake-up as a slewing state with a two-stage turn-on
# ----------------------------------------------------------------------------

# The state w rises from 0 as tau dw/dt = e / (1 + e / slew), e = 1 - w, so
# it reaches w at
#
#     t(w) = tau [-ln(1 - w) + w / slew]
#
# The output turns on in two stages: the share step rises in proportion
# from w = start to w = onset, and the rest as ((w - onset) / (1 - onset))^power
# above onset. A share p above step is reached at
#
#     t = c0 + tau (-ln(1 - q)) + c2 q,    q = ((p - step) / (1 - step))^(1/power)
#     c0 = t(onset),   c2 = tau (1 - onset) / slew
#
# which for a given step and power is linear in c0, tau and c2. Each step and
# power of the lists is solved so by least squares, start is then placed to
# fit the shares below step, and the best is kept.
proc fitting::state_time {w tau slew} {
    return [expr {$tau * (-log(1.0 - $w) + $w / $slew)}]
}

proc fitting::wake_times {tau slew start onset step power shares} {
    set times {}
    foreach p $shares {
        if {$p <= $step} {
            set w [expr {$start + $p / $step * ($onset - $start)}]
        } else {
            set q [expr {(($p - $step) / (1.0 - $step)) ** (1.0 / $power)}]
            set w [expr {$onset + (1.0 - $onset) * $q}]
        }
        lappend times [state_time $w $tau $slew]
    }
    return $times
}

# Normal equations, solved by Gaussian elimination with partial pivoting
proc fitting::least_squares {rows values} {
    set size [llength [lindex $rows 0]]
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j < $size} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            set a($i,$j) $sum
        }
        set sum 0.0
        foreach row $rows value $values {
            set sum [expr {$sum + [lindex $row $i] * $value}]
        }
        set a($i,$size) $sum
    }
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs($a($i,$k)) > abs($a($pivot,$k))} {
                set pivot $i
            }
        }
        if {abs($a($pivot,$k)) < 1e-300} {
            error "least_squares: singular system"
        }
        for {set j 0} {$j <= $size} {incr j} {
            set swap $a($k,$j)
            set a($k,$j) $a($pivot,$j)
            set a($pivot,$j) $swap
        }
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set factor [expr {$a($i,$k) / $a($k,$k)}]
            for {set j $k} {$j <= $size} {incr j} {
                set a($i,$j) [expr {$a($i,$j) - $factor * $a($k,$j)}]
            }
        }
    }
    set solution [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum $a($i,$size)
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - $a($i,$j) * [lindex $solution $j]}]
        }
        lset solution $i [expr {$sum / $a($i,$i)}]
    }
    return $solution
}

# Onset from c0 / tau = -ln(1 - onset) + onset c2 / (tau (1 - onset)), whose
# right side rises from 0 at onset 0, by bisection
proc fitting::wake_onset {c0 tau c2} {
    set target [expr {$c0 / $tau}]
    if {$target <= 0} {
        return 0.0
    }
    set low 0.0
    set high [expr {1.0 - 1e-12}]
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        set value [expr {-log(1.0 - $middle) + $middle * $c2 / ($tau * (1.0 - $middle))}]
        if {$value < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Sum of squared time errors of the shares below step, for a start
proc fitting::lower_squares {times shares step start onset tau slew} {
    set sum 0.0
    foreach p $shares t $times {
        set w [expr {$start + $p / $step * ($onset - $start)}]
        set sum [expr {$sum + ([state_time $w $tau $slew] - $t) ** 2}]
    }
    return $sum
}

# Fit of the times at which the output reaches each share. Returns tau,
# slew, start, onset, step, power and the rms time residual.
proc fitting::slewing_wake {times shares steps powers} {
    require_pairs slewing_wake $shares $times 4
    require_numbers "slewing_wake steps" $steps
    require_numbers "slewing_wake powers" $powers
    foreach p $shares t $times {
        if {$p <= 0 || $p >= 1} {
            error "slewing_wake: shares must lie between 0 and 1, got $p"
        }
        if {$t <= 0} {
            error "slewing_wake: times must be positive, got $t"
        }
    }
    foreach power $powers {
        if {$power <= 0} {
            error "slewing_wake: powers must be positive, got $power"
        }
    }

    set golden [expr {(sqrt(5.0) - 1) / 2}]
    set best {}
    foreach step $steps {
        if {$step < 0 || $step >= 1} {
            error "slewing_wake: steps must lie from 0 to below 1, got $step"
        }
        set upper_p {}
        set upper_t {}
        set lower_p {}
        set lower_t {}
        foreach p $shares t $times {
            if {$p > $step + 1e-9} {
                lappend upper_p $p
                lappend upper_t $t
            } else {
                lappend lower_p $p
                lappend lower_t $t
            }
        }
        if {[llength $upper_p] < 3} {
            continue
        }
        foreach power $powers {
            set rows {}
            foreach p $upper_p {
                set q [expr {(($p - $step) / (1.0 - $step)) ** (1.0 / $power)}]
                lappend rows [list 1.0 [expr {-log(1.0 - $q)}] $q]
            }
            lassign [least_squares $rows $upper_t] c0 tau c2

            # No slew limit where the fit asks for a negative one
            if {$c2 <= 0} {
                set rows [lmap row $rows {lrange $row 0 1}]
                lassign [least_squares $rows $upper_t] c0 tau
                set c2 0.0
            }
            if {$tau <= 0 || $c0 < 0} {
                continue
            }
            set onset [wake_onset $c0 $tau $c2]
            if {$onset >= 1.0 - 1e-9} {
                continue
            }
            set slew [expr {$c2 > 0 ? $tau * (1.0 - $onset) / $c2 : 1e3}]

            set squares 0.0
            foreach p $upper_p t $upper_t {
                set q [expr {(($p - $step) / (1.0 - $step)) ** (1.0 / $power)}]
                set w [expr {$onset + (1.0 - $onset) * $q}]
                set squares [expr {$squares + ([state_time $w $tau $slew] - $t) ** 2}]
            }

            # Start of the first stage by golden-section search below onset
            set start $onset
            if {[llength $lower_p] > 0} {
                set low 0.0
                set high $onset
                for {set i 0} {$i < 60} {incr i} {
                    set left  [expr {$high - $golden * ($high - $low)}]
                    set right [expr {$low + $golden * ($high - $low)}]
                    if {[lower_squares $lower_t $lower_p $step $left $onset $tau $slew]
                            < [lower_squares $lower_t $lower_p $step $right $onset $tau $slew]} {
                        set high $right
                    } else {
                        set low $left
                    }
                }
                set start [expr {0.5 * ($low + $high)}]
                set squares [expr {$squares
                    + [lower_squares $lower_t $lower_p $step $start $onset $tau $slew]}]
            }

            set rms [expr {sqrt($squares / [llength $times])}]
            if {$best eq "" || $rms < [lindex $best end]} {
                set best [list $tau $slew $start $onset $step $power $rms]
            }
        }
    }
    if {$best eq ""} {
        error "slewing_wake: no step and power give a rising state with a positive delay"
    }
    return $best
}

# ----------------------------------------------------------------------------
# Supply knee, share = 1 - exp(-exp((v - vdd_min) / width))
# ----------------------------------------------------------------------------

# ln(-ln(1 - share)) is linear in the supply. Only shares inside the knee
# count, because a settled point carries no information on it.
proc fitting::supply_knee {volts shares} {
    require_pairs supply_knee $volts $shares 2
    set used_v {}
    set used_y {}
    foreach v $volts share $shares {
        if {$share > 0.05 && $share < 0.98} {
            lappend used_v $v
            lappend used_y [expr {log(-log(1.0 - $share))}]
        }
    }
    if {[llength $used_v] < 3} {
        error "supply_knee: fewer than three points inside the knee"
    }
    lassign [polynomial $used_v $used_y 1] intercept slope
    if {$slope <= 0} {
        error "supply_knee: share does not rise with the supply"
    }
    return [list [expr {-$intercept / $slope}] [expr {1.0 / $slope}]]
}

# ----------------------------------------------------------------------------
# READY as a first-order state through a logistic trip
# ----------------------------------------------------------------------------

# The state 1 - exp(-t / tau) passes the trip at the READY time, where its
# slope is (1 - trip) / tau, and the logistic spans ln(81) widths from 10%
# to 90%.
proc fitting::ready_timer {ready_time rise_time trip} {
    require_numbers ready_timer [list $ready_time $rise_time $trip]
    if {$ready_time <= 0 || $rise_time <= 0} {
        error "ready_timer: times must be positive, got $ready_time and $rise_time"
    }
    if {$trip <= 0 || $trip >= 1} {
        error "ready_timer: trip must lie between 0 and 1, got $trip"
    }
    set tau [expr {-$ready_time / log(1.0 - $trip)}]
    set width [expr {$rise_time * (1.0 - $trip) / ($tau * log(81.0))}]
    return [list $tau $width]
}

# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------

# Worst relative error of the model against the reference, in percent
proc fitting::worst_error_pct {model reference} {
    require_pairs worst_error_pct $model $reference 1
    set worst 0.0
    foreach m $model r $reference {
        if {$r <= 0} {
            error "worst_error_pct: reference is not positive: $r"
        }
        set error [expr {abs($m / $r - 1.0) * 100}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# Worst change of a fitted relative quadratic from its value at x = 0
proc fitting::drift_pct {t1 t2 xs} {
    require_numbers drift_pct $xs
    set worst 0.0
    foreach x $xs {
        set change [expr {abs($t1 * $x + $t2 * $x * $x) * 100}]
        if {$change > $worst} {
            set worst $change
        }
    }
    return $worst
}
