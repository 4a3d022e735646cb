# modulator alone: gain per unit of tail current at codes 12, 22, 29 and 31, i path, 9.5 ghz
source [file join [file dirname [info script]] lib.tcl]
bench::init

# the tails are ptat, 96.8 ua a unit at 27 c, as the bias makes them
set unit [expr {96.8e-6 * ([bench::setting SIGNOFF_TEMP] + 273.15) / 300.15}]
set per_unit {}
set phases {}
foreach code {12 22 29 31} {
  set half [expr {$code * $unit / 2}]
  set lines [list "vm gain at code $code" ".include $bench::header" ".include $bench::netlist"]
  lappend lines ".param vdd=$bench::vdd" "vdd vdd 0 {vdd}" "vbl vbl 0 1.4"
  lappend lines "vip ip vbl dc 0 ac 0.5" "vin in vbl dc 0 ac -0.5" "rqp qp vbl 80" "rqn qn vbl 80"
  # the i dac steers every unit it does not use into the i dummy doublet; the q dac sits at code 0
  set spare [expr {(31 - $code) * $unit / 2}]
  lappend lines "iia ti_a 0 $half" "iib ti_b 0 $half" "iqa tq_a 0 0" "iqb tq_b 0 0" "ida di_a 0 $spare" "idb di_b 0 $spare"
  lappend lines "idqa dq_a 0 [expr {31 * $unit / 2}]" "idqb dq_b 0 [expr {31 * $unit / 2}]"
  lappend lines "vpi pi 0 {vdd-0.4}" "vni ni 0 {vdd-0.8}" "vpq pq 0 {vdd-0.4}" "vnq nq 0 {vdd-0.8}"
  lappend lines "xlp vdd outp ind l=3n" "xln vdd outn ind l=3n" "rload outp outn 100"
  lappend lines "xvm ip in qp qn outp outn vdd vdd ti_a ti_b tq_a tq_b di_a di_b dq_a dq_b pi ni pq nq vdd 0 vm"
  lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "op" "ac lin 1 9.5e9 9.5e9" "let vo = v(outp) - v(outn)" "wrdata vmgain.$code.txt vo" ".endc"
  bench::run vmgain.$code $lines
  set vo [lindex [meas::vector [bench::data vmgain.$code.txt] vo] 0]
  set gain [meas::cmag $vo]
  lappend per_unit [expr {$gain / $code}]
  lappend phases [meas::cphase $vo]
  puts [meas::figure gain_per_unit_$code [expr {$gain / $code}]]
}
set mean [expr {[tcl::mathop::+ {*}$per_unit] / 4.0}]
set spread [expr {100 * ([meas::largest $per_unit] - [meas::smallest $per_unit]) / $mean}]
puts [meas::figure full_scale_gain_db [expr {20 * log10([lindex $per_unit end] * 31)}]]
puts [meas::figure gm_spread_pct $spread]

# the phase moves with the code where the collector nodes are slow against the quads' gm
set offsets [lmap phase $phases {meas::wrap [expr {$phase - [lindex $phases end]}]}]
puts [meas::figure phase_spread_deg [expr {[meas::largest $offsets] - [meas::smallest $offsets]}]]
