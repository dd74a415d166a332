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

set shares {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.99}
set powers [series 0.5 4.0 0.05 {return $x}]
set steps  [concat 0.0 [series 0.1 0.895 0.01 {return $x}]]

# Times made by the state itself give its parameters back, with a first
# stage of 36% that rises between w = 0.6 and w = 0.65
set times [fitting::wake_times 0.17e-6 0.8 0.6 0.65 0.36 2.0 $shares]
lassign [fitting::slewing_wake $times $shares $steps $powers] tau slew start onset step power
near fitting.wake_tau   {set tau}   0.17e-6 1e-6
near fitting.wake_slew  {set slew}  0.8     1e-6
near fitting.wake_start {set start} 0.6     1e-6
near fitting.wake_onset {set onset} 0.65    1e-6
near fitting.wake_step  {set step}  0.36    1e-6
near fitting.wake_power {set power} 2.0     1e-6

# A first-order state with no onset and no slew limit rises in tau ln(1 / (1 - p)).
# A first stage that follows w itself is the same turn-on, so the times that
# the fit gives back are checked, not its step.
set times [lmap p $shares {expr {0.3e-6 * -log(1 - $p)}}]
set plain [fitting::slewing_wake $times $shares $steps $powers]
near fitting.wake_plain_tau   {lindex $plain 0} 0.3e-6 1e-6
near fitting.wake_plain_50    {lindex [fitting::wake_times {*}[lrange $plain 0 5] {0.5}] 0} \
    [expr {0.3e-6 * log(2)}] 1e-6
near fitting.wake_plain_rms   {expr {[lindex $plain end] + 1}} 1.0 1e-9

# A later start with the same rise keeps tau and moves every time
set late [lmap t $times {expr {$t + 0.5e-6}}]
set fitted [fitting::slewing_wake $late $shares $steps $powers]
near fitting.wake_late_tau    {lindex $fitted 0} 0.3e-6 1e-6
near fitting.wake_late_10     {lindex [fitting::wake_times {*}[lrange $fitted 0 5] {0.1}] 0} \
    [expr {0.5e-6 + 0.3e-6 * -log(0.9)}] 1e-6
near fitting.wake_late_99     {lindex [fitting::wake_times {*}[lrange $fitted 0 5] {0.99}] 0} \
    [expr {0.5e-6 + 0.3e-6 * log(100)}] 1e-6

# Supply knee
set volts [series 0.9 1.98 0.02 {return $x}]
set knee_shares [lmap v $volts {expr {1 - exp(-exp(($v - 1.32) / 0.07))}}]
lassign [fitting::supply_knee $volts $knee_shares] vdd_min width
near fitting.knee_vdd_min {set vdd_min} 1.32 1e-9
near fitting.knee_width   {set width}   0.07 1e-9

# READY: the state passes half way after ln 2 time constants
lassign [fitting::ready_timer 2e-6 1e-9 0.5] tau width
near fitting.ready_tau   {set tau}   [expr {2e-6 / log(2)}] 1e-9
near fitting.ready_width {set width} [expr {1e-9 * 0.5 * log(2) / (2e-6 * log(81))}] 1e-9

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
fails fitting.wake_few_times   {fitting::slewing_wake {1e-7 2e-7 3e-7} {0.1 0.5 0.9} {0} {1 2}} "at least 4"
fails fitting.wake_share       {fitting::slewing_wake {1e-7 2e-7 3e-7 4e-7} {0.1 0.5 0.9 1.0} {0} {1 2}} "between 0 and 1"
fails fitting.wake_negative    {fitting::slewing_wake {-1e-7 2e-7 3e-7 4e-7} {0.1 0.5 0.9 0.99} {0} {1 2}} "positive"
fails fitting.wake_falling     {fitting::slewing_wake {4e-7 3e-7 2e-7 1e-7} {0.1 0.5 0.9 0.99} {0} {1 2}} "no step and power"
fails fitting.wake_bad_step    {fitting::slewing_wake {1e-7 2e-7 3e-7 4e-7} {0.1 0.5 0.9 0.99} {1.0} {1 2}} "steps must lie"
fails fitting.knee_flat        {fitting::supply_knee {1.6 1.7 1.8} {1.0 1.0 1.0}} "inside the knee"
fails fitting.knee_falling     {fitting::supply_knee {1.2 1.3 1.4 1.5} {0.9 0.6 0.3 0.1}} "does not rise"
fails fitting.ready_negative   {fitting::ready_timer 2e-6 -1e-9 0.5} "positive"
fails fitting.ready_trip       {fitting::ready_timer 2e-6 1e-9 1.0} "between 0 and 1"
