# ============================================================================
# test_model_card.tcl    Committed model cards and the module's defaults
# ============================================================================

source [file join $project model defaults.tcl]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Committed cards
# ----------------------------------------------------------------------------

set tt_card [defaults::read_card [file join $project model card_tt.spice]]
foreach corner {tt slow fast slow_lowr fast_highr} {
    set path [file join $project model card_$corner.spice]
    same model_card.names_$corner {lsort [dict keys [defaults::read_card $path]]} \
        [lsort [dict keys $tt_card]]
    same model_card.generator_$corner {
        regexp "card_$corner\\.spice +Model card at $corner, generated.*model/bench\\.tcl" \
            [read_text $path]
    } 1
}

# The module's defaults are the tt card, value for value
set module [defaults::read_module [read_text [file join $project model pintail_bias.va]]]
set unequal {}
dict for {name value} $tt_card {
    if {![dict exists $module $name]} {
        lappend unequal "$name missing"
    } elseif {abs([dict get $module $name] - $value) > 1e-12 * max(abs($value), 1e-300)} {
        lappend unequal "$name [dict get $module $name] against $value"
    }
}
same model_card.defaults_are_tt {set unequal} {}

# ----------------------------------------------------------------------------
# Writing defaults into a module
# ----------------------------------------------------------------------------

set cases [file join $tests_folder cases]
set text [read_text [file join $cases model_module.va]]
set written [defaults::write_module $text [defaults::read_card [file join $cases model_card.spice]]]
set values [defaults::read_module $written]
near model_card.write_rs0    {dict get $values rs0}      86374.2886       1e-12
near model_card.write_tc     {dict get $values rs_tc1}   -0.000504182168  1e-12
near model_card.write_knee   {dict get $values knee_snk} 0.0621470012     1e-12
near model_card.write_kept   {dict get $values r_ready}  1e3              1e-12
same model_card.write_range  {regexp {knee_snk     = 0\.0621470012 +from \(0:inf\);} $written} 1

fails model_card.unknown  {defaults::write_module $text \
    [defaults::read_card [file join $cases model_card_unknown.spice]]} "not a parameter of the module"
fails model_card.garbled  {defaults::read_card [file join $cases model_card_garbled.spice]} "not a number"
fails model_card.no_model {defaults::read_card [file join $cases model_module.va]} "no .model line"
fails model_card.missing  {defaults::read_card [file join $cases model_card_absent.spice]} "no card"
