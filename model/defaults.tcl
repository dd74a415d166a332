# ============================================================================
# defaults.tcl    Model parameter defaults from the tt card
# ============================================================================

namespace eval defaults {}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

# Parameters of a card written by the model bench, one "+ name = value" line
# each after its .model line
proc defaults::read_card {path} {
    if {![file readable $path]} {
        error "no card at $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel

    set parameters [dict create]
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^\s*\.model\s+\S+\s+pintail_bias\s*$} $line]} {
            set inside 1
            continue
        }
        if {!$inside || [regexp {^\s*(\*.*)?$} $line]} {
            continue
        }
        if {![regexp {^\+\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "$path: line $number is not a parameter: $line"
        }
        if {![string is double -strict $value]} {
            error "$path: line $number, $name is not a number: $value"
        }
        if {[dict exists $parameters $name]} {
            error "$path: $name appears twice"
        }
        dict set parameters $name $value
    }
    if {!$inside} {
        error "$path: no .model line of pintail_bias"
    }
    if {[dict size $parameters] == 0} {
        error "$path: no parameters"
    }
    return $parameters
}

# Defaults of every real parameter of the module text
proc defaults::read_module {text} {
    set parameters [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*parameter\s+real\s+([a-z_0-9]+)\s*=\s*([^\s;]+)} $line -> name value]} {
            dict set parameters $name $value
        }
    }
    if {[dict size $parameters] == 0} {
        error "module holds no real parameter"
    }
    return $parameters
}

# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

# The module text with each card parameter's default set to the card's value,
# in the column that the module uses. A card parameter that the module does
# not declare is an error.
proc defaults::write_module {text card} {
    set declared [read_module $text]
    dict for {name value} $card {
        if {![dict exists $declared $name]} {
            error "card parameter $name is not a parameter of the module"
        }
    }
    set lines {}
    foreach line [split $text "\n"] {
        if {[regexp {^(\s*parameter\s+real\s+)([a-z_0-9]+)(\s*=\s*)([^\s;]+)(\s*)(from[^;]*)?;(.*)$} \
                $line -> head name equals value space range tail]
                && [dict exists $card $name]} {
            set value [dict get $card $name]
            if {$range ne ""} {
                set line [format "%s%s%s%-17s %s;%s" $head $name $equals $value $range $tail]
            } else {
                set line "$head$name$equals$value;$tail"
            }
        }
        lappend lines $line
    }
    return [join $lines "\n"]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh model/defaults.tcl CARD MODULE"
        exit 1
    }
    lassign $argv card_path module_path
    if {[catch {
        set channel [open $module_path r]
        set text [read $channel]
        close $channel
        set text [defaults::write_module $text [defaults::read_card $card_path]]
        set channel [open $module_path w]
        puts -nonewline $channel $text
        close $channel
    } message]} {
        puts stderr "defaults: $message"
        exit 1
    }
}
