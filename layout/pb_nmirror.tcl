# ============================================================================
# pb_nmirror.tcl    Layout of the NMOS distribution mirror
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root xschem mirror_sizes.tcl]
source [file join $root layout mirror_rows.tcl]

rows::draw $nmirror [file join $root build layout pb_nmirror]
quit -noprompt
