# ============================================================================
# test_mirror.tcl    Ratio figure of the drawn-mirror benches
# ============================================================================

source [file join $project benches figures.tcl]

set cases [file join $project tests cases]

proc mirror_text {name} {
    global cases
    return [capture {figures::mirror [table_of [file join $cases $name]]}]
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

# Only the last row counts, where ISNK0 is 3% high and ISNK3 0.5% low.
near mirror.high_first {figure [mirror_text mirror_high_first.dat] ratio_err_pct} 3.0 1e-6

# The worst is the monitor, 2% low, after a smaller error above.
near mirror.low_last   {figure [mirror_text mirror_low_last.dat] ratio_err_pct} 2.0 1e-6

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

fails mirror.no_monitor       {mirror_text mirror_no_monitor.dat} "imon"
fails mirror.reversed_input   {mirror_text mirror_reversed_input.dat} "not positive"
fails mirror.garbled          {mirror_text mirror_garbled.dat} "not a number"
fails mirror.missing_table    {mirror_text mirror_absent.dat} "no table"
