source [file join [file dirname [file normalize [info script]]] helpers.tcl]

namespace eval spacing_test {
    namespace import ::tcltest::test

    variable script [file join [file dirname $::tests_directory] layout spacing.drc]
    variable folder [file join [tcltest::temporaryDirectory] spacing]
    exec klayout -zz -r [case make_spacing.py] -rd dir=$folder

    # exit code and the error count of each rule that the script printed
    proc run {path} {
        variable script
        set code [catch {exec klayout -b -r $script -rd gds=$path 2>@1} output]
        set counts {}
        foreach line [split $output \n] {
            if {[regexp {^(M[1-5]\.e) ([0-9]+)$} $line -> rule count]} {
                dict set counts $rule $count
            }
        }
        return [list $code $counts]
    }

    proc layout {name} {
        variable folder
        run [file join $folder $name.gds]
    }

    set clean {M1.e 0 M2.e 0 M3.e 0 M4.e 0 M5.e 0}

    # metal2 lines wider than 0.39 um need 0.24 um where they run side by side for more than 1 um
    test spacing-1.1 {two wide lines 0.215 um apart} -body {
        layout wide_pair_215
    } -result {1 {M1.e 0 M2.e 1 M3.e 0 M4.e 0 M5.e 0}}

    test spacing-1.2 {two wide lines 0.235 um apart} -body {
        layout wide_pair_235
    } -result {1 {M1.e 0 M2.e 1 M3.e 0 M4.e 0 M5.e 0}}

    test spacing-1.3 {two wide lines 0.245 um apart} -body {
        layout wide_pair_245
    } -result [list 0 $clean]

    test spacing-1.4 {wide line below a narrow one, and above} -body {
        list [layout wide_narrow_215] [layout narrow_wide_215]
    } -result {{1 {M1.e 0 M2.e 1 M3.e 0 M4.e 0 M5.e 0}} {1 {M1.e 0 M2.e 1 M3.e 0 M4.e 0 M5.e 0}}}

    test spacing-1.5 {two narrow lines keep only the plain space rule} -body {
        layout narrow_pair_215
    } -result [list 0 $clean]

    test spacing-1.6 {lines of 0.40 um are wide, of 0.38 um not} -body {
        list [layout width_040] [layout width_038]
    } -result [list {1 {M1.e 0 M2.e 1 M3.e 0 M4.e 0 M5.e 0}} [list 0 $clean]]

    test spacing-1.7 {a run of 1.1 um counts, of 0.9 um not} -body {
        list [layout run_11] [layout run_09]
    } -result [list {1 {M1.e 0 M2.e 1 M3.e 0 M4.e 0 M5.e 0}} [list 0 $clean]]

    test spacing-1.8 {three places counted once each} -body {
        layout three_places
    } -result {1 {M1.e 0 M2.e 3 M3.e 0 M4.e 0 M5.e 0}}

    # metal1 needs 0.22 um beside a line wider than 0.3 um
    test spacing-2.1 {metal1 at 0.21 um} -body {
        layout metal1_210
    } -result {1 {M1.e 1 M2.e 0 M3.e 0 M4.e 0 M5.e 0}}

    test spacing-2.2 {0.225 um passes on metal1 and fails on metal2} -body {
        layout metal1_225
    } -result {1 {M1.e 0 M2.e 1 M3.e 0 M4.e 0 M5.e 0}}

    test spacing-2.3 {metal5 read from its own layer} -body {
        layout metal5_215
    } -result {1 {M1.e 0 M2.e 0 M3.e 0 M4.e 0 M5.e 1}}

    test spacing-3.1 {missing layout fails} -body {
        layout no_such_case
    } -result {1 {}}

    test spacing-3.2 {a file that is no layout fails} -setup {
        set name [tcltest::makeFile "not a layout" garbled.gds]
    } -body {
        run $name
    } -cleanup {
        tcltest::removeFile garbled.gds
    } -result {1 {}}

    file delete -force $folder
}

tcltest::cleanupTests
namespace delete spacing_test
