# Reads an extracted netlist as lines, for the scripts that rewrite it
# (merge.tcl, units.tcl). A file with continuation lines or with no
# subcircuit is an error, so a garbled extraction never passes through.

namespace eval extracted {
    proc lines {file} {
        set f [open $file]
        set text [read $f]
        close $f
        if {[string match "*\n+*" $text]} {
            error "continuation lines are not read"
        }
        if {![regexp -line {^\.subckt } $text]} {
            error "no subcircuit"
        }
        return [split [string trimright $text \n] \n]
    }
}
