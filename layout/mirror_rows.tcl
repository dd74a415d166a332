# ============================================================================
# mirror_rows.tcl    Row placement and wiring of a cascode mirror
# ============================================================================

namespace eval rows {
    # Internal grid of 5 nm
    variable grid        200

    # Vertical plan, in grid units from the rail edge
    variable rail        120
    variable rail_clear  300
    variable stack_gap   280
    variable bar_offset  100
    variable bar_height   80
    variable track_width 100
    variable track_pitch 200
    variable track_clear 200
    variable column_gap  280
    variable tap_width    84
    variable tap_contact  34
    variable tap_li       66
    variable end_gap     300

    # Contact areas that Magic fills with cuts, one cut wide, and the cut
    # pitch along a contact of several cuts
    variable via1         64
    variable via2         76
    variable via3         64
    variable pitch_cut    {via1 64 via2 80 via3 84}

    # Source return: stacks of six cuts a layer into a metal4 strap, and the
    # rail fed from the strap at the row centre only
    variable stack_cuts    6
    variable stack_width  80
    variable centre_cuts   4

    # Rail-tied shields between the tracks, each tied to the strap at this many
    # places
    variable shield_vias   5

    # Tap straps in metal1 stop this far from a gate contact row
    variable tap_clear   240

    # N-well past the PMOS cascode diffusion
    variable well_margin 400

    # Resistor dummies, one each side, at this gap from the resistor
    variable resistor_gap 400

    # Gate contacts sit beside the device, clear of the strips, so that short
    # cascodes leave room for the drain line
    variable gate_reach   68

    variable sign 1
}

proc rows::um {value} {
    variable grid
    return [expr {int(round($value * $grid))}]
}

# ----------------------------------------------------------------------------
# Painting in row coordinates
# ----------------------------------------------------------------------------

