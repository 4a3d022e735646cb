package require Tcl 8.6

namespace eval meas {
    variable states 16
    variable step_deg 22.5
    variable pi [expr {acos(-1.0)}]
}

proc meas::fail {where message} {
    return -code error -errorcode [list MEAS $where] "meas::$where: $message"
}

# numbers

# string is double alone accepts nan, inf, hex and overflow to inf, none of
# which ngspice writes for a valid point, so each is refused here.
proc meas::is_number {text} {
    if {![string is double -strict $text] || [regexp {[^0-9eE.+-]} $text]} {
        return 0
    }
    return [expr {abs(double($text)) <= 1.7976931348623157e308}]
}

proc meas::show {value} {
    return [format %.6g $value]
}

proc meas::require_number {where what value} {
    if {![is_number $value]} {
        fail $where "$what is not a finite number: '$value'"
    }
    return [expr {double($value)}]
}

proc meas::largest {values} {
    if {[llength $values] == 0} {
        fail largest "no values to compare"
    }
    set best {}
    foreach value $values {
        set value [require_number largest value $value]
        if {$best eq {} || $value > $best} {
            set best $value
        }
    }
    return $best
}

proc meas::smallest {values} {
    if {[llength $values] == 0} {
        fail smallest "no values to compare"
    }
    set best {}
    foreach value $values {
        set value [require_number smallest value $value]
        if {$best eq {} || $value < $best} {
            set best $value
        }
    }
    return $best
}

proc meas::wrap {deg} {
    set deg [require_number wrap angle $deg]
    set deg [expr {fmod($deg, 360.0)}]
    if {$deg > 180.0} {
        set deg [expr {$deg - 360.0}]
    } elseif {$deg <= -180.0} {
        set deg [expr {$deg + 360.0}]
    }
    return $deg
}

proc meas::angle_difference {a b} {
    return [expr {abs([wrap [expr {$a - $b}]])}]
}

proc meas::figure {name value} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $name]} {
        fail figure "bad figure name '$name'"
    }
    set value [require_number figure "figure $name" $value]
    return "$name = [format %.6g $value]"
}

# complex values as {re im}

proc meas::cmag {z} {
    lassign $z re im
    return [expr {hypot($re, $im)}]
}

proc meas::cphase {z} {
    variable pi
    lassign $z re im
    return [expr {atan2($im, $re) * 180.0 / $pi}]
}

proc meas::cdb {z} {
    set magnitude [cmag $z]
    if {$magnitude <= 0.0} {
        fail cdb "zero magnitude has no level in dB"
    }
    return [expr {20.0 * log10($magnitude)}]
}

proc meas::csub {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc meas::cscale {z factor} {
    lassign $z re im
    return [list [expr {$re * $factor}] [expr {$im * $factor}]]
}

proc meas::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0.0} {
        fail cdiv "division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $denominator}] \
                 [expr {($ai * $br - $ar * $bi) / $denominator}]]
}

# ngspice wrdata

proc meas::read_lines {where file what} {
    if {![file exists $file]} {
        fail $where "$what '$file' does not exist"
    }
    if {[catch {open $file r} channel]} {
        fail $where "cannot open $what '$file': $channel"
    }
    set text [read $channel]
    close $channel
    return [split $text \n]
}

