# dac alone: output current of every code into the doublets' emitters
source [file join [file dirname [info script]] lib.tcl]
bench::init

# ptat reference of two units into the diode fingers, 48.4 ua a unit at 27 c, as the bias makes it
set temp [bench::setting SIGNOFF_TEMP]
set reference [expr {2 * 48.4e-6 * ($temp + 273.15) / 300.15}]

# each output and dump feeds the emitters of one doublet half as in vm (x8, x8 and x4 units)
# with its bases at the filter's 1.40 v, so the tail level moves with the code as in the
# channel; a 0 v source in each emitter line reads the current. vsw is the bias's 1.2 v rail.
set lines [list "dac inl" ".include $bench::header" ".include $bench::netlist"]
lappend lines ".param vdd=$bench::vdd" ".param vddl=$bench::vddl"
lappend lines "vdd vdd 0 {vdd}" "vsw vsw 0 1.2" "vbase base 0 1.40" "iref vdd iref dc $reference"
foreach port {c4 c3 c2 c1 c0 zero} {
  lappend lines "v$port $port 0 0"
}
lappend lines "xdac outa outb dumpa dumpb iref c4 c3 c2 c1 c0 zero vdd vsw 0 dac"
foreach port {outa outb dumpa dumpb} {
  lappend lines "v$port ${port}_e $port 0"
  lappend lines "x${port}1 vdd base ${port}_e 0 npn13G2 Nx=8" "x${port}2 vdd base ${port}_e 0 npn13G2 Nx=8" "x${port}3 vdd base ${port}_e 0 npn13G2 Nx=4"
}

# each code's operating point starts afresh, and near full scale at fast_hot one sample's
# did not converge from zero; the emitters start near their level instead
lappend lines ".nodeset v(outa_e)=0.6 v(outb_e)=0.6 v(dumpa_e)=0.6 v(dumpb_e)=0.6 v(outa)=0.6 v(outb)=0.6 v(dumpa)=0.6 v(dumpb)=0.6"

# one operating point a code, the two tail currents echoed in ua
lappend lines ".control"
for {set code 0} {$code < 32} {incr code} {
  for {set bit 4} {$bit >= 0} {incr bit -1} {
    lappend lines "alter vc$bit dc = [expr {($code >> $bit) & 1 ? $bench::vddl : 0}]"
  }
  lappend lines "alter vzero dc = [expr {$code == 0 ? $bench::vddl : 0}]"
  lappend lines "op" "let ia = vouta#branch * 1e6" "let ib = voutb#branch * 1e6" "echo dac_code $code \$&ia \$&ib"
}
lappend lines ".endc"
set output [bench::run dacinl $lines]

set currents [meas::code_currents $output 32]
set lsb [expr {([lindex $currents end] - [lindex $currents 0]) / 31}]
puts [meas::figure code0_ua [lindex $currents 0]]
puts [meas::figure full_scale_ua [lindex $currents end]]
puts [meas::figure lsb_ua $lsb]
puts [meas::figure dnl_lsb [meas::dnl $currents]]

# endpoint line through codes 0 and 31
puts [meas::figure inl_lsb [meas::inl $currents]]
