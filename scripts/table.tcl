# ==============================================================================
# table.tcl   Reads columns of numbers written by ngspice
# ==============================================================================

namespace eval table {}

# Rows of numbers, exactly columns wide. A missing file, a short or long
# line, a word that is no number or fewer than two rows is an error.
proc table::read_columns {path columns} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set rows {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[llength $words] != $columns} {
            error "$path: expected $columns columns: $line"
        }
        foreach word $words {
            if {![regexp $number $word]} {
                error "$path: not a number: $word"
            }
        }
        lappend rows $words
    }
    if {[llength $rows] < 2} {
        error "$path: fewer than two rows"
    }
    return $rows
}