# a complex vector is written as two columns under the same name (real, then
# imaginary) and is returned as a list of {re im} pairs.
proc meas::read_wrdata {file} {
    set lines [read_lines read_wrdata $file "data file"]

    set number 0
    set header {}
    foreach line $lines {
        incr number
        if {[string trim $line] ne {}} {
            set header [regexp -all -inline {\S+} $line]
            break
        }
    }
    if {$header eq {}} {
        fail read_wrdata "data file '$file' is empty"
    }
    if {[is_number [lindex $header 0]]} {
        fail read_wrdata "'$file' has no header line of vector names (set wr_vecnames before wrdata)"
    }

    # column layout
    set scale [lindex $header 0]
    set names [list $scale]
    set kinds [list real]
    set count [llength $header]
    for {set column 1} {$column < $count} {incr column} {
        set name [lindex $header $column]
        if {$name eq $scale} {
            fail read_wrdata "'$file' repeats the scale '$scale' in column [expr {$column + 1}] (set wr_singlescale before wrdata)"
        }
        if {$name in $names} {
            fail read_wrdata "'$file' holds vector '$name' more than once"
        }
        if {$column + 1 < $count && [lindex $header $column+1] eq $name} {
            if {$scale eq "time"} {
                fail read_wrdata "'$file' has two columns named '$name' on a time scale, where every vector is real (write each vector once)"
            }
            lappend kinds complex
            incr column
        } else {
            lappend kinds real
        }
        lappend names $name
    }

    # rows are parsed as tcl lists and checked a line at a time for speed,
    # falling back to each field only to name the one at fault.
    set rows 0
    set blank 0
    foreach line [lrange $lines $number end] {
        incr number
        if {[catch {llength $line} fields]} {
            fail read_wrdata "'$file' line $number: not a row of numbers"
        }
        if {$fields == 0} {
            set blank $number
            continue
        }
        if {$blank} {
            fail read_wrdata "'$file' line $blank: blank line inside the data (one block a file)"
        }
        if {$fields != $count} {
            fail read_wrdata "'$file' line $number: $fields fields where the header names $count"
        }
        if {[regexp {[^-0-9eE.+ \t\r]|[eE][-+]?0*[1-9][0-9][0-9]} $line]} {
            foreach field $line {
                if {![is_number $field]} {
                    fail read_wrdata "'$file' line $number: '$field' is not a finite number"
                }
            }
        }
        foreach field $line {
            if {![string is double -strict $field]} {
                fail read_wrdata "'$file' line $number: '$field' is not a finite number"
            }
        }
        set position 0
        set index 0
        foreach kind $kinds {
            if {$kind eq "real"} {
                lappend collected($index) [lindex $line $position]
                incr position
            } else {
                lappend collected($index) [lrange $line $position $position+1]
                incr position 2
            }
            incr index
        }
        incr rows
    }
    if {$rows == 0} {
        fail read_wrdata "'$file' has a header but no data rows"
    }

    set data [dict create]
    set index 0
    foreach name $names {
        dict set data $name $collected($index)
        incr index
    }
    return $data
}

proc meas::vector {data name} {
    if {![dict exists $data $name]} {
        fail vector "no vector '$name' (data holds [join [dict keys $data] {, }])"
    }
    return [dict get $data $name]
}

# state tables

proc meas::frequency_key {frequency} {
    return [format %.15g $frequency]
}

# rows are {state freq re im}, each with a place used in error messages
proc meas::build_table {where rows places} {
    variable states
    if {[llength $rows] == 0} {
        fail $where "state table holds no rows"
    }
    set table [dict create]
    set seen [dict create]
    foreach row $rows place $places {
        if {[llength $row] != 4} {
            fail $where "$place: expected 'state freq_hz re im', got '$row'"
        }
        lassign $row state frequency re im
        if {![regexp {^[+-]?[0-9]+$} $state]} {
            fail $where "$place: state '$state' is not an integer"
        }
        set state [scan $state %d]
        if {$state < 0 || $state >= $states} {
            fail $where "$place: state $state outside 0..[expr {$states - 1}]"
        }
        set frequency [require_number $where "$place: frequency" $frequency]
        set re [require_number $where "$place: real part" $re]
        set im [require_number $where "$place: imaginary part" $im]
        if {$frequency <= 0.0} {
            fail $where "$place: frequency $frequency is not positive"
        }
        set key [frequency_key $frequency]
        if {[dict exists $seen $key $state]} {
            fail $where "$place: state $state repeated at $key Hz (first at [dict get $seen $key $state])"
        }
        dict set seen $key $state $place
        if {![dict exists $table $key]} {
            dict set table $key [lrepeat $states {}]
        }
        dict set table $key [lreplace [dict get $table $key] $state $state [list $re $im]]
    }
    dict for {key gains} $table {
        set missing {}
        for {set state 0} {$state < $states} {incr state} {
            if {[lindex $gains $state] eq {}} {
                lappend missing $state
            }
        }
        if {[llength $missing]} {
            fail $where "frequency $key Hz lacks state [join $missing {, }]"
        }
    }
    return $table
}

proc meas::make_table {rows} {
    set places {}
    for {set index 1} {$index <= [llength $rows]} {incr index} {
        lappend places "row $index"
    }
    return [build_table make_table $rows $places]
}

