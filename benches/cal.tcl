# start-up calibration of the whole channel with its logic, its readout budget, then the trimmed and untrimmed balance by ac
source [file join [file dirname [info script]] lib.tcl]
bench::init

set ripple_deg [expr {[info exists ::env(SIGNOFF_RIPPLE_DEG)] ? $::env(SIGNOFF_RIPPLE_DEG) : 90}]
set stop [expr {$bench::release + 385e-9}]
set tracked xch.xcore.xdet.tr
set held_i xch.xcore.xdet.hi
set held_q xch.xcore.xdet.hq
set read_i xch.xcore.rd_i
set read_q xch.xcore.rd_q
set pre_p xch.xcore.xcmp.pre_p
set pre_n xch.xcore.xcmp.pre_n
set probes [list v(cal_done) v(cal_sat) v(trim3) v(trim2) v(trim1) v(trim0) v(xch.hold_i) v(xch.hold_q) v(xch.strobe) \
  v($tracked) v($held_i) v($held_q) v(xch.xcore.iref_i) v($read_i) v($read_q) v($pre_p) v($pre_n) v(xch.decision)]
set lines [bench::channel_deck "cal" $stop {{0 0}} $ripple_deg]
lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "save [join $probes]"
lappend lines "tran $bench::step [format %.4g $stop] 0 $bench::step" "wrdata cal.txt [join $probes]" ".endc"
bench::run cal $lines

set data [bench::data cal.txt]
set times [meas::vector $data time]
set half [expr {$bench::vddl / 2}]
foreach name [list cal_done cal_sat trim3 trim2 trim1 trim0 xch.hold_i xch.hold_q xch.strobe $tracked $held_i $held_q $read_i $read_q $pre_p $pre_n xch.decision] {
  set wave($name) [meas::vector $data v($name)]
}
set end [lindex $times end]
set done [lindex [meas::crossings $times $wave(cal_done) $half rising] 0]
if {$done eq ""} { bench::fail "cal_done never rose" }
set code 0
foreach bit {3 2 1 0} {
  set code [expr {$code | (([meas::at $times $wave(trim$bit) $end] > $half) << $bit)}]
}
set saturated [expr {[meas::at $times $wave(cal_sat) $end] > $half}]

# every reading is taken 0.5 ns ahead of its strobe and looked at again 5 ns after it,
# against the no-signal level of the same run, which is the operating point before the tone
set windows [meas::strobe_windows $times $wave(xch.hold_q) $wave(xch.strobe) $half 0.5e-9 5e-9]
if {[llength $windows] != 4} { bench::fail "found [llength $windows] strobes inside the q holds, not 4" }
set rest_i [lindex $wave($held_i) 0]
set rest_q [lindex $wave($held_q) 0]
set kick 0.0
set index 0
set levels {}
set wrong 0
foreach window $windows {
  lassign $window before after
  foreach name [list $held_i $held_q] {
    set change [expr {1e3 * abs([meas::at $times $wave($name) $after] - [meas::at $times $wave($name) $before])}]
    set kick [meas::largest [list $kick $change]]
  }
  set reading_i [expr {[meas::at $times $wave($held_i) $before] - $rest_i}]
  set reading_q [expr {[meas::at $times $wave($held_q) $before] - $rest_q}]
  set level_i [meas::at $times $wave($read_i) $before]
  set level_q [meas::at $times $wave($read_q) $before]
  lappend levels $level_i $level_q
  set preamplifier [expr {[meas::at $times $wave($pre_p) $before] - [meas::at $times $wave($pre_n) $before]}]
  puts [format "strobe %d at %.2f ns: reading i %.2f mV, q %.2f mV, comparator inputs i %.4f V, q %.4f V, preamplifier %.1f mV" \
    $index [expr {($before + 0.5e-9) * 1e9}] [expr {$reading_i * 1e3}] [expr {$reading_q * 1e3}] $level_i $level_q \
    [expr {1e3 * $preamplifier}]]
  if {([meas::at $times $wave(xch.decision) $after] > $half) != ($level_q > $level_i)} {
    puts "strobe $index was decided the wrong way"
    incr wrong
  }
  if {$index == 0} { set first_i $reading_i }
  incr index
}
set drift [expr {1e3 * abs($reading_i - $first_i)}]

