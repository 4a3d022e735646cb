source [file join [file dirname [file normalize [info script]]] helpers.tcl]

namespace eval figures {
    namespace import ::tcltest::test

    variable ideal [meas::read_table [case ideal.table]]
    variable doubled [meas::read_table [case doubled.table]]
    variable swapped [meas::read_table [case swapped.table]]
    variable bad_first [meas::read_table [case band_bad_first.table]]
    variable bad_last [meas::read_table [case band_bad_last.table]]

    proc all_figures {table} {
        list [meas::rms_phase $table 9.5e9] [meas::step_error [meas::phases $table 9.5e9]] \
            [meas::rms_gain $table 9.5e9] [meas::avg_gain $table 9.5e9] [meas::imbalance $table 9.5e9]
    }

    # ideal table: state k at 100 + 22.5 k degrees, 3 more on odd states, and
    # -2 + 0.1 k dB. the 8 odd states of 1..15 are 3 degrees off, every step
    # is 3 degrees off, levels deviate by 0.1 (k - 7.5) dB around -1.25 dB
    # (sum of squares 3.4 over 16 states) and state 4 sits 0.4 dB above state 0.
    test figures-1.1 {known answer} -body {
        all_figures $ideal
    } -match within -result [list \
        [list [expr {sqrt(8 * 9.0 / 15)}] 1e-6] {3 1e-6} \
        [list [expr {sqrt(3.4 / 16)}] 1e-6] {-1.25 1e-6} {0.4 1e-6}]

    # state 5 lies 45 degrees past state 4 and the later states follow it,
    # so states 5..15 gain 22.5 degrees: 6 odd ones at 25.5 and 5 even ones
    # at 22.5, with states 1 and 3 still at 3. steps 4..5 and 15..0 are
    # 25.5 degrees off. levels are untouched.
    test figures-1.2 {one step doubled} -body {
        all_figures $doubled
    } -match within -result [list \
        [list [expr {sqrt((2 * 9.0 + 6 * 25.5 ** 2 + 5 * 22.5 ** 2) / 15)}] 1e-6] {25.5 1e-6} \
        [list [expr {sqrt(3.4 / 16)}] 1e-6] {-1.25 1e-6} {0.4 1e-6}]

    test figures-1.3 {a doubled step moves rms phase and step error} -body {
        list [expr {[meas::rms_phase $doubled 9.5e9] - [meas::rms_phase $ideal 9.5e9]}] \
             [expr {[meas::step_error [meas::phases $doubled 9.5e9]]
                    - [meas::step_error [meas::phases $ideal 9.5e9]]}]
    } -match within -result [list [list [expr {sqrt(430.05) - sqrt(4.8)}] 1e-6] {22.5 1e-6}]

    # clockwise states sit at 100 - (22.5 k + 3 on odd k). Errors wrap to
    # -48, -138, 132, 42 on odd states (twice each, squares 81072) and to
    # 90 (four times), 180 (twice) and 0 on even ones (squares 97200).
    # steps are 45 degrees off, 48 from an even to an odd state.
    test figures-1.4 {q sign swapped} -body {
        all_figures $swapped
    } -match within -result [list \
        [list [expr {sqrt((81072 + 97200) / 15.0)}] 1e-6] {48 1e-6} \
        [list [expr {sqrt(3.4 / 16)}] 1e-6] {-1.25 1e-6} {0.4 1e-6}]

    test figures-2.1 {q low by 3 dB} -body {
        meas::imbalance $bad_first 9e9
    } -match within -result {{3 1e-9}}

    test figures-2.2 {q high by 3 dB} -body {
        meas::imbalance $bad_last 10e9
    } -match within -result {{3 1e-9}}

    test figures-2.3 {worst imbalance in band, bad frequency first and last} -body {
        concat [meas::worst_at $bad_first meas::imbalance 9e9 10e9] \
               [meas::worst_at $bad_last meas::imbalance 9e9 10e9]
    } -match within -result {{3 1e-9} {9e9 1} {3 1e-9} {10e9 1}}

