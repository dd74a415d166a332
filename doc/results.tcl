# ============================================================================
# results.tcl    Copies the sign-off results into README and datasheet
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
# Sign-off table
# ----------------------------------------------------------------------------

# Rows of a table.md, each a list of its cells
proc table_rows {path} {
    set table [string trim [read_text $path]]
    if {![string match "| Row |*" $table]} {
        error "$path does not start with the results table"
    }
    set lines [split $table "\n"]
    if {[llength $lines] < 3} {
        error "$path holds no row"
    }
    set width [llength [cells [lindex $lines 0]]]
    set rows {}
    foreach line [lrange $lines 2 end] {
        if {![string match "|*|" $line]} {
            error "$path has an unparsed line: $line"
        }
        set row [cells $line]
        if {[llength $row] != $width} {
            error "$path has a row of [llength $row] cells, header has $width: $line"
        }
        lappend rows $row
    }
    return $rows
}

proc cells {line} {
    set out {}
    foreach cell [lrange [split $line "|"] 1 end-1] {
        lappend out [string trim $cell]
    }
    return $out
}

# The model rows judge the Verilog-A model, gm*R comes from the core fitted
# into it, and the return drops from the drawn geometry, so their source
# differs from the macro's.
proc source_of {row default} {
    if {[string match "Model against*" $row]} {
        return "Verilog-A model fitted at the corner, against $default"
    }
    if {[string match "Model *" $row]} {
        return "Verilog-A model fitted at the corner from $default"
    }
    if {[string match "Largest difference of the source drops*" $row]} {
        return "drawn layout, its widths and the kit's sheet and cut resistances"
    }
    if {[string match "*gm\\*R*" $row]} {
        return "schematic core, fitted into the Verilog-A model"
    }
    return $default
}

# ----------------------------------------------------------------------------
# README, Markdown
# ----------------------------------------------------------------------------

proc markdown_table {path default} {
    set out [list "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |" \
                  "|---|---|---|---|---|---|---|---|---|"]
    foreach row [table_rows $path] {
        lappend out "| [join $row { | }] | [source_of [lindex $row 0] $default] |"
    }
    return [join $out "\n"]
}

proc readme_block {macro_table stamp cell_tables} {
    set default "extracted mirrors, schematic core, start-up, clamp and READY"
    set block "The table below, copied here by `make readme`, is the results table of the whole `signoff run\
signoff/pintail_bias.toml` of $stamp, made by `make test`. In every bench pb_nmirror and pb_pmirror are simulated from\
their extracted layouts (capacitance only) and the other cells from their schematic netlists.\
The status column is the sign-off's own wording, which says on the schematic wherever any cell of\
the run is a schematic, and the source column names the view of each cell.\n\n"
    append block [markdown_table $macro_table $default] "\n"

    foreach table $cell_tables {
        set cell [file tail [file dirname [file dirname $table]]]
        append block "\nThe next table comes from the run of `signoff/$cell.toml` in the same `make test`,\
on the extracted layout of $cell alone.\n\n"
        append block [markdown_table $table "extracted layout"] "\n"
    }
    return $block
}

# ----------------------------------------------------------------------------
# Datasheet, reStructuredText
# ----------------------------------------------------------------------------

proc datasheet_block {macro_table stamp} {
    set default "extracted mirrors, schematic other cells"
    set lines [list \
        "The table below is copied by ``make readme`` from the results table of the whole" \
        "``signoff run signoff/pintail_bias.toml`` of $stamp, made by ``make test``. Each row gives" \
        "its limit, its worst figure over the corners and temperatures that it is judged at, where" \
        "that worst lies, the sign-off's status and the source of the figure." \
        "" \
        ".. list-table::" \
        "   :header-rows: 1" \
        "   :widths: 34 12 12 16 12 14" \
        "" \
        "   * - Row" \
        "     - Limit" \
        "     - Worst" \
        "     - Where" \
        "     - Status" \
        "     - Source"]
    foreach row [table_rows $macro_table] {
        lassign $row name limit worst unit where least greatest status
        if {$worst eq ""} {
            set figure "none"
        } else {
            set figure "$worst $unit"
        }
        if {$limit ne ""} {
            set limit "$limit $unit"
        }
        if {$where eq ""} {
            set where "none"
        }
        lappend lines "   * - $name" "     - $limit" "     - $figure" "     - $where" \
            "     - $status" "     - [source_of $name $default]"
    }
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Marked block replacement
# ----------------------------------------------------------------------------

proc replace_block {path begin end block} {
    set text [read_text $path]
    set first [string first $begin $text]
    set last  [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "$path has no markers $begin and $end"
    }
    set head [string range $text 0 [expr {$first + [string length $begin] - 1}]]
    set updated "$head\n$block[string range $text $last end]"
    set channel [open $path w]
    puts -nonewline $channel $updated
    close $channel
}

proc main {readme datasheet macro_table args} {
    set stamp [clock format [file mtime $macro_table] -format "%Y-%m-%d" -gmt 1]
    replace_block $readme "<!-- results begin -->" "<!-- results end -->" \
        [readme_block $macro_table $stamp $args]
    replace_block $datasheet ".. electrical characteristics begin" \
        ".. electrical characteristics end" "\n[datasheet_block $macro_table $stamp]\n"
}

if {[llength $argv] < 3} {
    puts stderr "usage: results.tcl README DATASHEET MACRO_TABLE ?CELL_TABLE ...?"
    exit 1
}
if {[catch {main {*}$argv} message]} {
    puts stderr "results: $message"
    exit 1
}
