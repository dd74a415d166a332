# ============================================================================
# results.tcl    Copies the sign-off results table into the README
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

proc main {table_path readme_path} {
    set table [string trim [read_text $table_path]]
    if {![string match "| Row |*" $table]} {
        error "$table_path does not start with the results table"
    }
    set readme [read_text $readme_path]
    set begin "<!-- results begin -->"
    set end   "<!-- results end -->"
    set first [string first $begin $readme]
    set last  [string first $end $readme]
    if {$first < 0 || $last < $first} {
        error "$readme_path has no results markers"
    }

    set stamp [clock format [file mtime $table_path] -format "%Y-%m-%d" -gmt 1]
    set block "$begin\nThe table below, copied here by `make readme`, is the results table of the whole `signoff run\
signoff/pintail_bias.toml` of $stamp. pb_nmirror and pb_pmirror are simulated from their extracted\
layouts (capacitance only) and the other cells from their schematic netlists.\n\n$table\n"
    set updated "[string range $readme 0 [expr {$first - 1}]]$block[string range $readme $last end]"

    set channel [open $readme_path w]
    puts -nonewline $channel $updated
    close $channel
}

if {[llength $argv] != 2} {
    puts stderr "usage: results.tcl TABLE README"
    exit 1
}
if {[catch {main {*}$argv} message]} {
    puts stderr "results: $message"
    exit 1
}
