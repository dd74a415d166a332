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

    # Normal equations
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j <= $size} {incr j} {
            set a($i,$j) 0.0
        }
    }
    foreach x $xs y $ys {
        for {set i 0} {$i < $size} {incr i} {
            for {set j 0} {$j < $size} {incr j} {
                set a($i,$j) [expr {$a($i,$j) + pow($x, $i + $j)}]
            }
            set a($i,$size) [expr {$a($i,$size) + $y * pow($x, $i)}]
        }
    }

    # Gaussian elimination with partial pivoting
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs($a($i,$k)) > abs($a($pivot,$k))} {
                set pivot $i
            }
        }
        if {abs($a($pivot,$k)) < 1e-300} {
            error "polynomial: singular system, the x values do not spread"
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
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum $a($i,$size)
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - $a($i,$j) * $c($j)}]
        }
        set c($i) [expr {$sum / $a($i,$i)}]
    }

    set coefficients {}
    for {set i 0} {$i < $size} {incr i} {
        lappend coefficients $c($i)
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
# Wake-up as a first-order state
# ----------------------------------------------------------------------------

# A first-order state is within the band after ln(1 / band) time constants,
# and READY rises at the state that it has reached at the READY time.
proc fitting::first_order_wake {settle_time ready_time band} {
    require_numbers first_order_wake [list $settle_time $ready_time $band]
    if {$settle_time <= 0 || $ready_time <= 0} {
        error "first_order_wake: times must be positive, got $settle_time and $ready_time"
    }
    if {$band <= 0 || $band >= 1} {
        error "first_order_wake: band must lie between 0 and 1, got $band"
    }
    set tau [expr {$settle_time / log(1.0 / $band)}]
    set level [expr {1.0 - exp(-$ready_time / $tau)}]
    return [list $tau $level]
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
