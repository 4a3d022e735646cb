# Writes every npn13G2 of an extracted cell as the units that the layout script
# drew. The extraction joins parallel single-emitter units into one device,
# which then draws one mismatch area where the layout has one for each unit.
# Every capacitance and every other element is written unchanged.
#
#   tclsh layout/units.tcl EXTRACTED UNITS OUT

source [file join [file dirname [info script]] extracted.tcl]

namespace eval units {
    # drawn units as a list of {collector base emitter emitters}
    proc read_units {file} {
        set f [open $file]
        set text [read $f]
        close $f
        set units {}
        set number 0
        foreach line [split $text \n] {
            incr number
            set line [string trim [regsub {#.*$} $line ""]]
            if {$line eq ""} continue
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] != 4} {
                error "$file:$number: expected 'collector base emitter emitters', got '$line'"
            }
            set emitters [lindex $words 3]
            if {![string is integer -strict $emitters] || $emitters < 1} {
                error "$file:$number: emitters '$emitters' is no positive whole number"
            }
            lappend units [list {*}[string tolower [lrange $words 0 2]] $emitters]
        }
        if {[llength $units] == 0} {
            error "$file: no units"
        }
        return $units
    }

    # one npn13g2 line as {name c b e s emitters}, or {} for any other line
    proc parse {line} {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]] || [string tolower [lindex $words 5]] ne "npn13g2"} {
            return {}
        }
        if {[llength $words] != 7 || ![regexp -nocase {^nx=([0-9]+)$} [lindex $words 6] -> emitters] || $emitters < 1} {
            error "unparsed npn13g2 line: $line"
        }
        return [list [lindex $words 0] {*}[string tolower [lrange $words 1 4]] $emitters]
    }

    proc rewrite {lines units} {
        set drawn [dict create]
        foreach unit $units {
            lassign $unit c b e emitters
            dict lappend drawn [list $c $b $e] $emitters
        }
        set found [dict create]
        foreach line $lines {
            set device [parse $line]
            if {$device eq {}} continue
            lassign $device name c b e s emitters
            dict incr found [list $c $b $e] $emitters
        }
        dict for {nets counts} $drawn {
            set total [tcl::mathop::+ {*}$counts]
            set extracted [expr {[dict exists $found $nets] ? [dict get $found $nets] : 0}]
            if {$extracted != $total} {
                error "nets [join $nets /]: the layout draws $total emitters, the extraction has $extracted"
            }
        }
        dict for {nets count} $found {
            if {![dict exists $drawn $nets]} {
                error "nets [join $nets /]: the extraction has $count emitters that no drawn unit accounts for"
            }
        }
        set out {}
        set written {}
        set devices 0
        foreach line $lines {
            set device [parse $line]
            if {$device eq {}} {
                lappend out $line
                continue
            }
            lassign $device name c b e s
            set nets [list $c $b $e]
            if {$nets in $written} continue
            lappend written $nets
            set index 0
            foreach emitters [dict get $drawn $nets] {
                lappend out "${name}_u$index $c $b $e $s npn13g2 nx=$emitters"
                incr index
                incr devices
            }
        }
        return [list $out $devices]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh layout/units.tcl EXTRACTED UNITS OUT"
        exit 2
    }
    lassign $argv input units_file output
    if {[catch {extracted::lines $input} lines]} {
        puts stderr "$input: $lines"
        exit 1
    }
    if {[catch {units::rewrite $lines [units::read_units $units_file]} result]} {
        puts stderr "$input: $result"
        exit 1
    }
    lassign $result lines devices
    set f [open $output w]
    puts $f "* written by layout/units.tcl from $input and $units_file: every npn13G2 as its drawn units"
    puts $f [join $lines \n]
    close $f
    puts "$output: $devices npn13G2 units as drawn"
}
