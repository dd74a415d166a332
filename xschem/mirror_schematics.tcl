# ============================================================================
# mirror_schematics.tcl    Writes the pb_nmirror and pb_pmirror schematics
# ============================================================================

set folder [file dirname [file normalize [info script]]]
if {[llength $argv] > 0} {
    set folder [lindex $argv 0]
    file mkdir $folder
}

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

set nmirror {
    cell          pb_nmirror
    title         {NMOS self-biased wide-swing cascode mirror}
    rail          VSS
    line          NBIAS
    ports         {VSS NBIAS ISNK0 ISNK1 ISNK2 ISNK3 MONN}
    units         {IN NBIAS OUT0 ISNK0 OUT1 ISNK1 OUT2 ISNK2 OUT3 ISNK3 MON MONN}
    bottom        {nfet_01v8 2.5 10}
    cascode       {nfet_01v8_lvt 6 1.5}
    wire          3
    bottom_label  "MB half, 25 um2\nsets the pair sigma"
    cascode_label "MC half, W/L 4\nsets VDS,B"
    bottom_text   "MB half 2.5/10, 50 um2 a unit.\nVDSsat 0.22 V at slow -40 C leaves 0.14 V for MC.\nSink sigma 0.5% to 0.7% at slow -40 C."
    cascode_text  "MC half 6/1.5, lvt.\nW/L 4 sets VDS,B 1.18 VDSsat,B cold.\nL 1.5 for 31 Mohm a unit at 0.4 V."
    wire_text     "Wire load of NBIAS, about 20 fF\nfor 150 um of gate line."
}

set pmirror {
    cell          pb_pmirror
    title         {PMOS self-biased wide-swing cascode mirror}
    rail          VDD
    line          PBIAS
    ports         {VDD PBIAS ISRC0 ISRC1 ISRC2 ISRC3 MONP}
    units         {IN PBIAS OUT0 ISRC0 OUT1 ISRC1 OUT2 ISRC2 OUT3 ISRC3 MON MONP}
    bottom        {pfet_01v8_lvt 5.8 7.3}
    cascode       {pfet_01v8_lvt 40 2}
    wire          4
    bottom_label  "MB half, 42 um2\nsets the pair sigma"
    cascode_label "MC half, W/L 20\nsets VSD,B"
    bottom_text   "MB half 5.8/7.3, 85 um2 a unit.\nArea holds PBIAS near 4.2 pF, W/L 0.8 holds\nPBIAS at 0.57 V for MN3 at slow 125 C."
    cascode_text  "MC half 40/2, body at VDD.\nW/L 20 over MB 0.8 sets VSD,B 0.95 VSDsat,B cold.\nL 2 keeps the source change near 0.8%."
    wire_text     "Wire load of PBIAS, about 35 fF\nfor 250 um of gate line."
}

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
            lappend lines {*}[device $bottom_symbol MB_${unit}_$half $x $y_bottom \
                $bottom_width $bottom_length [list D $stack G $line S $rail B $rail]]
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

    set text_x [expr {200 + $unit_index * $pitch_unit}]
    lappend lines "T {[dict get $cell bottom_text]} $text_x [expr {$y_bottom - 30}] 0 0 0.25 0.25 {}"
    lappend lines "T {[dict get $cell cascode_text]} $text_x [expr {$y_cascode - 30}] 0 0 0.25 0.25 {}"

    set side [dict get $cell wire]
    lappend lines "C {sky130_fd_pr/cap_mim_m3_1.sym} 200 420 0 0 {name=C_WIRE model=cap_mim_m3_1 W=$side L=$side MF=1 spiceprefix=X}"
    lappend lines "C {lab_pin.sym} 200 390 0 0 {name=l_C_WIRE_c0 lab=$line}"
    lappend lines "C {lab_pin.sym} 200 450 0 0 {name=l_C_WIRE_c1 lab=$rail}"
    lappend lines "T {[dict get $cell wire_text]} 240 400 0 0 0.25 0.25 {}"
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
