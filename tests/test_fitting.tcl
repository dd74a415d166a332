# ============================================================================
# test_fitting.tcl    Model fits and errors on known answers
# ============================================================================

source [file join $project model fitting.tcl]

proc series {start stop step script} {
    set values {}
    for {set x $start} {$x <= $stop} {set x [expr {$x + $step}]} {
        lappend values [apply [list x $script] $x]
    }
    return $values
}

set offsets [series -67 98 5 {return $x}]

# ----------------------------------------------------------------------------
# Polynomial and relative quadratic
# ----------------------------------------------------------------------------

set quadratic [series -67 98 5 {expr {86e3 * (1 + 5e-4 * $x + 1.1e-6 * $x * $x)}}]
lassign [fitting::relative_quadratic $offsets $quadratic] rs0 tc1 tc2
near fitting.quadratic_value {set rs0} 86e3   1e-9
near fitting.quadratic_tc1   {set tc1} 5e-4   1e-6
near fitting.quadratic_tc2   {set tc2} 1.1e-6 1e-6

# A falling line keeps its sign
set falling [series -67 98 5 {expr {2.0 - 0.25 * $x}}]
near fitting.line_slope {lindex [fitting::polynomial $offsets $falling 1] 1} -0.25 1e-9

# ----------------------------------------------------------------------------
# Power law
# ----------------------------------------------------------------------------

set ratios [series 0.78 1.33 0.05 {return $x}]
set betas {}
foreach r $ratios {
    lappend betas [expr {4.7e-4 * $r ** -1.3}]
}
lassign [fitting::power_law $ratios $betas 1.0] beta0 power
near fitting.power_value    {set beta0} 4.7e-4 1e-9
near fitting.power_exponent {set power} -1.3   1e-9

# ----------------------------------------------------------------------------
# Compliance knee
# ----------------------------------------------------------------------------

set volts [series 0.0 1.4 0.01 {return $x}]
foreach knee {0.06 0.12} {
    set fractions {}
    foreach v $volts {
        lappend fractions [expr {tanh($v / $knee)}]
    }
    near fitting.knee_$knee {fitting::tanh_knee $volts $fractions} $knee 1e-4
}

# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------

# Settled to 1% in 1.5 us gives 1.5 us / ln(100); READY at 2 us, later than
# settling, lies above the 1% level.
lassign [fitting::first_order_wake 1.5e-6 2.0e-6 0.01] tau level
near fitting.wake_tau   {set tau}   [expr {1.5e-6 / log(100)}] 1e-9
near fitting.wake_level {set level} [expr {1 - 0.01 ** (2.0 / 1.5)}] 1e-9

# READY ahead of settling lies below it
lassign [fitting::first_order_wake 2.0e-6 1.0e-6 0.01] tau level
near fitting.wake_early_level {set level} 0.9 1e-9

# ----------------------------------------------------------------------------
# Worst picks, in both orders
# ----------------------------------------------------------------------------

near fitting.worst_high_first {fitting::worst_error_pct {10.3 9.9} {10.0 10.0}} 3.0 1e-9
near fitting.worst_low_last   {fitting::worst_error_pct {10.1 9.6} {10.0 10.0}} 4.0 1e-9
near fitting.drift_cold       {fitting::drift_pct 1e-3 0 {-60 40}}  6.0 1e-9
near fitting.drift_hot        {fitting::drift_pct 1e-3 0 {-40 60}}  6.0 1e-9
near fitting.drift_curved     {fitting::drift_pct 0 -1e-5 {-40 100}} 10.0 1e-9

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

fails fitting.no_points        {fitting::polynomial {} {} 1} "no values"
fails fitting.lengths_differ   {fitting::polynomial {1 2 3} {1 2} 1} "against"
fails fitting.garbled          {fitting::polynomial {1 2 x} {1 2 3} 1} "not a number"
fails fitting.flat_x           {fitting::polynomial {1 1 1 1} {1 2 3 4} 2} "singular"
fails fitting.negative_power   {fitting::power_law {1 2} {1 -2} 1.0} "positive"
fails fitting.no_knee          {fitting::tanh_knee {0.5 1.0 1.4} {1.0 1.0 1.0}} "inside the knee"
fails fitting.zero_reference   {fitting::worst_error_pct {1.0} {0.0}} "not positive"
fails fitting.negative_settle  {fitting::first_order_wake -1e-6 1e-6 0.01} "positive"