    test figures-2.4 {worst over the whole table, largest at either end} -body {
        list [meas::worst $bad_first meas::imbalance 8.5e9 10.5e9] \
             [meas::worst $bad_last meas::imbalance 8.5e9 10.5e9]
    } -match within -result {{6 1e-9} {6 1e-9}}

    test figures-2.5 {lowest in band} -body {
        concat [meas::worst_at $bad_first meas::imbalance 9e9 10e9 -lowest] \
               [meas::lowest $bad_last meas::imbalance 9e9 10e9]
    } -match within -result {{0.5 1e-9} {10e9 1} {0.5 1e-9}}

    # with q off by a dB ratio r, state k lies at atan2(r sin 22.5k, cos 22.5k)
    proc skew_rms {q_db} {
        set pi [expr {acos(-1.0)}]
        set ratio [expr {10.0 ** ($q_db / 20.0)}]
        set sum 0.0
        for {set state 1} {$state < 16} {incr state} {
            set angle [expr {22.5 * $state * $pi / 180.0}]
            set error [meas::wrap [expr {atan2($ratio * sin($angle), cos($angle)) * 180.0 / $pi - 22.5 * $state}]]
            set sum [expr {$sum + $error ** 2}]
        }
        return [expr {sqrt($sum / 15)}]
    }

    test figures-2.6 {worst rms phase follows the imbalance} -body {
        concat [meas::worst_at $bad_first meas::rms_phase 9e9 10e9] \
               [meas::worst_at $bad_last meas::rms_phase 9e9 10e9]
    } -match within -result [list [list [skew_rms -3.0] 1e-6] {9e9 1} [list [skew_rms 3.0] 1e-6] {10e9 1}]

    test figures-2.7 {band edges are inclusive} -body {
        list [meas::worst $bad_first meas::imbalance 9e9 9e9] \
             [meas::worst $bad_first meas::imbalance [expr {9e9 * (1 + 1e-9)}] 9.2e9] \
             [meas::worst $bad_last meas::imbalance 9.7e9 [expr {10e9 * (1 - 1e-9)}]]
    } -match within -result {{3 1e-9} {3 1e-9} {3 1e-9}}

    test figures-2.8 {band without a frequency} -body {
        meas::worst $bad_first meas::imbalance 9.1e9 9.4e9
    } -returnCodes error -result {meas::band: no frequency of the table lies in [9.1e+09, 9.4e+09] Hz (it holds 8500000000, 9000000000, 9500000000, 10000000000, 10500000000)}

    test figures-2.9 {band given backwards} -body {
        meas::worst $bad_first meas::imbalance 10e9 9e9
    } -returnCodes error -result {meas::band: band start 1e+10 Hz above band stop 9e+09 Hz}

    test figures-2.10 {unknown choice of worst} -body {
        meas::worst_at $bad_first meas::imbalance 9e9 10e9 -largest
    } -returnCodes error -result {meas::worst_at: expected -highest or -lowest, got '-largest'}

    test figures-3.1 {largest and smallest in every order} -body {
        list [meas::largest {7 1 2}] [meas::largest {1 2 7}] [meas::largest {-3 -1 -2}] \
             [meas::smallest {-7 1 2}] [meas::smallest {1 2 -7}]
    } -result {7.0 7.0 -1.0 -7.0 -7.0}

    test figures-3.2 {nothing to compare} -body {
        meas::largest {}
    } -returnCodes error -result {meas::largest: no values to compare}

    # step errors around the ring sum to zero, so the bad step is set
    # against 15 small ones: 7.5 degrees on the first pair, then on the
    # wrap from state 15 to state 0.
    test figures-3.3 {step error at the first pair and at the wrap} -body {
        set first {0.0}
        set last {}
        for {set state 1} {$state < 16} {incr state} {
            lappend first [expr {22.5 * $state + 7.5 - 0.5 * ($state - 1)}]
        }
        for {set state 0} {$state < 16} {incr state} {
            lappend last [expr {23.0 * $state}]
        }
        list [meas::step_error $first] [meas::step_error $last]
    } -match within -result {{7.5 1e-9} {7.5 1e-9}}

