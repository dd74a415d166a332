# ============================================================================
# test_loop_gain.tcl    Loop break and loop-gain figures
# ============================================================================

source [file join $project benches loop_gain.tcl]

set cases [file join $project tests cases]

proc read_case {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc loop_values {name} {
    global cases
    return [loop_gain::values [measure::read_table [file join $cases $name] frequency]]
}

proc count_matches {pattern text} {
    return [regexp -all -line -- $pattern $text]
}

# ----------------------------------------------------------------------------
# Broken core
# ----------------------------------------------------------------------------

set opened [loop_gain::open_core [read_case [file join $cases loop_core.spice]]]
same open.both_drains_moved  {count_matches {^XMP2[AB] NG_RETURN PG VDD VDD} $opened} 2
same open.continuation_kept  {count_matches {^XMP2B NG_RETURN .* l=4 w=8$} $opened} 1
same open.mp1_untouched      {count_matches {^XMP1 PG PG VDD VDD} $opened} 1
same open.mp3_untouched      {count_matches {^XMP3A NBIAS PG} $opened} 1
same open.startup_untouched  {count_matches {^XMSN KICK NG VSS} $opened} 1
same open.injection_into_ng  {count_matches {^iinject +VSS +NG +dc 0 ac 1$} $opened} 1
same open.return_sense       {count_matches {^vreturn +NG_RETURN +RETURN_AC +0$} $opened} 1
same open.break_inside_core  {expr {[string first "lbreak" $opened] < [string first ".ends pb_core" $opened]}} 1

fails open.no_mp2 {
    loop_gain::open_core ".subckt pb_core VDD VSS NG PG NBIAS\nXMN1 NG NG VSS VSS n\n.ends pb_core"
} "no XMP2"
fails open.drain_elsewhere {
    loop_gain::open_core [read_case [file join $cases loop_core_drain.spice]]
} "not NG"
fails open.no_core {
    loop_gain::open_core ".subckt pb_startup VDD VSS\n.ends pb_startup"
} "defined 0 times"
fails open.core_twice {
    set text [read_case [file join $cases loop_core.spice]]
    loop_gain::open_core "$text\n$text"
} "defined 2 times"
fails open.no_ends {
    loop_gain::open_core ".subckt pb_core VDD VSS NG PG NBIAS\nXMP2A NG PG VDD VDD p"
} "no .ends"

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Peak of magnitude 1.0 at the last point, with a positive value at 1 Hz
set late [loop_values loop_gain_late_peak.dat]
near gain.late_peak       {dict get $late peak}      1.0    1e-9
near gain.late_peak_hz    {dict get $late peak_hz}   1e6    1e-9
near gain.late_dc         {dict get $late dc}        0.3    1e-9
near gain.late_master     {dict get $late master_ua} 10.0   1e-9

# Peak of magnitude 0.7 at the first point, and a negative value kept
set early [loop_values loop_gain_early_peak.dat]
near gain.early_peak      {dict get $early peak}      0.7   1e-9
near gain.early_peak_hz   {dict get $early peak_hz}   1.0   1e-9
near gain.early_dc_sign   {dict get $early dc}        -0.7  1e-9
near gain.early_master    {dict get $early master_ua} 20.0  1e-9

fails gain.no_master  {loop_values loop_gain_no_master.dat} "no column master_op"
fails gain.garbled    {loop_values loop_gain_garbled.dat}   "not a number"
fails gain.no_table   {loop_values loop_gain_missing.dat}   "no table"