proc meas::read_table {file} {
    set lines [read_lines read_table $file "state table"]
    set rows {}
    set places {}
    set number 0
    foreach line $lines {
        incr number
        set hash [string first # $line]
        if {$hash >= 0} {
            set line [string range $line 0 $hash-1]
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        lappend rows $fields
        lappend places "'$file' line $number"
    }
    if {[llength $rows] == 0} {
        fail read_table "state table '$file' holds no rows"
    }
    return [build_table read_table $rows $places]
}

proc meas::write_table {file table} {
    set channel [open $file w]
    puts $channel "# state freq_hz re im"
    foreach key [frequencies $table] {
        set state 0
        foreach gain [dict get $table $key] {
            lassign $gain re im
            puts $channel [format "%d %.15g %.17g %.17g" $state $key $re $im]
            incr state
        }
    }
    close $channel
}

proc meas::frequencies {table} {
    if {[dict size $table] == 0} {
        fail frequencies "state table is empty"
    }
    return [lsort -real [dict keys $table]]
}

proc meas::gains {table frequency} {
    set frequency [require_number gains frequency $frequency]
    foreach key [dict keys $table] {
        if {abs($key - $frequency) <= 1e-9 * abs($frequency)} {
            return [dict get $table $key]
        }
    }
    fail gains "no frequency [frequency_key $frequency] Hz in the table (it holds [join [frequencies $table] {, }])"
}

proc meas::phases {table frequency} {
    set result {}
    set state 0
    foreach gain [gains $table $frequency] {
        if {[cmag $gain] <= 0.0} {
            fail phases "state $state has zero gain at [frequency_key $frequency] Hz"
        }
        lappend result [cphase $gain]
        incr state
    }
    return $result
}

proc meas::levels {table frequency} {
    set result {}
    set state 0
    foreach gain [gains $table $frequency] {
        if {[cmag $gain] <= 0.0} {
            fail levels "state $state has zero gain at [frequency_key $frequency] Hz"
        }
        lappend result [cdb $gain]
        incr state
    }
    return $result
}

# figures at one frequency

proc meas::rms_phase {table frequency} {
    variable states
    variable step_deg
    set phases [phases $table $frequency]
    set reference [lindex $phases 0]
    set sum 0.0
    for {set state 1} {$state < $states} {incr state} {
        set error [wrap [expr {[lindex $phases $state] - $reference - $step_deg * $state}]]
        set sum [expr {$sum + $error * $error}]
    }
    return [expr {sqrt($sum / ($states - 1))}]
}

proc meas::avg_gain {table frequency} {
    set levels [levels $table $frequency]
    return [expr {[tcl::mathop::+ {*}$levels] / [llength $levels]}]
}

proc meas::rms_gain {table frequency} {
    set levels [levels $table $frequency]
    set mean [expr {[tcl::mathop::+ {*}$levels] / [llength $levels]}]
    set sum 0.0
    foreach level $levels {
        set sum [expr {$sum + ($level - $mean) ** 2}]
    }
    return [expr {sqrt($sum / [llength $levels])}]
}

proc meas::imbalance {table frequency} {
    set levels [levels $table $frequency]
    return [expr {abs([lindex $levels 4] - [lindex $levels 0])}]
}

# the balance that a trim sets at the calibration tone against the balance it
# leaves at small signal: tone amplitudes and complex small-signal gains of the
# i path (state 0) and the q path (state 4), each q over i in db
proc meas::balance_split {tone_i tone_q gain_i gain_q} {
    set levels {}
    foreach what {"i tone" "q tone"} value [list $tone_i $tone_q] {
        set value [require_number balance_split $what $value]
        if {$value <= 0} {
            fail balance_split "$what amplitude must be positive, got [show $value]"
        }
        lappend levels $value
    }
    foreach what {"i gain" "q gain"} value [list $gain_i $gain_q] {
        if {[llength $value] != 2} {
            fail balance_split "$what must be a complex {re im} pair: '$value'"
        }
        foreach part $value { require_number balance_split $what $part }
        if {[cmag $value] == 0} {
            fail balance_split "$what is zero"
        }
    }
    lassign $levels tone_i tone_q
    set tone_db [expr {20 * log10($tone_q / $tone_i)}]
    set small_db [expr {[cdb $gain_q] - [cdb $gain_i]}]
    return [list [expr {abs($tone_db - $small_db)}] $tone_db $small_db]
}

# largest moves of each state between two tables, such as two supply voltages
proc meas::state_shift {table_a table_b frequency} {
    set phase 0.0
    set level 0.0
    foreach a [phases $table_a $frequency] b [phases $table_b $frequency] \
            la [levels $table_a $frequency] lb [levels $table_b $frequency] {
        set phase [expr {max($phase, [angle_difference $b $a])}]
        set level [expr {max($level, abs($lb - $la))}]
    }
    return [list $phase $level]
}

proc meas::step_error {phases} {
    variable states
    variable step_deg
    if {[llength $phases] != $states} {
        fail step_error "expected $states phases, got [llength $phases]"
    }
    set checked {}
    foreach phase $phases {
        lappend checked [require_number step_error phase $phase]
    }
    set worst 0.0
    for {set state 0} {$state < $states} {incr state} {
        set next [lindex $checked [expr {($state + 1) % $states}]]
        set error [wrap [expr {$next - [lindex $checked $state] - $step_deg}]]
        set worst [expr {max($worst, abs($error))}]
    }
    return $worst
}

# worst over a band

proc meas::band {table fmin fmax} {
    set fmin [require_number band "band start" $fmin]
    set fmax [require_number band "band stop" $fmax]
    if {$fmin > $fmax} {
        fail band "band start [show $fmin] Hz above band stop [show $fmax] Hz"
    }
    set tolerance [expr {1e-6 * max(abs($fmin), abs($fmax))}]
    set inside {}
    foreach key [frequencies $table] {
        if {$key >= $fmin - $tolerance && $key <= $fmax + $tolerance} {
            lappend inside $key
        }
    }
    if {[llength $inside] == 0} {
        fail band "no frequency of the table lies in \[[show $fmin], [show $fmax]\] Hz (it holds [join [frequencies $table] {, }])"
    }
    return $inside
}

# {value frequency} of the largest figure in the band, or of the smallest
# with -lowest
proc meas::worst_at {table command fmin fmax {which -highest}} {
    if {$which ni {-highest -lowest}} {
        fail worst_at "expected -highest or -lowest, got '$which'"
    }
    set best {}
    foreach key [band $table $fmin $fmax] {
        set value [require_number worst_at "'$command' at $key Hz" [{*}$command $table $key]]
        if {$best eq {}
                || ($which eq "-highest" && $value > [lindex $best 0])
                || ($which eq "-lowest" && $value < [lindex $best 0])} {
            set best [list $value $key]
        }
    }
    return $best
}

proc meas::worst {table command fmin fmax} {
    return [lindex [worst_at $table $command $fmin $fmax -highest] 0]
}

proc meas::lowest {table command fmin fmax} {
    return [lindex [worst_at $table $command $fmin $fmax -lowest] 0]
}

# tone by dft

proc meas::check_grid {times values index} {
    set previous {}
    foreach time $times value $values {
        set time [require_number tone "time at sample $index" $time]
        require_number tone "value at sample $index" $value
        if {$previous ne {} && $time <= $previous} {
            fail tone "times do not increase at sample $index ([show $previous] s then [show $time] s)"
        }
        set previous $time
        incr index
    }
}

# second derivatives of the natural cubic spline
proc meas::spline_curvature {times values} {
    set count [llength $times]
    set curvature [lrepeat $count 0.0]
    if {$count < 3} {
        return $curvature
    }
    set diagonal [lrepeat $count 0.0]
    set right [lrepeat $count 0.0]
    for {set i 1} {$i < $count - 1} {incr i} {
        set h0 [expr {[lindex $times $i] - [lindex $times $i-1]}]
        set h1 [expr {[lindex $times $i+1] - [lindex $times $i]}]
        lset diagonal $i [expr {2.0 * ($h0 + $h1)}]
        lset right $i [expr {6.0 * (([lindex $values $i+1] - [lindex $values $i]) / $h1
                                     - ([lindex $values $i] - [lindex $values $i-1]) / $h0)}]
    }

    # tridiagonal elimination, lower band h0 and upper band h1
    for {set i 2} {$i < $count - 1} {incr i} {
        set h0 [expr {[lindex $times $i] - [lindex $times $i-1]}]
        set factor [expr {$h0 / [lindex $diagonal $i-1]}]
        lset diagonal $i [expr {[lindex $diagonal $i] - $factor * $h0}]
        lset right $i [expr {[lindex $right $i] - $factor * [lindex $right $i-1]}]
    }
    for {set i [expr {$count - 2}]} {$i >= 1} {incr i -1} {
        set h1 [expr {[lindex $times $i+1] - [lindex $times $i]}]
        lset curvature $i [expr {([lindex $right $i] - $h1 * [lindex $curvature $i+1])
                                 / [lindex $diagonal $i]}]
    }
    return $curvature
}

# antiderivative of p(t) exp(-j w t) for a cubic p given by its value and
# first three derivatives at t, as {re im}
proc meas::cubic_antiderivative {t omega p0 p1 p2 p3} {
    set real [expr {$p1 / $omega ** 2 - $p3 / $omega ** 4}]
    set imaginary [expr {$p0 / $omega - $p2 / $omega ** 3}]
    set c [expr {cos($omega * $t)}]
    set s [expr {sin($omega * $t)}]
    return [list [expr {$c * $real + $s * $imaginary}] [expr {$c * $imaginary - $s * $real}]]
}

# the signal is taken as the natural cubic spline through the samples and
# its product with exp(-j w t) is integrated exactly over the window, so the
# result holds on ngspice's uneven grid at about 20 points a cycle, where a
# straight-line interpolant would lose about 1% of amplitude.
proc meas::tone {times values f0 tstart tstop} {
    variable pi
    set f0 [require_number tone frequency $f0]
    set tstart [require_number tone "window start" $tstart]
    set tstop [require_number tone "window stop" $tstop]
    if {$f0 <= 0.0} {
        fail tone "frequency [show $f0] is not positive"
    }
    if {[llength $times] != [llength $values]} {
        fail tone "[llength $times] times but [llength $values] values"
    }
    if {[llength $times] < 2} {
        fail tone "fewer than two samples"
    }
    set period [expr {1.0 / $f0}]
    set first [require_number tone "first time" [lindex $times 0]]
    set last [require_number tone "last time" [lindex $times end]]
    set tolerance [expr {1e-6 * $period}]
    if {$tstop <= $tstart} {
        fail tone "window stop [show $tstop] not after window start [show $tstart]"
    }
    if {$tstart < $first - $tolerance || $tstop > $last + $tolerance} {
        fail tone "window \[[show $tstart], [show $tstop]\] s lies outside the data \[[show $first], [show $last]\] s"
    }
    set cycles [expr {int(floor(($tstop - $tstart) * $f0 + 1e-6))}]
    if {$cycles < 1} {
        fail tone "window of [show [expr {$tstop - $tstart}]] s holds less than one cycle of [show $f0] Hz"
    }
    set begin [expr {max($tstop - $cycles * $period, $first)}]
    set tstop [expr {min($tstop, $last)}]

    # samples in the window, with a margin that keeps the spline ends away
    set low [expr {max(0, [lsearch -sorted -real -bisect $times $begin])}]
    set high [lsearch -sorted -real -bisect $times $tstop]
    if {[lindex $times $high] < $tstop} {
        incr high
    }
    set margin 8
    set offset [expr {max(0, $low - $margin)}]
    set t [lrange $times $offset [expr {$high + $margin}]]
    set y [lrange $values $offset [expr {$high + $margin}]]
    check_grid $t $y $offset
    set inside [expr {$high - $low - 1}]
    if {$inside < 8 * $cycles} {
        fail tone "only $inside samples in $cycles cycles of [show $f0] Hz (need 8 a cycle)"
    }
    set widest 0.0
    for {set i $low} {$i < $high} {incr i} {
        set widest [expr {max($widest, [lindex $times $i+1] - [lindex $times $i])}]
    }
    if {$widest > $period / 4.0} {
        fail tone "a time step of [show $widest] s in the window exceeds a quarter period of [show $f0] Hz"
    }
    set m [spline_curvature $t $y]

    # exact integral of each spline piece
    set omega [expr {2.0 * $pi * $f0}]
    set sum_re 0.0
    set sum_im 0.0
    for {set i 0} {$i < [llength $t] - 1} {incr i} {
        set ta [lindex $t $i]
        set tb [lindex $t $i+1]
        if {$tb <= $begin || $ta >= $tstop} {
            continue
        }
        set h [expr {$tb - $ta}]
        set ya [lindex $y $i]
        set yb [lindex $y $i+1]
        set ma [lindex $m $i]
        set mb [lindex $m $i+1]
        set slope [expr {($yb - $ya) / $h}]
        set third [expr {($mb - $ma) / $h}]
        set ends {}
        foreach point [list [expr {max($ta, $begin)}] [expr {min($tb, $tstop)}]] {
            set u [expr {$point - $ta}]
            set v [expr {$tb - $point}]
            set p0 [expr {($ma * $v ** 3 + $mb * $u ** 3) / (6.0 * $h)
                          + ($ya / $h - $ma * $h / 6.0) * $v + ($yb / $h - $mb * $h / 6.0) * $u}]
            set p1 [expr {(-$ma * $v ** 2 + $mb * $u ** 2) / (2.0 * $h) + $slope
                          - ($mb - $ma) * $h / 6.0}]
            set p2 [expr {($ma * $v + $mb * $u) / $h}]
            lappend ends [cubic_antiderivative $point $omega $p0 $p1 $p2 $third]
        }
        lassign $ends start stop
        set sum_re [expr {$sum_re + [lindex $stop 0] - [lindex $start 0]}]
        set sum_im [expr {$sum_im + [lindex $stop 1] - [lindex $start 1]}]
    }

    set width [expr {$tstop - $begin}]
    set re [expr {2.0 * $sum_re / $width}]
    set im [expr {2.0 * $sum_im / $width}]
    return [list [expr {hypot($re, $im)}] [expr {atan2($im, $re) * 180.0 / $pi}]]
}

# waveforms in time

proc meas::check_wave {where times values} {
    if {[llength $times] != [llength $values]} {
        fail $where "[llength $times] times but [llength $values] values"
    }
    if {[llength $times] < 2} {
        fail $where "fewer than two samples"
    }
    set previous {}
    set index 0
    foreach time $times value $values {
        set time [require_number $where "time at sample $index" $time]
        require_number $where "value at sample $index" $value
        if {$previous ne {} && $time < $previous} {
            fail $where "times fall at sample $index ([show $previous] s then [show $time] s)"
        }
        set previous $time
        incr index
    }
}

# value at a time by straight-line interpolation
proc meas::at {times values time} {
    check_wave at $times $values
    set time [require_number at time $time]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        fail at "time [show $time] s lies outside the data \[[show [lindex $times 0]], [show [lindex $times end]]\] s"
    }
    set high [lsearch -sorted -real -bisect $times $time]
    if {$high < 0} {
        set high 0
    }
    if {[lindex $times $high] == $time || $high == [llength $times] - 1} {
        return [expr {double([lindex $values $high])}]
    }
    set t0 [lindex $times $high]
    set t1 [lindex $times $high+1]
    set v0 [lindex $values $high]
    set v1 [lindex $values $high+1]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# times at which a waveform crosses a threshold, rising or falling
proc meas::crossings {times values threshold direction} {
    check_wave crossings $times $values
    set threshold [require_number crossings threshold $threshold]
    if {$direction ni {rising falling}} {
        fail crossings "expected rising or falling, got '$direction'"
    }
    set found {}
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$direction eq "rising" ? ($v0 < $threshold && $v1 >= $threshold) : ($v0 > $threshold && $v1 <= $threshold)} {
            lappend found [expr {$t0 + ($t1 - $t0) * ($threshold - $v0) / ($v1 - $v0)}]
        }
    }
    return $found
}