    test figures-3.4 {step error needs 16 phases} -body {
        meas::step_error {0 22.5 45}
    } -returnCodes error -result {meas::step_error: expected 16 phases, got 3}

    test figures-3.5 {step error refuses a garbled phase} -body {
        meas::step_error {0 22.5 45 67.5 90 112.5 135 157.5 180 202.5 225 247.5 270 292.5 315 x}
    } -returnCodes error -result {meas::step_error: phase is not a finite number: 'x'}

    test figures-3.6 {wrap to (-180, 180]} -body {
        lmap angle {0 180 -180 540 -540 190 -190 359.5 -0.5} {meas::wrap $angle}
    } -result {0.0 180.0 180.0 180.0 180.0 -170.0 170.0 -0.5 -0.5}

    test figures-3.7 {state shift between two tables} -body {
        meas::state_shift $ideal $doubled 9.5e9
    } -match within -result {{22.5 1e-9} {0 1e-12}}

    # q reads 1 dB below i at the tone (0.891251 against 1) and lies 1.5 dB
    # below it at small signal (0.841395 j against 1), so the trim that
    # balanced the tone leaves 0.5 dB; a tone ratio taken i over q would give
    # 2.5 dB, and amplitudes read as powers 1.5 dB
    test figures-5.1 {balance split, known answer} -body {
        meas::balance_split 1.0 0.891251 {1 0} {0 0.841395}
    } -match within -result {{0.5 1e-5} {-1 1e-5} {-1.5 1e-5}}

    # q 6.02 dB above i at the tone, balanced at small signal: a doubled
    # amplitude is a whole 6 dB of split
    test figures-5.2 {balance split, doubled tone} -body {
        lindex [meas::balance_split 0.05 0.1 {0.3 0.4} {-0.4 0.3}] 0
    } -match within -result [list [list [expr {20 * log10(2)}] 1e-9]]

    test figures-5.3 {balance split, i and q swapped} -body {
        meas::balance_split 0.891251 1.0 {0 0.841395} {1 0}
    } -match within -result {{0.5 1e-5} {1 1e-5} {1.5 1e-5}}

    test figures-5.4 {balance split, missing tone} -body {
        meas::balance_split {} 0.9 {1 0} {0 1}
    } -returnCodes error -result {meas::balance_split: i tone is not a finite number: ''}

    test figures-5.5 {balance split, tone of zero} -body {
        meas::balance_split 1.0 0 {1 0} {0 1}
    } -returnCodes error -result {meas::balance_split: q tone amplitude must be positive, got 0}

    test figures-5.6 {balance split, garbled gain} -body {
        meas::balance_split 1.0 0.9 {1 0} {0 x}
    } -returnCodes error -result {meas::balance_split: q gain is not a finite number: 'x'}

    test figures-5.7 {balance split, gain with one part} -body {
        meas::balance_split 1.0 0.9 {1} {0 1}
    } -returnCodes error -result {meas::balance_split: i gain must be a complex {re im} pair: '1'}

    test figures-4.1 {figure line} -body {
        list [meas::figure rms_phase_deg [meas::rms_phase $ideal 9.5e9]] [meas::figure imbalance_db 3] \
             [meas::figure avg_gain_db -1.25e-7]
    } -result {{rms_phase_deg = 2.19089} {imbalance_db = 3} {avg_gain_db = -1.25e-07}}

    test figures-4.2 {figure with no number} -body {
        meas::figure rms_phase_deg nan
    } -returnCodes error -result {meas::figure: figure rms_phase_deg is not a finite number: 'nan'}

    test figures-4.3 {figure with a bad name} -body {
        meas::figure {rms phase} 1
    } -returnCodes error -result {meas::figure: bad figure name 'rms phase'}
}

tcltest::cleanupTests
namespace delete figures
