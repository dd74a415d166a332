# ============================================================================
# pb_pmirror.tcl    Layout of the PMOS distribution mirror
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root xschem mirror_sizes.tcl]
source [file join $root layout mirror_rows.tcl]

rows::draw $pmirror [file join $root build layout pb_pmirror]
quit -noprompt