# Row coordinate u grows away from the rail, so one plan serves the NMOS mirror
# (rail below) and the PMOS mirror (rail above).
proc rows::paint_rect {layer x1 u1 x2 u2} {
    variable sign
    set y1 [expr {$sign * $u1}]
    set y2 [expr {$sign * $u2}]
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# A contact of several cuts, the first centred on (x, u). It grows along the
# row axis u or across it along x, towards +1 or -1, or both ways for 0.
proc rows::contact {layer x u {axis u} {direction 0} {cuts 2}} {
    variable via1
    variable via2
    variable via3
    variable pitch_cut
    set size  [set $layer]
    set half  [expr {$size / 2}]
    set extra [expr {($cuts - 1) * [dict get $pitch_cut $layer]}]
    switch -- $direction {
        1       { set low [expr {-$half}]; set high [expr {$half + $extra}] }
        -1      { set low [expr {-$half - $extra}]; set high $half }
        default { set low [expr {-$half - $extra / 2}]; set high [expr {$half + $extra / 2}] }
    }
    if {$axis eq "u"} {
        paint_rect $layer [expr {$x - $half}] [expr {$u + $low}] [expr {$x + $half}] [expr {$u + $high}]
    } else {
        paint_rect $layer [expr {$x + $low}] [expr {$u - $half}] [expr {$x + $high}] [expr {$u + $half}]
    }
}

# ----------------------------------------------------------------------------
# Source return drop table
# ----------------------------------------------------------------------------

# Sheet and cut resistances, in ohms, from the extract section of the kit's
# Magic technology description (SkyWater SKY130: Open Source rules and DRC),
# whose first style holds the typical values.
proc rows::kit_resistances {} {
    set path [tech filename]
    if {![file readable $path]} {
        error "no technology file at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set start [string first "\nextract" $text]
    set wanted {metal4 {resist \(allm4\)/metal4} via1 {contact m2c} via2 {contact m3c} via3 {contact via3}}
    set values {}
    foreach {name pattern} $wanted {
        if {![regexp -start $start -line "^\\s*$pattern\\s+(\\d+)" $text -> milliohms]} {
            error "no resistance for $name in $path"
        }
        dict set values $name [expr {$milliohms / 1000.0}]
    }
    return $values
}

# Drop from each unit half's source to the star point at the row centre. The
# strap is taken as a sheet of its drawn width, so a half at distance d from
# the centre sees each half j of its side through min(d, dj).
proc rows::drop_table {stacks x_centre strap_width current folder} {
    variable stack_cuts
    variable via1
    variable via2
    variable via3
    variable pitch_cut
    set kit [kit_resistances]
    set strap_um [expr {$strap_width / 200.0}]

    set stack_ohms 0.0
    foreach layer {via1 via2 via3} {
        set length [expr {[set $layer] + ($stack_cuts - 1) * [dict get $pitch_cut $layer]}]
        set cuts [cut_count $layer $length]
        set stack_ohms [expr {$stack_ohms + [dict get $kit $layer] / $cuts}]
    }

    set channel [open [file join $folder drop.txt] w]
    puts $channel "# half  x_um  distance_um  drop_uV, at [format %g [expr {$current * 1e6}]] uA a half"
    puts "drop: metal4 [dict get $kit metal4] ohm/sq, strap [format %.2f $strap_um] um wide,\
stack [format %.3f $stack_ohms] ohm, from the Magic technology description of the kit"
    foreach stack $stacks {
        lassign $stack unit half x
        set distance [expr {abs($x - $x_centre) / 200.0}]
        set side [expr {$x < $x_centre}]
        set strap 0.0
        foreach other $stacks {
            set x_other [lindex $other 2]
            if {($x_other < $x_centre) != $side} {
                continue
            }
            set shared [expr {min($distance, abs($x_other - $x_centre) / 200.0)}]
            set strap [expr {$strap + $current * [dict get $kit metal4] * $shared / $strap_um}]
        }
        set drop [expr {1e6 * ($strap + $current * $stack_ohms)}]
        set line [format "%-9s %8.2f %8.2f %9.3f" ${unit}_$half [expr {$x / 200.0}] $distance $drop]
        puts $channel $line
        puts "drop: $line"
    }
    close $channel
}

# Cut count of a contact length, from the kit's squares rule
proc rows::cut_count {layer length} {
    set rule {via1 {55 150 170} via2 {40 200 200} via3 {60 200 200}}
    lassign [dict get $rule $layer] border size gap
    set nanometres [expr {$length * 5}]
    return [expr {int(($nanometres - 2 * $border + $gap) / ($size + $gap))}]
}

# Source stack contact, wider than one cut and stack_cuts long
proc rows::stack_contact {layer x u} {
    variable stack_cuts
    variable stack_width
    variable via1
    variable via2
    variable via3
    variable pitch_cut
    set length [expr {[set $layer] + ($stack_cuts - 1) * [dict get $pitch_cut $layer]}]
    paint_rect $layer [expr {$x - $stack_width / 2}] [expr {$u - $length / 2}] \
        [expr {$x + $stack_width / 2}] [expr {$u + $length / 2}]
    return $length
}

proc rows::wire {layer x u1 u2} {
    variable via1
    set half [expr {$via1 / 2}]
    paint_rect $layer [expr {$x - $half}] $u1 [expr {$x + $half}] $u2
}

proc rows::net_label {name layer x1 u1 x2 u2} {
    variable sign
    set y1 [expr {$sign * $u1}]
    set y2 [expr {$sign * $u2}]
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    label $name c $layer
}

proc rows::port_label {name layer x1 u1 x2 u2 index} {
    net_label $name $layer $x1 $u1 $x2 $u2
    port make $index
}

# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------

# Places one generator cell, deletes the probe instance and writes the cell
proc rows::generate {generator args} {
    set parent [cellname list self]
    set before [cellname list children $parent]
    box 0 0 0 0
    magic::gencell sky130::$generator probe {*}$args
    foreach child [cellname list children $parent] {
        if {$child ni $before} {
            set cell $child
        }
    }
    select cell probe
    delete
    select clear
    writeall force $cell
    return $cell
}

# Rectangles of a written cell as layer x1 u1 x2 u2, in row coordinates
proc rows::rectangles {cell folder} {
    variable sign
    set channel [open [file join $folder $cell.mag] r]
    set text [read $channel]
    close $channel
    set scale [expr {[regexp {magscale 1 2} $text] ? 1 : 2}]

    set layer ""
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            continue
        }
        set u1 [expr {min($sign * $y1, $sign * $y2) * $scale}]
        set u2 [expr {max($sign * $y1, $sign * $y2) * $scale}]
        lappend found [list $layer [expr {$x1 * $scale}] $u1 [expr {$x2 * $scale}] $u2]
    }
    return $found
}