# {before after} around the rising edge of every strobe that falls inside a
# hold: the held reading is taken at before, ahead of the strobe's kickback,
# and looked at again at after
proc meas::strobe_windows {times hold strobe threshold before after} {
    check_wave strobe_windows $times $hold
    check_wave strobe_windows $times $strobe
    set before [require_number strobe_windows "time before the strobe" $before]
    set after [require_number strobe_windows "time after the strobe" $after]
    if {$before <= 0 || $after <= 0} {
        fail strobe_windows "times before and after the strobe must be positive"
    }
    set starts [crossings $times $hold $threshold rising]
    set ends [crossings $times $hold $threshold falling]
    set windows {}
    foreach edge [crossings $times $strobe $threshold rising] {
        set start {}
        foreach rise $starts {
            if {$rise < $edge} {
                set start $rise
            }
        }
        if {$start eq {}} {
            fail strobe_windows "strobe at [show $edge] s comes before any hold"
        }
        foreach fall $ends {
            if {$fall > $start && $fall < $edge} {
                fail strobe_windows "strobe at [show $edge] s comes after its hold ended at [show $fall] s"
            }
        }
        if {$edge - $before <= $start} {
            fail strobe_windows "the reading [show $before] s ahead of the strobe at [show $edge] s falls before the hold began at [show $start] s"
        }
        if {$edge + $after > [lindex $times end]} {
            fail strobe_windows "the data ends less than [show $after] s after the strobe at [show $edge] s"
        }
        lappend windows [list [expr {$edge - $before}] [expr {$edge + $after}]]
    }
    if {[llength $windows] == 0} {
        fail strobe_windows "no strobe crosses [show $threshold]"
    }
    return $windows
}

