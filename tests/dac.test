source [file join [file dirname [file normalize [info script]]] helpers.tcl]

namespace eval dac {
    namespace import ::tcltest::test

    proc currents {name} {
        set f [open [case $name]]
        set text [read $f]
        close $f
        return [meas::code_currents $text 32]
    }

    # 3 ua of keepers and 48.4 ua a code, with code 16 a quarter step high:
    # the endpoints stay put, so inl and dnl are exactly 0.25
    test dac-1.1 {a quarter-step bump} -body {
        set values [currents dac_bump.log]
        list [lindex $values 0] [lindex $values 16] [meas::inl $values] [meas::dnl $values]
    } -match within -result {{3 1e-9} {789.5 1e-6} {0.25 1e-6} {0.25 1e-6}}

    # bit 4 half a step heavy: the endpoint step is 48.4 + 24.2 / 31 ua, and
    # codes 15 and 16 lie 15 * 24.2 / 31 ua off the line
    test dac-1.2 {a heavy top bit} -body {
        set values [currents dac_bit4.log]
        list [meas::inl $values] [meas::dnl $values]
    } -match within -result [list \
        [list [expr {15 * 24.2 / 31 / (48.4 + 24.2 / 31)}] 1e-6] \
        [list [expr {72.6 / (48.4 + 24.2 / 31) - 1}] 1e-6]]

    test dac-1.3 {inl does not depend on the current scale} -body {
        set values [lmap value [currents dac_bit4.log] {expr {2 * $value}}]
        meas::inl $values
    } -match within -result [list [list [expr {15 * 24.2 / 31 / (48.4 + 24.2 / 31)}] 1e-6]]

    test dac-2.1 {codes in reverse order fail} -body {
        meas::inl [currents dac_reversed.log]
    } -returnCodes error -match glob -result {meas::inl: the last code's current * is not above the first's *}

    test dac-2.2 {a garbled current fails} -body {
        currents dac_garbled.log
    } -returnCodes error -match glob -result {meas::code_currents: current of code 7 is not a finite number*}

    test dac-2.3 {a missing code fails} -body {
        currents dac_missing.log
    } -returnCodes error -result {meas::code_currents: no current for code 20}

    test dac-2.4 {a repeated code fails} -body {
        currents dac_repeated.log
    } -returnCodes error -result {meas::code_currents: code 20 appears twice}

    test dac-2.5 {a line with one current fails} -body {
        currents dac_short.log
    } -returnCodes error -match glob -result {meas::code_currents: expected 'dac_code CODE I_A I_B', got 'dac_code 9 *'}

    test dac-2.6 {no lines at all fail} -body {
        meas::code_currents "" 32
    } -returnCodes error -result {meas::code_currents: no current for code 0}

    test dac-2.7 {too few codes fail} -body {
        meas::inl {1.0 2.0}
    } -returnCodes error -result {meas::inl: need at least 3 codes, got 2}

    tcltest::cleanupTests
}
namespace delete dac