# settling: the tracked output's move over the last 5 ns before each q hold
set rest [lindex $wave($tracked) 0]
set settle 0.0
foreach hold [meas::crossings $times $wave(xch.hold_q) $half rising] {
  set late [expr {[meas::at $times $wave($tracked) $hold] - $rest}]
  set early [expr {[meas::at $times $wave($tracked) [expr {$hold - 5e-9}]] - $rest}]
  if {$late <= 0 || $early <= 0} { bench::fail "no detector reading before the q hold at [format %.2f [expr {$hold * 1e9}]] ns" }
  set settle [meas::largest [list $settle [expr {abs(20 * log10($late / $early))}]]]
}

# ripple: the 10 mhz part of the tracked output over the last period before the i hold
set hold_i [lindex [meas::crossings $times $wave(xch.hold_i) $half rising] 0]
if {$hold_i eq ""} { bench::fail "hold_i never rose" }
set ripple [expr {1e3 * [meas::ripple $times $wave($tracked) 10e6 [expr {$hold_i - 100e-9}] $hold_i]}]

# bias at reset release against its settled value, through the i dac's gate line, which no trim moves
set gate [meas::vector $data v(xch.xcore.iref_i)]
set moved [expr {1e3 * abs([meas::at $times $gate $bench::release] - [meas::at $times $gate $end])}]

# small-signal balance at the code found and at the reset code, and the balance
# of the same code at the calibration tone in short transients of each path
set gains [bench::balance_gains cal.trimmed $code 1]
set trimmed [expr {abs([meas::cdb [lindex $gains 1]] - [meas::cdb [lindex $gains 0]])}]
set tone_i [bench::tone_level cal.tone.0 0 $code 1]
set tone_q [bench::tone_level cal.tone.4 4 $code 1]
lassign [meas::balance_split $tone_i $tone_q {*}$gains] split tone_db small_db
set untrimmed [bench::balance cal.untrimmed 8 1]
set lines [bench::core_deck "cal drive" [bench::controls 2 $code 1] [bench::ac_source]]
lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "op" "ac lin 1 9.5e9 9.5e9"
lappend lines "let di = v(xc.ip) - v(xc.in)" "let dq = v(xc.qp) - v(xc.qn)" "wrdata cal.drive.txt di dq" ".endc"
bench::run cal.drive $lines
set drive [bench::data cal.drive.txt]
set drive_db [expr {[meas::cdb [lindex [meas::vector $drive di] 0]] - [meas::cdb [lindex [meas::vector $drive dq] 0]]}]
bench::check_chip

# readout budget lines in db of the smaller reading
set smaller [meas::smallest [list $reading_i $reading_q]]
if {$smaller <= 0} { bench::fail "a held reading lies at or below its no-signal level" }
proc in_db {mv reading} { expr {20 * log10(1 + 1e-3 * $mv / $reading)} }

puts [meas::figure trim_code $code]
puts [meas::figure cal_sat $saturated]
puts [meas::figure hold_i_ns [expr {($hold_i - $bench::release) * 1e9}]]
puts [meas::figure ripple_deg $ripple_deg]
puts [meas::figure reading_i_mv [expr {1e3 * $reading_i}]]
puts [meas::figure reading_q_mv [expr {1e3 * $reading_q}]]
puts [meas::figure settle_db $settle]
puts [meas::figure kick_mv $kick]
puts [meas::figure kick_db [in_db $kick $smaller]]
puts [meas::figure hold_drift_mv $drift]
puts [meas::figure ripple_mv $ripple]
puts [meas::figure ripple_db [in_db $ripple $smaller]]
puts [meas::figure bias_gate_release_mv $moved]
puts [meas::figure drive_imbalance_db $drive_db]
puts [meas::figure cal_time_ns [expr {($done - $bench::release) * 1e9}]]
puts [meas::figure imbalance_db $trimmed]
puts [meas::figure untrimmed_imbalance_db $untrimmed]
puts [meas::figure tone_balance_db $tone_db]
puts [meas::figure small_balance_db $small_db]
puts [meas::figure balance_split_db $split]
puts [meas::figure min_reading_mv [expr {1e3 * $smaller}]]
puts [meas::figure wrong_decisions $wrong]
puts [meas::figure rest_input_v [lindex $wave($read_i) 0]]
puts [meas::figure low_input_v [meas::smallest $levels]]
puts [meas::figure high_input_v [meas::largest $levels]]
puts [meas::figure peak_input_v [meas::largest [concat $wave($read_i) $wave($read_q)]]]