# amplitude of a slow tone, such as supply ripple, on a waveform that may still
# be settling: a line and the tone are fitted together by least squares with
# trapezoid weights, because a line removed first would take part of the tone
proc meas::ripple {times values f0 tstart tstop} {
    variable pi
    check_wave ripple $times $values
    set f0 [require_number ripple frequency $f0]
    set tstart [require_number ripple "window start" $tstart]
    set tstop [require_number ripple "window stop" $tstop]
    if {$f0 <= 0.0} {
        fail ripple "frequency [show $f0] is not positive"
    }
    if {$tstop <= $tstart} {
        fail ripple "window stop [show $tstop] not after window start [show $tstart]"
    }
    set t {}
    set v {}
    foreach time $times value $values {
        if {$time >= $tstart && $time <= $tstop} {
            lappend t $time
            lappend v $value
        }
    }
    set count [llength $t]
    if {$count < 8} {
        fail ripple "fewer than eight samples in the window"
    }
    if {($tstop - $tstart) * $f0 < 0.5} {
        fail ripple "window of [show [expr {$tstop - $tstart}]] s holds less than half a cycle of [show $f0] Hz"
    }

    # normal equations of the basis 1, t, cos, sin
    set omega [expr {2.0 * $pi * $f0}]
    for {set row 0} {$row < 4} {incr row} {
        for {set column 0} {$column < 5} {incr column} {
            set a($row,$column) 0.0
        }
    }
    set span [expr {$tstop - $tstart}]
    for {set i 0} {$i < $count} {incr i} {
        set left [expr {$i > 0 ? [lindex $t $i] - [lindex $t $i-1] : 0.0}]
        set right [expr {$i < $count - 1 ? [lindex $t $i+1] - [lindex $t $i] : 0.0}]
        set w [expr {0.5 * ($left + $right)}]
        set x [expr {[lindex $t $i] - $tstart}]
        set basis [list 1.0 [expr {$x / $span}] [expr {cos($omega * $x)}] [expr {sin($omega * $x)}] [lindex $v $i]]
        for {set row 0} {$row < 4} {incr row} {
            for {set column 0} {$column < 5} {incr column} {
                set a($row,$column) [expr {$a($row,$column) + $w * [lindex $basis $row] * [lindex $basis $column]}]
            }
        }
    }

    # gaussian elimination with partial pivoting
    for {set k 0} {$k < 4} {incr k} {
        set pivot $k
        for {set row [expr {$k + 1}]} {$row < 4} {incr row} {
            if {abs($a($row,$k)) > abs($a($pivot,$k))} {
                set pivot $row
            }
        }
        if {abs($a($pivot,$k)) < 1e-30} {
            fail ripple "the fit is singular"
        }
        for {set column 0} {$column < 5} {incr column} {
            set swap $a($k,$column)
            set a($k,$column) $a($pivot,$column)
            set a($pivot,$column) $swap
        }
        for {set row [expr {$k + 1}]} {$row < 4} {incr row} {
            set factor [expr {$a($row,$k) / $a($k,$k)}]
            for {set column $k} {$column < 5} {incr column} {
                set a($row,$column) [expr {$a($row,$column) - $factor * $a($k,$column)}]
            }
        }
    }
    for {set row 3} {$row >= 0} {incr row -1} {
        set sum $a($row,4)
        for {set column [expr {$row + 1}]} {$column < 4} {incr column} {
            set sum [expr {$sum - $a($row,$column) * $coefficient($column)}]
        }
        set coefficient($row) [expr {$sum / $a($row,$row)}]
    }
    return [expr {hypot($coefficient(2), $coefficient(3))}]
}

