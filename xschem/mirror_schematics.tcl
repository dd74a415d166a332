# ============================================================================
# mirror_schematics.tcl    Writes the pb_nmirror and pb_pmirror schematics
# ============================================================================

set folder [file dirname [file normalize [info script]]]
if {[llength $argv] > 0} {
    set folder [lindex $argv 0]
    file mkdir $folder
}

source [file join [file dirname [file normalize [info script]]] mirror_sizes.tcl]

# ----------------------------------------------------------------------------
# Sheet pieces
# ----------------------------------------------------------------------------

set pitch_unit  560
set pitch_half  260
set row_cascode 0
set row_bottom  200

proc number {value} {
    return [format %.4g $value]
}

proc device {symbol name x y width length pins} {
    set area      [expr {$width * 0.29}]
    set perimeter [expr {2 * ($width + 0.29)}]
    set lines [list \
        "C {sky130_fd_pr/$symbol.sym} $x $y 0 0 {name=$name L=$length W=$width nf=1 mult=1" \
        "ad=[number $area] pd=[number $perimeter] as=[number $area] ps=[number $perimeter] nrd=0 nrs=0 sa=0 sb=0 sd=0" \
        "model=$symbol spiceprefix=X}"]
    if {[string match pfet* $symbol]} {
        set offsets {S {20 -30} G {-20 0} D {20 30} B {20 0}}
    } else {
        set offsets {D {20 -30} G {-20 0} S {20 30} B {20 0}}
    }
    foreach terminal {D G S B} {
        lassign [dict get $offsets $terminal] dx dy
        set flip [expr {$terminal eq "G" ? 0 : 1}]
        lappend lines "C {lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] 0 $flip\
{name=l_${name}_$terminal lab=[dict get $pins $terminal]}"
    }
    return $lines
}

proc schematic {cell} {
    global pitch_unit pitch_half row_cascode row_bottom

    set rule [string repeat = 72]
    set lines {{v {xschem version=3.4.5 file_version=1.2}} {G {}} {K {}} {V {}} {S {}} {E {}}}
    lappend lines "T {$rule\n[dict get $cell cell]    [dict get $cell title]\n$rule} -200 -420 0 0 0.4 0.4 {}"
    lappend lines "T {Written by mirror_schematics.tcl, not by hand.} -200 -330 0 0 0.25 0.25 {}"

    set index 0
    foreach port [dict get $cell ports] {
        lappend lines "C {iopin.sym} -200 [expr {-260 + 20 * $index}] 0 0 {name=p_$port lab=$port}"
        incr index
    }

    lassign [dict get $cell bottom] bottom_symbol bottom_width bottom_length
    lassign [dict get $cell cascode] cascode_symbol cascode_width cascode_length
    set rail [dict get $cell rail]
    set line [dict get $cell line]

    # In the Rc form the port drives the cascodes and the foot of RC drives
    # the bottom devices.
    set bottom_gate $line
    if {[dict exists $cell resistor]} {
        set bottom_gate BOTTOM_GATE
    }
    if {$rail eq "VDD"} {
        set y_bottom $row_cascode
        set y_cascode $row_bottom
    } else {
        set y_bottom $row_bottom
        set y_cascode $row_cascode
    }

    set unit_index 0
    foreach {unit drain} [dict get $cell units] {
        set half_index 0
        foreach half {A B} {
            set x [expr {200 + $unit_index * $pitch_unit + $half_index * $pitch_half}]
            set stack STACK_${unit}_$half
            if {[string match IN* $unit]} {
                set drain $bottom_gate
            }
            lappend lines {*}[device $bottom_symbol MB_${unit}_$half $x $y_bottom \
                $bottom_width $bottom_length [list D $stack G $bottom_gate S $rail B $rail]]
            lappend lines {*}[device $cascode_symbol MC_${unit}_$half $x $y_cascode \
                $cascode_width $cascode_length [list D $drain G $line S $stack B $rail]]
            lappend lines "T {[dict get $cell bottom_label]} [expr {$x - 60}] [expr {$y_bottom + 40}] 0 0 0.18 0.18 {}"
            lappend lines "T {[dict get $cell cascode_label]} [expr {$x - 60}] [expr {$y_cascode + 40}] 0 0 0.18 0.18 {}"
            incr half_index
        }
        set x [expr {200 + $unit_index * $pitch_unit}]
        lappend lines "T {$unit unit, halves A and B} [expr {$x - 20}] -120 0 0 0.3 0.3 {}"
        incr unit_index
    }

    if {[dict exists $cell resistor]} {
        lassign [dict get $cell resistor] resistor_width resistor_length
        set x [expr {200 - $pitch_half}]
        set y [expr {($row_cascode + $row_bottom) / 2}]
        lappend lines "C {sky130_fd_pr/res_high_po.sym} $x $y 0 0 {name=RC W=$resistor_width\
L=$resistor_length model=res_high_po spiceprefix=X mult=1}"
        lappend lines "C {lab_pin.sym} $x [expr {$y - 30}] 0 0 {name=l_RC_P lab=$line}"
        lappend lines "C {lab_pin.sym} $x [expr {$y + 30}] 0 0 {name=l_RC_M lab=$bottom_gate}"
        lappend lines "C {lab_pin.sym} [expr {$x - 20}] $y 0 0 {name=l_RC_B lab=$rail}"
        lappend lines "T {[dict get $cell resistor_label]} [expr {$x - 60}] [expr {$y + 40}] 0 0 0.18 0.18 {}"
    }

    set text_x [expr {200 + $unit_index * $pitch_unit}]
    lappend lines "T {[dict get $cell bottom_text]} $text_x [expr {$y_bottom - 30}] 0 0 0.25 0.25 {}"
    lappend lines "T {[dict get $cell cascode_text]} $text_x [expr {$y_cascode - 30}] 0 0 0.25 0.25 {}"

    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

foreach cell [list $nmirror $pmirror] {
    set channel [open [file join $folder [dict get $cell cell].sch] w]
    puts -nonewline $channel [schematic $cell]
    close $channel
}