# The generator's own cell is read back from its file, so that the strips and
# the gate contact are placed from the drawn geometry and not from rules.
proc rows::geometry {cell folder} {
    set metal {}
    foreach rectangle [rectangles $cell $folder] {
        lassign $rectangle layer x1 u1 x2 u2
        if {[regexp {^[np]mos} $layer]} {
            set device [list $x1 $u1 $x2 $u2]
        } elseif {$layer eq "metal1"} {
            lappend metal [list $x1 $u1 $x2 $u2]
        }
    }
    lassign $device cx1 cu1 cx2 cu2

    foreach part {left right gate} {
        set box($part) {}
    }
    foreach piece $metal {
        lassign $piece x1 u1 x2 u2
        set middle [expr {($x1 + $x2) / 2.0}]
        if {$middle < $cx1} {
            set part left
        } elseif {$middle > $cx2} {
            set part right
        } else {
            set part gate
        }
        if {$box($part) eq ""} {
            set box($part) $piece
        } else {
            lassign $box($part) a1 b1 a2 b2
            set box($part) [list [expr {min($a1, $x1)}] [expr {min($b1, $u1)}] \
                [expr {max($a2, $x2)}] [expr {max($b2, $u2)}]]
        }
    }
    return [dict create channel $device left $box(left) right $box(right) gate $box(gate)]
}

# One generator cell per device, with its gate contact on one side only
proc rows::device {model width length side folder} {
    variable sign
    set near [expr {$side eq "near"}]
    if {$sign > 0} {
        set bottom $near
    } else {
        set bottom [expr {!$near}]
    }
    set top [expr {!$bottom}]
    set cell [generate sky130_fd_pr__$model w $width l $length nf 1 guard 0 topc $top botc $bottom]
    return [list $cell [geometry $cell $folder]]
}