# loop gain by tian's method

# tv = -v(driving side) / v(load side) with the probe's voltage injected, and
# ti = i(into the driving side) / i(into the load side) with a current injected
# at the driving side; both complex, as {re im}
proc meas::loop_gain {tv ti} {
    foreach z [list $tv $ti] name {tv ti} {
        if {[llength $z] != 2} {
            fail loop_gain "$name is not a complex value {re im}: '$z'"
        }
        foreach part $z {
            require_number loop_gain $name $part
        }
    }
    lassign $tv a b
    lassign $ti c d
    set numerator [list [expr {$a * $c - $b * $d - 1.0}] [expr {$a * $d + $b * $c}]]
    set denominator [list [expr {$a + $c + 2.0}] [expr {$b + $d}]]
    return [cdiv $numerator $denominator]
}

# phase margin of a loop gain sampled at rising frequencies: 180 degrees plus
# its phase where its magnitude first falls through 1, the phase unwrapped from
# the lowest frequency; 180 where the magnitude never reaches 1. A margin
# outside 0 to 180 degrees, such as positive feedback above 1, counts as 0.
# A loop whose cut leaves a right-half-plane pole starts at -180 degrees and
# rises; it is stable when it reaches unity short of -180 again.
proc meas::phase_margin {frequencies gains} {
    if {[llength $frequencies] != [llength $gains]} {
        fail phase_margin "[llength $frequencies] frequencies but [llength $gains] gains"
    }
    if {[llength $frequencies] < 2} {
        fail phase_margin "fewer than two frequencies"
    }
    set previous {}
    set phase {}
    set points {}
    foreach f $frequencies z $gains {
        set f [require_number phase_margin frequency $f]
        if {$previous ne {} && $f <= $previous} {
            fail phase_margin "frequencies do not rise at [show $f] Hz"
        }
        if {$f <= 0} {
            fail phase_margin "frequency [show $f] Hz is not positive"
        }
        if {[llength $z] != 2} {
            fail phase_margin "gain at [show $f] Hz is not a complex value {re im}"
        }
        foreach part $z {
            require_number phase_margin "gain at [show $f] Hz" $part
        }
        set angle [cphase $z]
        if {$phase ne {}} {
            while {$angle - $phase > 180.0} { set angle [expr {$angle - 360.0}] }
            while {$angle - $phase <= -180.0} { set angle [expr {$angle + 360.0}] }
        }
        set phase $angle
        lappend points [list [expr {log10($f)}] [cdb $z] $angle]
        set previous $f
    }
    if {[lindex $points 0 1] < 0.0} {
        if {[lindex $points end 1] >= 0.0} {
            fail phase_margin "the magnitude rises through 1 and never falls back below it"
        }
        foreach point $points {
            if {[lindex $point 1] >= 0.0} {
                fail phase_margin "the magnitude rises through 1 at 10^[format %.3f [lindex $point 0]] Hz"
            }
        }
        return 180.0
    }
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        lassign $low x0 m0 p0
        lassign $high x1 m1 p1
        if {$m0 >= 0.0 && $m1 < 0.0} {
            set share [expr {$m0 / ($m0 - $m1)}]
            set margin [expr {180.0 + $p0 + $share * ($p1 - $p0)}]
            if {$margin < 0.0 || $margin > 180.0} {
                return 0.0
            }
            return $margin
        }
    }
    fail phase_margin "the magnitude is still above 1 at the highest frequency"
}

