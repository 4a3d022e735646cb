source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join [file dirname $tests_directory] layout merge.tcl]

namespace eval merge {
    namespace import ::tcltest::test

    proc folded {} {
        set f [open [case merge_fingers.spice]]
        set lines [split [string trimright [read $f] \n] \n]
        close $f
        return [netlist::merge $lines]
    }

    proc device {result name} {
        foreach line [dict get $result lines] {
            if {[lindex $line 0] eq $name} {
                return $line
            }
        }
        return {}
    }

    proc param {line key} {
        foreach word [lrange $line 6 end] {
            if {[regexp "^$key=(.*)\$" $word -> value]} {
                return [netlist::number $value]
            }
        }
        return {}
    }

    # x1 is x0 turned round, so its drain area is x0's source area: the means
    # are (0.4 + 0.4 + 0.6) / 3 and (0.2 + 0.2 + 0.5) / 3 pf, not 0.4 and 0.3
    test merge-1.1 {three fingers, one turned round: nets and count} -body {
        set line [device [folded] X0]
        list [lrange $line 1 5] [param $line m]
    } -result {{out g s vss sg13_lv_nmos} 3}

    test merge-1.2 {three fingers, one turned round: mean areas} -body {
        set line [device [folded] X0]
        list [expr {[param $line as] * 1e12}] [expr {[param $line ad] * 1e12}] \
            [expr {[param $line ps] * 1e6}] [expr {[param $line pd] * 1e6}]
    } -match within -result {{0.466667 1e-5} {0.3 1e-5} {4.66667 1e-4} {3.0 1e-4}}

    # a finger that already has m counts m times, and its areas m times
    test merge-1.3 {another width stays apart and takes m of its own} -body {
        set line [device [folded] X3]
        list [param $line w] [param $line m] [expr {[param $line as] * 1e12}]
    } -match within -result {{4e-6 1e-12} {3 0} {0.133333 1e-5}}

    test merge-1.4 {shorted dummy dropped, a gate tied to its source kept} -body {
        set result [folded]
        list [dict get $result dropped] [expr {[device $result X5] eq {}}] [expr {[device $result X4] ne {}}] \
            [dict get $result merged]
    } -result {1 1 1 3}

    test merge-1.5 {other lines unchanged and in order} -body {
        set lines [dict get [folded] lines]
        list [lindex $lines 0] [lsearch -inline $lines X6*] [lrange $lines end-2 end]
    } -result {{* dac, extracted by Magic} {X6 g s vss rppd l=19.25u w=0.5u b=0} {{Cw0 out g 1.5e-15} {Cw1 s vss 2e-15} {.ends cell}}}

    test merge-2.1 {a garbled parameter fails} -body {
        netlist::merge [list "X0 a b c d sg13_lv_nmos w=2u l0.13u"]
    } -returnCodes error -match glob -result {unparsed parameter*}

    test merge-2.2 {a garbled number fails} -body {
        netlist::merge [list "X0 a b c d sg13_lv_nmos as=x w=2u"]
    } -returnCodes error -match glob -result {not a number*}

    test merge-2.3 {a missing input fails} -body {
        exec [info nameofexecutable] [file join [file dirname $::tests_directory] layout merge.tcl] \
            [case no_such.spice] [file join [tcltest::temporaryDirectory] out.spice]
    } -returnCodes error -match glob -result {*no such file*}

    test merge-2.4 {a file with no subcircuit fails} -body {
        exec [info nameofexecutable] [file join [file dirname $::tests_directory] layout merge.tcl] \
            [case rc_ac.txt] [file join [tcltest::temporaryDirectory] out.spice]
    } -returnCodes error -match glob -result {*no subcircuit*}

    tcltest::cleanupTests
}