# The kit draws res_high_po in five widths only
proc rows::resistor {width length folder} {
    set name [string map {. p} [format %.2f $width]]
    if {$name ni {0p35 0p69 1p41 2p85 5p73}} {
        error "res_high_po has no drawn width of $width um"
    }
    set cell [generate sky130_fd_pr__res_high_po_$name l $length guard 0]
    set pads {}
    foreach rectangle [rectangles $cell $folder] {
        if {[lindex $rectangle 0] eq "metal1"} {
            lappend pads [lrange $rectangle 1 end]
        }
    }
    set low  [lindex [lsort -real -index 1 $pads] 0]
    set high [lindex [lsort -real -index 3 $pads] end]
    set xs {}
    foreach rectangle [rectangles $cell $folder] {
        if {[lindex $rectangle 0] ne "checkpaint"} {
            lappend xs [lindex $rectangle 1] [lindex $rectangle 3]
        }
    }
    set extent [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    return [list $cell $low $high $extent]
}

proc rows::place {cell x u} {
    variable sign
    box $x [expr {$sign * $u}] $x [expr {$sign * $u}]
    getcell $cell child 0 0
    select clear
}

# ----------------------------------------------------------------------------
# Mirror
# ----------------------------------------------------------------------------

proc rows::centre {piece axis} {
    lassign $piece x1 u1 x2 u2
    if {$axis eq "x"} {
        return [expr {($x1 + $x2) / 2}]
    }
    return [expr {($u1 + $u2) / 2}]
}

proc rows::draw {mirror folder} {
    variable sign
    variable rail
    variable rail_clear
    variable stack_gap
    variable bar_offset
    variable bar_height
    variable track_width
    variable track_pitch
    variable track_clear
    variable column_gap
    variable end_gap
    variable tap_width
    variable tap_contact
    variable tap_li
    variable gate_reach
    variable via1
    variable stack_cuts
    variable centre_cuts
    variable shield_vias
    variable tap_clear
    variable well_margin
    variable resistor_gap

    set cell_name [dict get $mirror cell]
    set rail_net  [dict get $mirror rail]
    set line      [dict get $mirror line]
    set sign      [expr {$rail_net eq "VSS" ? 1 : -1}]
    set well      [expr {$sign > 0 ? "psubdiff" : "nsubdiff"}]
    set well_contact [expr {$sign > 0 ? "psubdiffcont" : "nsubdiffcont"}]

    # Start from an empty folder, because the generator reuses cells it finds
    file delete -force $folder
    file mkdir $folder
    cd $folder
    load $cell_name -silent
    snap internal

    # Devices
    lassign [dict get $mirror bottom]  model_bottom  width_bottom  length_bottom
    lassign [dict get $mirror cascode] model_cascode width_cascode length_cascode
    lassign [device $model_bottom  $width_bottom  $length_bottom  near $folder] cell_bottom  bottom
    lassign [device $model_cascode $width_cascode $length_cascode far  $folder] cell_cascode cascode

    # Columns in common-centroid order, with a dummy at each end
    # With a resistor the input unit drains into the bottom gate line, and the
    # port drives the cascodes from the resistor's top.
    set split     [dict exists $mirror resistor]
    set foot_net  [expr {$split ? "BOTTOM_GATE" : $line}]
    set halves {}
    set drains {}
    foreach {unit drain} [dict get $mirror units] {
        if {[string match IN* $unit]} {
            set drain $foot_net
        }
        lappend halves [list $unit A $drain]
        if {$drain ni $drains} {
            lappend drains $drain
        }
    }
    set order [list dummy {*}$halves {*}[lreverse [lmap half $halves {lreplace $half 1 1 B}]] dummy]

    set extent 0
    foreach geometry [list $bottom $cascode] {
        lassign [dict get $geometry left]  lx1
        lassign [dict get $geometry right] - - rx2
        set extent [expr {max($extent, $rx2 - $lx1)}]
    }
    set pitch [expr {$extent + $column_gap}]
    set columns [llength $order]
    set x_first [expr {$end_gap + $pitch / 2}]
    set x_last  [expr {$x_first + ($columns - 1) * $pitch}]
    set width   [expr {$x_last + $pitch / 2 + $end_gap}]
    if {$split} {
        lassign [dict get $mirror resistor] resistor_width resistor_length
        lassign [resistor $resistor_width $resistor_length $folder] cell_resistor pad_low pad_high \
            resistor_extent
        lassign $resistor_extent resistor_x1 resistor_x2
        set resistor_pitch [expr {$resistor_x2 - $resistor_x1 + $resistor_gap}]
        set x_resistor [expr {$width - $resistor_x1 + $resistor_pitch}]
        set x_dummies [list [expr {$x_resistor - $resistor_pitch}] [expr {$x_resistor + $resistor_pitch}]]
        set width [expr {$x_resistor + $resistor_pitch + $resistor_x2 + $end_gap}]
    }

    # Vertical plan
    set gate_bottom [dict get $bottom gate]
    set u_bottom    [expr {$rail + $rail_clear - [lindex $gate_bottom 1]}]
    set u_gate_b    [expr {$u_bottom + [centre $gate_bottom u]}]
    set top_bottom  [expr {$u_bottom + [lindex [dict get $bottom channel] 3]}]
    set u_cascode   [expr {$top_bottom + $stack_gap - [lindex [dict get $cascode channel] 1]}]
    set u_bar       [expr {$top_bottom + $bar_offset}]
    set gate_cascode [dict get $cascode gate]
    set u_gate_c    [expr {$u_cascode + [centre $gate_cascode u]}]
    set u_tracks    [expr {$u_cascode + [lindex $gate_cascode 3] + $track_clear}]
    set half_track  [expr {$track_width / 2}]
    # A rail-tied shield follows every track but the last, so no output track
    # lies beside the bottom gate line's track or another output's track.
    set index 0
    set u_shields {}
    foreach drain $drains {
        set track($drain) [expr {$u_tracks + $index * $track_pitch + $half_track}]
        incr index
        if {$drain ne [lindex $drains end]} {
            lappend u_shields [expr {$u_tracks + $index * $track_pitch + $half_track}]
            incr index
        }
    }
    set u_top [expr {$u_tracks + $index * $track_pitch}]
    set x_centre [expr {($x_first + $x_last) / 2}]

    # Rail with its substrate or well tap
    paint_rect $well   0 0 $width $rail
    paint_rect metal1  0 0 $width $rail
    paint_rect metal2  0 0 $width $rail
    paint_rect $well_contact 40 30 [expr {$width - 40}] 90
    paint_rect locali  20 14 [expr {$width - 20}] 106
    paint_rect viali   40 30 [expr {$width - 40}] 90
    paint_rect via1    40 30 [expr {$width - 40}] 90

    # Tap columns between the units hold every device within the latch-up
    # distance of a tap, however wide the cascodes grow.
    set u_far [expr {$u_cascode + [lindex [dict get $cascode channel] 3]}]
    for {set i 0} {$i <= $columns} {incr i} {
        set x [expr {$x_first + $i * $pitch - $pitch / 2}]
        paint_rect $well [expr {$x - $tap_width / 2}] 0 [expr {$x + $tap_width / 2}] $u_far
        paint_rect $well_contact [expr {$x - $tap_contact / 2}] $rail \
            [expr {$x + $tap_contact / 2}] [expr {$u_far - 30}]
        paint_rect locali [expr {$x - $tap_li / 2}] 14 [expr {$x + $tap_li / 2}] [expr {$u_far - 14}]

        # Metal1 strap over the tap, broken at the gate contact rows
        set pieces [list 0 [expr {$u_gate_b - $tap_clear}] \
            [expr {$u_gate_b + $tap_clear}] [expr {$u_gate_c - $tap_clear}] \
            [expr {$u_gate_c + $tap_clear}] [expr {$u_far - 30}]]
        foreach {low high} $pieces {
            if {$high - $low < 200} {
                continue
            }
            paint_rect metal1 [expr {$x - $tap_li / 2}] $low [expr {$x + $tap_li / 2}] $high
            paint_rect viali [expr {$x - $tap_contact / 2}] [expr {max($low, $rail) + 40}] \
                [expr {$x + $tap_contact / 2}] [expr {$high - 40}]
        }
    }
    if {$sign < 0} {
        paint_rect nwell -60 -60 [expr {$width + 60}] [expr {$u_far + $well_margin}]
    }

    # Units
    set u_stack [expr {$u_bottom + [centre [dict get $bottom channel] u]}]
    set stacks {}
    set spans {}
    set index 0
    foreach column $order {
        lassign $column unit half drain
        set x [expr {$x_first + $index * $pitch}]
        incr index
        place $cell_bottom  $x $u_bottom
        place $cell_cascode $x $u_cascode

        set bottom_left   [lmap v [dict get $bottom left] i {1 0 1 0} {expr {$i ? $v + $x : $v + $u_bottom}}]
        set bottom_right  [lmap v [dict get $bottom right] i {1 0 1 0} {expr {$i ? $v + $x : $v + $u_bottom}}]
        set cascode_left  [lmap v [dict get $cascode left] i {1 0 1 0} {expr {$i ? $v + $x : $v + $u_cascode}}]
        set cascode_right [lmap v [dict get $cascode right] i {1 0 1 0} {expr {$i ? $v + $x : $v + $u_cascode}}]
        set x_source [centre $bottom_left x]
        set x_stack  [centre $bottom_right x]
        set x_tail   [centre $cascode_left x]
        set x_drain  [centre $cascode_right x]
        set u_source [expr {[lindex $bottom_left 1] + $via1 / 2}]
        set u_drain  [expr {[lindex $cascode_right 3] - $via1 / 2}]

        # Gate strips drawn out to their contacts
        set x_gate_b [expr {[lindex $bottom_right 2] + $gate_reach}]
        set x_gate_c [expr {[lindex $cascode_left 0] - $gate_reach}]
        set gate_b [dict get $bottom gate]
        set gate_c [dict get $cascode gate]
        paint_rect metal1 [expr {$x + [lindex $gate_b 0]}] [expr {$u_bottom + [lindex $gate_b 1]}] \
            [expr {$x_gate_b + $via1 / 2}] [expr {$u_bottom + [lindex $gate_b 3]}]
        paint_rect metal1 [expr {$x_gate_c - $via1 / 2}] [expr {$u_cascode + [lindex $gate_c 1]}] \
            [expr {$x + [lindex $gate_c 2]}] [expr {$u_cascode + [lindex $gate_c 3]}]

        # Bottom source: a dummy's to the rail, a unit's through its stack to
        # the strap
        if {$unit eq "dummy"} {
            contact via1 $x_source $u_source u 1 1
            wire metal2 $x_source [expr {$rail / 2}] $u_source
        } else {
            foreach layer {via1 via2 via3} {
                stack_contact $layer $x_source $u_stack
            }
            lappend stacks [list $unit $half $x_source]
        }

        # Stack node between the rows
        set bar_left  [expr {min([lindex $cascode_left 0], [lindex $bottom_left 0])}]
        set bar_right [expr {max([lindex $cascode_right 2], [lindex $bottom_right 2])}]
        if {$unit ne "dummy"} {
            set bar_left  [lindex $cascode_left 0]
            set bar_right [lindex $bottom_right 2]
        }
        paint_rect metal1 $bar_left $u_bar $bar_right [expr {$u_bar + $bar_height}]
        if {$unit ne "dummy"} {
            # Stack nodes carry their schematic names, for probes and the order check
            net_label STACK_${unit}_$half metal1 $bar_left $u_bar $bar_right [expr {$u_bar + $bar_height}]
        }
        wire metal1 $x_stack [lindex $bottom_right 3] [expr {$u_bar + $bar_height}]
        wire metal1 $x_tail $u_bar [lindex $cascode_left 1]

        if {$unit eq "dummy"} {
            # Every terminal of a dummy on the rail
            wire metal1 $x_source [lindex $bottom_left 3] [expr {$u_bar + $bar_height}]
            wire metal1 $x_drain $u_bar [lindex $cascode_right 1]
            contact via1 $x_gate_b $u_gate_b u 0 1
            wire metal2 $x_gate_b [expr {$rail / 2}] $u_gate_b
            contact via1 $x_gate_c $u_gate_c u 0 1
            contact via1 $x_drain $u_drain u 0 1
            paint_rect metal2 [expr {$x_gate_c - $via1 / 2}] [expr {$u_drain - $via1 / 2}] \
                [expr {$x_drain + $via1 / 2}] [expr {$u_gate_c + $via1 / 2}]
            continue
        }

        # Gates onto their lines
        contact via1 $x_gate_b $u_gate_b u -1
        contact via2 $x_gate_b $u_gate_b u -1
        contact via1 $x_gate_c $u_gate_c u 1
        contact via2 $x_gate_c $u_gate_c u 1

        # Cascode drain onto its track
        contact via1 $x_drain $u_drain u -1
        wire metal2 $x_drain $u_drain $track($drain)
        contact via2 $x_drain $track($drain) x 0
        dict lappend spans $drain $x_drain
    }

    # Gate lines and output tracks
    set x_end [expr {$end_gap / 2}]
    paint_rect metal3 $x_end [expr {$u_gate_b - $half_track}] $x_last [expr {$u_gate_b + $half_track}]
    paint_rect metal3 $x_end [expr {$u_gate_c - $half_track}] $x_last [expr {$u_gate_c + $half_track}]
    foreach drain $drains {
        set xs [dict get $spans $drain]
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        if {$drain eq $foot_net} {
            set x1 $x_end
        }
        paint_rect metal3 $x1 [expr {$track($drain) - $half_track}] $x2 [expr {$track($drain) + $half_track}]
    }

    # Shield tracks, tied to the strap
    foreach u_shield $u_shields {
        paint_rect metal3 $x_end [expr {$u_shield - $half_track}] [expr {$x_last + 200}] \
            [expr {$u_shield + $half_track}]
        for {set i 0} {$i < $shield_vias} {incr i} {
            set x [expr {$x_first + $i * ($x_last - $x_first) / ($shield_vias - 1)}]
            contact via3 $x $u_shield x 0
        }
    }

    # Source return: metal4 strap over the rows, fed to the rail by one stack
    # at the centre of the source stacks, which every half draws at the same
    # offset from its column
    set x_star [expr {$x_centre + [lindex $stacks 0 2] - $x_first - $pitch}]
    set x_strap1   [expr {$x_first - $pitch / 2}]
    set x_strap2   [expr {$x_last + $pitch / 2}]
    set u_strap1   [expr {$u_bottom + [lindex [dict get $bottom channel] 1]}]
    set u_strap2   $u_top
    paint_rect metal4 $x_strap1 $u_strap1 $x_strap2 $u_strap2
    paint_rect metal4 [expr {$x_star - 200}] 0 [expr {$x_star + 200}] $u_strap1
    contact via2 $x_star [expr {$rail / 2}] x 0 $centre_cuts
    contact via3 $x_star [expr {$rail / 2}] x 0 $centre_cuts

    # Input unit drain and bottom gate line joined at the left end, and the
    # cascode gate line too where there is no resistor
    wire metal2 $x_end $u_gate_b $track($foot_net)
    contact via2 $x_end $u_gate_b x 1
    contact via2 $x_end $track($foot_net) x 1
    if {!$split} {
        contact via2 $x_end $u_gate_c x 1
    }

    # Resistor between the two gate lines at the right end
    if {$split} {
        set u_resistor [expr {$u_gate_b + $rail_clear - [lindex $pad_low 1]}]
        place $cell_resistor $x_resistor $u_resistor
        set u_low  [expr {$u_resistor + [centre $pad_low u]}]
        set u_high [expr {$u_resistor + [centre $pad_high u]}]
        if {$u_high > $u_gate_c - $rail_clear} {
            error "resistor is longer than the mirror rows"
        }
        paint_rect metal3 $x_last [expr {$u_gate_b - $half_track}] $x_resistor [expr {$u_gate_b + $half_track}]
        paint_rect metal3 $x_last [expr {$u_gate_c - $half_track}] $x_resistor [expr {$u_gate_c + $half_track}]
        contact via1 $x_resistor $u_low x 0
        wire metal2 $x_resistor $u_gate_b $u_low
        contact via2 $x_resistor $u_gate_b x -1
        contact via1 $x_resistor $u_high x 0
        wire metal2 $x_resistor $u_high $u_gate_c
        contact via2 $x_resistor $u_gate_c x -1

        # Dummy segments with both ends on the rail
        foreach x $x_dummies {
            place $cell_resistor $x $u_resistor
            contact via1 $x $u_low x 0
            contact via1 $x $u_high x 0
            wire metal2 $x [expr {$rail / 2}] $u_high
        }
    }

    # Ports, the rail fed from the row centre
    set ports [dict get $mirror ports]
    port_label $rail_net metal4 [expr {$x_star - 100}] 0 [expr {$x_star + 100}] $rail \
        [expr {[lsearch $ports $rail_net] + 1}]
    port_label $line metal3 $x_end [expr {$u_gate_c - $half_track}] [expr {$x_end + 200}] \
        [expr {$u_gate_c + $half_track}] [expr {[lsearch $ports $line] + 1}]
    foreach drain $drains {
        if {$drain eq $foot_net} {
            continue
        }
        set x1 [tcl::mathfunc::min {*}[dict get $spans $drain]]
        port_label $drain metal3 $x1 [expr {$track($drain) - $half_track}] [expr {$x1 + 200}] \
            [expr {$track($drain) + $half_track}] [expr {[lsearch $ports $drain] + 1}]
    }

    # Column order as drawn
    set channel [open [file join $folder order.txt] w]
    puts $channel "# column  x_um  unit  half  drain"
    set index 0
    foreach column $order {
        lassign $column unit half drain
        if {$unit eq "dummy"} {
            set half -
            set drain $rail_net
        }
        puts $channel [format "%2d %8.2f %-6s %s %s" $index [expr {($x_first + $index * $pitch) / 200.0}] \
            $unit $half $drain]
        incr index
    }
    close $channel

    drop_table $stacks $x_star [expr {$u_strap2 - $u_strap1}] 25e-6 $folder

    select top cell
    writeall force
    gds write $cell_name.gds

    # Flat extraction, whose device positions the order check reads back
    flatten ${cell_name}_flat
    load ${cell_name}_flat
    extract no all
    extract all
    load $cell_name
    return $cell_name
}