# dac linearity

# output currents by code from ngspice's "dac_code CODE I_A I_B" lines, in uA;
# every code 0..count-1 must appear once, and the two halves add up
proc meas::code_currents {text count} {
    set currents [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "dac_code"} {
            continue
        }
        if {[llength $words] != 4} {
            fail code_currents "expected 'dac_code CODE I_A I_B', got '[string trim $line]'"
        }
        lassign $words -> code half_a half_b
        if {![string is integer -strict $code] || $code < 0 || $code >= $count} {
            fail code_currents "code '$code' is not in 0..[expr {$count - 1}]"
        }
        if {[dict exists $currents $code]} {
            fail code_currents "code $code appears twice"
        }
        set half_a [require_number code_currents "current of code $code" $half_a]
        set half_b [require_number code_currents "current of code $code" $half_b]
        dict set currents $code [expr {$half_a + $half_b}]
    }
    set result {}
    for {set code 0} {$code < $count} {incr code} {
        if {![dict exists $currents $code]} {
            fail code_currents "no current for code $code"
        }
        lappend result [dict get $currents $code]
    }
    return $result
}

# numeric currents and the step of the line through the first and the last code;
# fewer than 3 codes, or a full scale that does not rise, fail under the caller's name
proc meas::endpoint_step {name currents} {
    set count [llength $currents]
    if {$count < 3} {
        fail $name "need at least 3 codes, got $count"
    }
    set values [lmap value $currents {require_number $name current $value}]
    set first [lindex $values 0]
    set lsb [expr {([lindex $values end] - $first) / ($count - 1)}]
    if {$lsb <= 0.0} {
        fail $name "the last code's current [show [lindex $values end]] is not above the first's [show $first]"
    }
    return [list $values $lsb]
}

# largest distance of any code from the endpoint line, in steps of that line
proc meas::inl {currents} {
    lassign [endpoint_step inl $currents] values lsb
    set first [lindex $values 0]
    set worst 0.0
    set code 0
    foreach value $values {
        set error [expr {abs(($value - $first) / $lsb - $code)}]
        if {$error > $worst} {
            set worst $error
        }
        incr code
    }
    return $worst
}

# largest step between neighbouring codes less one endpoint step, in the same units
proc meas::dnl {currents} {
    lassign [endpoint_step dnl $currents] values lsb
    set worst 0.0
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        set error [expr {abs(($high - $low) / $lsb - 1.0)}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

package provide meas 1.0
