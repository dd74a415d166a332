# ============================================================================
# loop_gain.tcl    Core loop gain from a broken loop
# ============================================================================

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval loop_gain {
    variable here [file dirname [file normalize [info script]]]

    # Break elements
    variable break_inductor  1e9
    variable break_capacitor 1

    # Devices whose drains close the loop on NG
    variable cell            pb_core
    variable return_pattern  {XMP2*}
    variable return_net      NG
}

proc loop_gain::say {name value} {
    puts [format "%s = %.6g" $name $value]
}

# ----------------------------------------------------------------------------
# Broken core
# ----------------------------------------------------------------------------

# MP2's drains move to NG_RETURN, which a large inductor ties to NG at DC and
# a large capacitor grounds for signals. A test current enters NG, and the
# current that MP2 returns through the capacitor is the loop gain. MP2's
# output resistance then loads the capacitor, not NG, which moves the figure
# by about gds2 / gm1, well under 1%.
proc loop_gain::open_core {text} {
    variable break_inductor
    variable break_capacitor
    variable cell
    variable return_pattern
    variable return_net

    # Continuation lines are joined first, so that one line is one device.
    regsub -all {\n\+} $text " " text

    set lines {}
    set inside 0
    set found 0
    set moved 0
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            incr found
        } elseif {$inside && $first eq ".ends"} {
            if {$moved == 0} {
                error "no $return_pattern device in $cell"
            }
            lappend lines "* loop break, written by the loop-gain bench"
            lappend lines "lbreak   NG_RETURN  $return_net  $break_inductor"
            lappend lines "vreturn  NG_RETURN  RETURN_AC  0"
            lappend lines "cbreak   RETURN_AC  VSS  $break_capacitor"
            lappend lines "iinject  VSS  $return_net  dc 0 ac 1"
            set inside 0
        } elseif {$inside && [string match -nocase $return_pattern [lindex $words 0]]} {
            if {[lindex $words 1] ne $return_net} {
                error "[lindex $words 0] has its drain on [lindex $words 1], not $return_net"
            }
            set line [join [lreplace $words 1 1 NG_RETURN] " "]
            incr moved
        }
        lappend lines $line
    }
    if {$found != 1} {
        error "$cell is defined $found times in the netlist"
    }
    if {$inside} {
        error "$cell has no .ends"
    }
    return [join $lines "\n"]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# The value at low frequency keeps its sign, because the beta multiplier's
# loop is positive and a negative figure means a wrong probe.
proc loop_gain::values {table} {
    set frequency [measure::column $table frequency]
    set real      [measure::column $table gain_real]
    set imaginary [measure::column $table gain_imag]
    set master    [measure::column $table master_op]

    set magnitudes {}
    foreach re $real im $imaginary {
        lappend magnitudes [expr {hypot($re, $im)}]
    }
    set peak [measure::largest $magnitudes]
    if {[lindex $master 0] <= 0} {
        error "master current is not positive"
    }
    return [dict create \
        dc        [lindex $real 0] \
        peak      $peak \
        peak_hz   [lindex $frequency [lsearch -exact $magnitudes $peak]] \
        master_ua [expr {1e6 * [lindex $master 0]}]]
}

proc loop_gain::figures {table} {
    set values [values $table]
    say loop_gain_dc      [dict get $values dc]
    say loop_gain_peak    [dict get $values peak]
    say loop_peak_hz      [dict get $values peak_hz]
    say imaster_ua        [dict get $values master_ua]
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

proc loop_gain::main {} {
    variable here

    set folder [measure::environment SIGNOFF_DIR]

    set channel [open [measure::environment SIGNOFF_NETLIST] r]
    set netlist [read $channel]
    close $channel
    measure::write_file [file join $folder cells_open.spice] "[open_core $netlist]\n"

    measure::write_setup $folder "loop-gain bench" [file join $folder cells_open.spice]

    file copy -force [file join $here loop_gain.spice] [file join $folder loop_gain.spice]
    if {[catch {exec sh -c "cd '$folder' && ngspice -b loop_gain.spice > loop_gain.log 2>&1"} message]} {
        error "ngspice failed on loop_gain.spice, see [file join $folder loop_gain.log]: $message"
    }
    figures [measure::read_table [file join $folder loop_gain.dat] frequency]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {loop_gain::main} message]} {
        puts stderr "loop gain: $message"
        exit 1
    }
}
