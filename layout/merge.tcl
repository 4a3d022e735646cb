# Folds the fingers of an extracted cell back into one device for each set of
# parallel fingers, so that a channel transient costs about what the schematic
# does. Every capacitance and every other element is written unchanged.
#
#   tclsh layout/merge.tcl IN OUT

source [file join [file dirname [info script]] extracted.tcl]

namespace eval netlist {
    variable mos {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
    variable areas {as ad ps pd}

    # one mos line as a dict, or {} for any other line
    proc parse {line} {
        variable mos
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]]} {
            return {}
        }
        if {[llength $words] < 6 || [lindex $words 5] ni $mos} {
            return {}
        }
        set params {}
        foreach word [lrange $words 6 end] {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> key value]} {
                error "unparsed parameter '$word' in: $line"
            }
            dict set params [string tolower $key] $value
        }
        return [dict create name [lindex $words 0] \
            d [lindex $words 1] g [lindex $words 2] s [lindex $words 3] b [lindex $words 4] \
            model [lindex $words 5] params $params]
    }

    # spice value with a scale suffix
    proc number {text} {
        if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?} $text -> mantissa suffix]} {
            error "not a number: '$text'"
        }
        if {![string is double -strict $mantissa]} {
            error "not a number: '$text'"
        }
        set scale [dict create "" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6]
        return [expr {$mantissa * [dict get $scale [string tolower $suffix]]}]
    }

    # fingers with the same nets (drain and source either way round), model
    # and sizes become one device with m set to their count and the mean of
    # their junction areas; a finger whose four terminals share one net is a
    # shorted dummy and carries nothing, so it is dropped
    proc merge {lines} {
        variable areas
        set order {}
        set groups [dict create]
        set out {}
        set merged 0
        set dropped 0
        foreach line $lines {
            set device [parse $line]
            if {$device eq {}} {
                lappend out [list line $line]
                continue
            }
            dict with device {}
            if {$d eq $g && $g eq $s && $s eq $b} {
                incr dropped
                continue
            }
            set count 1
            if {[dict exists $params m]} {
                set count [number [dict get $params m]]
                dict unset params m
            }
            set sizes [dict remove $params {*}$areas]
            set ends [lsort [list $d $s]]
            set key [list $model $g $b {*}$ends [lsort -stride 2 -index 0 $sizes]]
            # junction areas follow the drain and source of the group's first finger
            foreach area $areas {
                set area_of($area) [expr {[dict exists $params $area] ? [number [dict get $params $area]] : 0.0}]
            }
            if {[dict exists $groups $key]} {
                set group [dict get $groups $key]
                if {[dict get $group d] ne $d} {
                    lassign [list $area_of(ad) $area_of(as) $area_of(pd) $area_of(ps)] area_of(as) area_of(ad) area_of(ps) area_of(pd)
                }
                foreach area $areas {
                    dict set group sum $area [expr {[dict get $group sum $area] + $count * $area_of($area)}]
                }
                dict set group count [expr {[dict get $group count] + $count}]
                dict set groups $key $group
                incr merged
            } else {
                set sum [dict create]
                foreach area $areas {
                    dict set sum $area [expr {$count * $area_of($area)}]
                }
                dict set groups $key [dict create name $name d $d g $g s $s b $b model $model \
                    sizes $sizes sum $sum count $count]
                lappend out [list device $key]
            }
        }
        set result {}
        foreach item $out {
            lassign $item kind value
            if {$kind eq "line"} {
                lappend result $value
                continue
            }
            set group [dict get $groups $value]
            dict with group {}
            set words [list $name $d $g $s $b $model]
            foreach area [dict keys $sum] {
                lappend words "$area=[format %.6g [expr {[dict get $sum $area] / $count}]]"
            }
            dict for {key size} $sizes {
                lappend words "$key=$size"
            }
            lappend words "m=[format %.10g $count]"
            lappend result [join $words]
        }
        return [dict create lines $result merged $merged dropped $dropped]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh layout/merge.tcl IN OUT"
        exit 2
    }
    lassign $argv input output
    if {[catch {extracted::lines $input} lines]} {
        puts stderr "$input: $lines"
        exit 1
    }
    set result [netlist::merge $lines]
    set f [open $output w]
    puts $f "* written by layout/merge.tcl from $input: parallel fingers as one device with m, shorted dummies dropped"
    puts $f [join [dict get $result lines] \n]
    close $f
    puts "$output: [dict get $result merged] fingers merged, [dict get $result dropped] shorted dummies dropped"
}
