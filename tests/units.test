source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join [file dirname $tests_directory] layout units.tcl]

namespace eval units_test {
    namespace import ::tcltest::test

    proc lines {name} {
        set f [open [case $name]]
        set text [split [string trimright [read $f] \n] \n]
        close $f
        return $text
    }

    proc rewritten {units} {
        lindex [units::rewrite [lines units_extracted.spice] [units::read_units [case $units]]] 0
    }

    proc npn {lines} {
        lmap line $lines { expr {[string match -nocase *npn13g2* $line] ? $line : [continue]} }
    }

    # the joined nx=4 small device becomes its four drawn units in its own
    # place; the two big units and the quad keep their sizes
    test units-1.1 {joined small device written as its drawn units} -body {
        npn [rewritten units_drawn.units]
    } -result {{X1_u0 cip ip ti_a vss npn13g2 nx=4} {X1_u1 cip ip ti_a vss npn13g2 nx=4} {X2_u0 cin in ti_a vss npn13g2 nx=1} {X2_u1 cin in ti_a vss npn13g2 nx=1} {X2_u2 cin in ti_a vss npn13g2 nx=1} {X2_u3 cin in ti_a vss npn13g2 nx=1} {Xq1_u0 outp pi cip vss npn13g2 nx=8}}

    test units-1.2 {capacitances and other lines unchanged and in order} -body {
        lmap line [rewritten units_drawn.units] { expr {[string match -nocase *npn13g2* $line] ? [continue] : $line} }
    } -result [list {* a doublet pair and a quad as extracted: the four single-emitter units of the small device joined} \
        {.subckt pair ip in cip cin outp ti_a pi vdd vss} {X0 pi vss cap_cmim l=26u w=26u} \
        {Cw0 cin cip 1.86432e-15} {Cw1 ip vss 2.3e-14} .ends]

    test units-1.3 {count of units written} -body {
        lindex [units::rewrite [lines units_extracted.spice] [units::read_units [case units_drawn.units]]] 1
    } -result 7

    test units-2.1 {a unit missing from the drawn list fails} -body {
        rewritten units_short.units
    } -returnCodes error -result {nets cin/in/ti_a: the layout draws 3 emitters, the extraction has 4}

    test units-2.2 {garbled emitter count fails} -body {
        units::read_units [case units_garbled.units]
    } -returnCodes error -match glob -result {*units_garbled.units:2: emitters 'one' is no positive whole number}

    test units-2.3 {missing file fails} -body {
        units::read_units [case no_such.units]
    } -returnCodes error -match glob -result {couldn't open *no_such.units*}

    test units-2.4 {extracted device that no unit accounts for fails} -body {
        units::rewrite [lines units_extracted.spice] {{cip ip ti_a 8} {cin in ti_a 4}}
    } -returnCodes error -result {nets outp/pi/cip: the extraction has 8 emitters that no drawn unit accounts for}

    test units-2.5 {npn line without nx fails} -body {
        units::rewrite {{X1 cip ip ti_a vss npn13g2 le=0.9u}} {{cip ip ti_a 1}}
    } -returnCodes error -result {unparsed npn13g2 line: X1 cip ip ti_a vss npn13g2 le=0.9u}

    test units-2.6 {empty drawn list fails} -setup {
        set name [tcltest::makeFile "# nothing" empty.units]
    } -body {
        units::read_units $name
    } -cleanup {
        tcltest::removeFile empty.units
    } -returnCodes error -match glob -result {*empty.units: no units}
}

tcltest::cleanupTests
namespace delete units_test
