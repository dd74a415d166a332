# ============================================================================
# results.tcl    Copies the sign-off results tables into the README
# ============================================================================

proc read_text {path} {
    if {![file readable $path]} {
        error "no file at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Table with a source column
# ----------------------------------------------------------------------------

proc with_source {path source} {
    set table [string trim [read_text $path]]
    if {![string match "| Row |*" $table]} {
        error "$path does not start with the results table"
    }
    set lines [split $table "\n"]
    if {[llength $lines] < 3} {
        error "$path holds no row"
    }
    set out [list "[lindex $lines 0] Source |" "[lindex $lines 1]---|"]
    foreach line [lrange $lines 2 end] {
        if {![string match "|*|" $line]} {
            error "$path has an unparsed line: $line"
        }
        lappend out "$line $source |"
    }
    return [join $out "\n"]
}

# ----------------------------------------------------------------------------
# README block
# ----------------------------------------------------------------------------

proc main {readme_path macro_table args} {
    set readme [read_text $readme_path]
    set begin "<!-- results begin -->"
    set end   "<!-- results end -->"
    set first [string first $begin $readme]
    set last  [string first $end $readme]
    if {$first < 0 || $last < $first} {
        error "$readme_path has no results markers"
    }

    set stamp [clock format [file mtime $macro_table] -format "%Y-%m-%d" -gmt 1]
    set block "$begin\nThe table below, copied here by `make readme`, is the results table of the whole `signoff run\
signoff/pintail_bias.toml` of $stamp, made by `make test`. In every bench pb_nmirror and pb_pmirror are simulated from\
their extracted layouts (capacitance only) and the other cells from their schematic netlists.\
The status column is the sign-off's own wording, which says on the schematic wherever any cell of\
the run is a schematic, and the source column names the view of each cell.\n\n"
    append block [with_source $macro_table "extracted mirrors, schematic core, start-up, clamp and READY"]
    append block "\n"

    foreach table $args {
        set cell [file tail [file dirname [file dirname $table]]]
        append block "\nThe next table comes from the run of `signoff/$cell.toml` in the same `make test`,\
on the extracted layout of $cell alone.\n\n"
        append block [with_source $table "extracted layout"]
        append block "\n"
    }

    set updated "[string range $readme 0 [expr {$first - 1}]]$block[string range $readme $last end]"
    set channel [open $readme_path w]
    puts -nonewline $channel $updated
    close $channel
}

if {[llength $argv] < 2} {
    puts stderr "usage: results.tcl README MACRO_TABLE ?CELL_TABLE ...?"
    exit 1
}
if {[catch {main {*}$argv} message]} {
    puts stderr "results: $message"
    exit 1
}
