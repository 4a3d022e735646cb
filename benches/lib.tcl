# shared procedures of the tcl benches: decks around channel_core, ngspice runs, netlist walks
source [file join [file dirname [file normalize [info script]]] .. meas meas.tcl]

namespace eval bench {
  variable root [file normalize [file join [file dirname [info script]] ..]]
  variable dir ""
  variable header ""
  variable netlist ""
  variable vdd 0
  variable vddl 0
  variable tone_dbm -15.0
  variable f0 9.5e9

  # signed magnitudes of the sixteen states, i then q
  variable states {
    {31 0} {29 12} {22 22} {12 29} {0 31} {-12 29} {-22 22} {-29 12}
    {-31 0} {-29 -12} {-22 -22} {-12 -29} {0 -31} {12 -29} {22 -22} {29 -12}
  }
  # a node of the bias core that moves with mismatch alone; every deck of a run echoes it
  variable chip_node xbias.e2
  variable chip_values {}
  variable control_ports {
    i_code4 i_code3 i_code2 i_code1 i_code0 q_code4 q_code3 q_code2 q_code1 q_code0 i_zero q_zero
    i_neg q_neg trim3 trim2 trim1 trim0 trim_half hold_i hold_q strobe
  }
}

proc bench::fail {message} {
  puts stderr "bench: $message"
  exit 1
}

proc bench::setting {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    fail "$name is not set; run the bench through signoff"
  }
  return $::env($name)
}

# run folder, corner files and the kit's device libraries for ngspice
proc bench::init {} {
  variable dir; variable header; variable netlist; variable vdd; variable vddl
  set dir [setting SIGNOFF_DIR]
  set header [setting SIGNOFF_HEADER]
  set netlist [setting SIGNOFF_NETLIST]
  set vdd [setting SIGNOFF_VDD]
  set vddl [setting SIGNOFF_VDDL]
  foreach file [list $header $netlist] {
    if {![file readable $file]} { fail "cannot read $file" }
  }
  set osdi [file join [setting PDK_ROOT] ihp-sg13g2 libs.tech ngspice osdi]
  set f [open [file join $dir .spiceinit] w]
  puts $f "set num_threads=1\nset ng_nomodcheck"
  foreach model {psp103 psp103_nqs r3_cmc mosvar} {
    puts $f "osdi [file join $osdi $model.osdi]"
  }
  close $f
  cd $dir
}

# control levels of one state: a dict from channel_core port to 0 or 1
proc bench::controls {state trim half {extra {}}} {
  variable states
  lassign [lindex $states $state] icode qcode
  set levels [dict create]
  foreach {name code} [list i [expr {abs($icode)}] q [expr {abs($qcode)}]] {
    for {set b 4} {$b >= 0} {incr b -1} {
      dict set levels ${name}_code$b [expr {($code >> $b) & 1}]
    }
    dict set levels ${name}_zero [expr {$code == 0}]
  }
  dict set levels i_neg [expr {$icode < 0}]
  dict set levels q_neg [expr {$qcode < 0}]
  for {set b 3} {$b >= 0} {incr b -1} {
    dict set levels trim$b [expr {($trim >> $b) & 1}]
  }
  dict set levels trim_half $half
  foreach name {hold_i hold_q strobe} { dict set levels $name 0 }
  return [dict merge $levels $extra]
}

# deck lines: every control line from a source through a kit buffer on vddl, as the logic drives it
proc bench::control_lines {levels} {
  variable control_ports
  set lines {}
  foreach port $control_ports {
    set level [dict get $levels $port]
    if {[string is integer -strict $level]} {
      lappend lines "v_$port d_$port 0 [expr {$level ? {{vddl}} : 0}]"
    } else {
      lappend lines "v_$port d_$port 0 $level"
    }
    lappend lines "xb_$port $port d_$port vddl 0 sg13g2_buf_2"
  }
  return $lines
}

# title, corner, cells, supplies, the 100 ohm source and load, channel_core
proc bench::core_deck {title levels source} {
  variable header; variable netlist; variable vdd; variable vddl; variable control_ports
  set lines [list $title ".include $header" ".include $netlist" ".include [file join $bench::root cells channel.sp]"]
  lappend lines ".param vdd=$vdd" ".param vddl=$vddl"
  lappend lines "vdd vdd 0 {vdd}" "vddl vddl_pad 0 {vddl}" "lbond vddl_pad vddl 1n" "rvddl vddl_pad vddl 10"
  lappend lines "rsp sp rfin_p 50" "rsn sn rfin_n 50" {*}$source
  lappend lines "rload rfout_p rfout_n 100"

  # the core ahead of the control buffers, as in the whole channel, so every deck of a sample draws alike
  lappend lines "xc rfin_p rfin_n rfout_p rfout_n vdd 0 vddl [join $control_ports] decision channel_core"
  lappend lines {*}[control_lines $levels]
  return $lines
}

# ac drive: 1 v differential behind 100 ohm
proc bench::ac_source {} {
  return {"vsp sp 0 dc 0 ac 0.5" "vsn sn 0 dc 0 ac -0.5"}
}

# tone of the given available power behind 100 ohm differential
proc bench::tone_source {dbm {f 9.5e9}} {
  set peak [expr {sqrt(4 * 100 * 1e-3 * pow(10, $dbm / 10.0)) * sqrt(2) / 2}]
  return [list "vsp sp 0 dc 0 sin(0 $peak $f)" "vsn sn 0 dc 0 sin(0 -$peak $f)"]
}

# echo of the chip node after the operating point, or at time 0 of the first transient
proc bench::chip_probe {lines} {
  variable chip_node
  if {[lsearch -glob $lines "xch *"] >= 0} {
    set core xch.xcore
  } elseif {[lsearch -glob $lines "xc *"] >= 0} {
    set core xc
  } else {
    return $lines
  }
  set node "v($core.$chip_node)"
  set at [lsearch -regexp $lines {^tran\s}]
  if {$at >= 0} {
    set save [lsearch -regexp $lines {^save\s}]
    if {$save >= 0 && $save < $at} {
      lset lines $save "[lindex $lines $save] $node"
    }
    set probe [list "let chip_node = $node\[0\]" "echo chip_node \$&chip_node"]
  } else {
    set at [lsearch -exact $lines op]
    if {$at < 0} { fail "deck has neither an operating point nor a transient to take the chip node from" }
    set probe [list "echo chip_node \$&$node"]
  }
  return [linsert $lines [expr {$at + 1}] {*}$probe]
}

# every deck of one sample must be the same chip: the chip node agrees within 10 uV at one supply, where a sample moves it by millivolts
proc bench::check_chip {} {
  variable chip_values
  if {[llength $chip_values] == 0} { fail "no deck echoed the chip node" }
  foreach item $chip_values {
    lassign $item deck supply value
    puts [format "chip node %-22s vdd %.3f V  %.6f mV" $deck $supply [expr {$value * 1e3}]]
    dict lappend groups $supply $value
  }
  dict for {supply values} $groups {
    set spread [expr {[meas::largest $values] - [meas::smallest $values]}]
    if {$spread > 10e-6} {
      fail [format "decks at vdd %.3f V differ by %.3f uV at the chip node, so they are not one chip" $supply [expr {$spread * 1e6}]]
    }
  }
}

# write a deck into the run folder, run it, and fail on any error or on a transient operating point
proc bench::run {name lines} {
  variable dir; variable chip_values; variable vdd
  set lines [chip_probe $lines]
  set deck [file join $dir $name.sp]
  set f [open $deck w]
  puts $f [join $lines \n]
  puts $f ".end"
  close $f
  set log [file join $dir $name.log]
  set status [catch {exec ngspice -b $deck >& $log} message]
  set f [open $log]; set output [read $f]; close $f
  if {$status} { fail "ngspice failed on $deck: [lindex [split $message \n] 0] (see $log)" }
  foreach pattern {
    {Transient op started} {Timestep too small}
    {timestep too small} {Error:} {error:} {simulation(s) aborted} {no such vector} {is not available}
  } {
    if {[string first $pattern $output] >= 0} { fail "$deck: '$pattern' in $log" }
  }
  if {[regexp -line {^chip_node\s*=?\s*(\S+)\s*$} $output -> value]} {
    if {![meas::is_number $value]} { fail "chip node value '$value' in $log is no number" }
    lappend chip_values [list $name $vdd $value]
  } elseif {[lsearch -glob $lines "xc *"] >= 0 || [lsearch -glob $lines "xch *"] >= 0} {
    fail "no chip node value in $log"
  }
  return $output
}

proc bench::data {name} {
  variable dir
  return [meas::read_wrdata [file join $dir $name]]
}

# differential gain 2 vout / vs of every frequency of an ac run
proc bench::gain_rows {state data} {
  set rows {}
  foreach f [meas::vector $data frequency] p [meas::vector $data v(rfout_p)] n [meas::vector $data v(rfout_n)] {
    lappend rows [list $state $f {*}[meas::cscale [meas::csub $p $n] 2.0]]
  }
  return $rows
}

# complex gain of the sixteen states by ac, trim applied
proc bench::state_table {tag trim half fstart fstop points} {
  set rows {}
  for {set state 0} {$state < 16} {incr state} {
    set lines [core_deck "$tag state $state" [controls $state $trim $half] [ac_source]]
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "op"
    lappend lines "ac lin $points $fstart $fstop" "wrdata $tag.$state.txt v(rfout_p) v(rfout_n)" ".endc"
    run $tag.$state $lines
    lappend rows {*}[gain_rows $state [data $tag.$state.txt]]
  }
  return [meas::make_table $rows]
}

# output tone of one state in a short transient at the calibration tone. Trap
# warps 9.5 ghz upwards by 3% at a 10 ps step, and the filter's i branch loses
# level with frequency where its q branch does not, so a 2 ps step holds the
# warp to 0.1% and the i/q ratio within about 0.01 db of ac. The level is
# settled within 0.005 db after 1 ns.
proc bench::tone_level {tag state trim half} {
  variable f0; variable tone_dbm
  set lines [core_deck "$tag tone" [controls $state $trim $half] [tone_source $tone_dbm $f0]]
  lappend lines ".option method=trap" ".control" "set wr_singlescale" "set wr_vecnames"
  lappend lines "tran 2p 2.5n 0 2p" "let vo = v(rfout_p) - v(rfout_n)" "wrdata $tag.txt vo" ".endc"
  run $tag $lines
  set data [data $tag.txt]
  return [lindex [meas::tone [meas::vector $data time] [meas::vector $data vo] $f0 1.4e-9 2.5e-9] 0]
}

# trim search by output tone, as the loop makes it: q at half a step below each trial code against i
proc bench::trim_search {tag} {
  set reference [tone_level $tag.i 0 8 1]
  set trim 0
  for {set b 3} {$b >= 0} {incr b -1} {
    set trial [expr {$trim | (1 << $b)}]
    set level [tone_level $tag.q$b 4 $trial 0]
    if {$level < $reference} { set trim $trial }
  }
  return $trim
}

# every npn13G2 below an instance, as {name collector emitter} with hierarchical node names
proc bench::subckts {files} {
  set defs [dict create]
  foreach file $files {
    set f [open $file]; set text [read $f]; close $f
    regsub -all {\n\+} $text " " text
    set current ""
    foreach line [split $text \n] {
      set line [string trim [regsub {\$.*$} $line ""]]
      if {$line eq "" || [string index $line 0] eq "*"} continue
      set words [regexp -all -inline {\S+} [string tolower $line]]
      if {[lindex $words 0] eq ".subckt"} {
        set current [lindex $words 1]
        set ports {}
        foreach word [lrange $words 2 end] {
          if {[string first = $word] >= 0} break
          lappend ports $word
        }
        dict set defs $current ports $ports
        dict set defs $current instances {}
      } elseif {[lindex $words 0] eq ".ends"} {
        set current ""
      } elseif {$current ne "" && [string index [lindex $words 0] 0] eq "x"} {
        set nodes {}
        foreach word [lrange $words 1 end] {
          if {[string first = $word] >= 0} break
          lappend nodes $word
        }
        dict with defs $current { lappend instances [list [lindex $words 0] [lrange $nodes 0 end-1] [lindex $nodes end]] }
      }
    }
  }
  return $defs
}

proc bench::npn_list {defs cell path map} {
  set found {}
  foreach instance [dict get $defs $cell instances] {
    lassign $instance name nodes model
    set mapped {}
    foreach node $nodes {
      if {[dict exists $map $node]} {
        lappend mapped [dict get $map $node]
      } elseif {$node in {0 vss gnd}} {
        lappend mapped 0
      } else {
        lappend mapped $path.$node
      }
    }
    if {$model eq "npn13g2"} {
      lappend found [list $path.$name [lindex $mapped 0] [lindex $mapped 2]]
    } elseif {[dict exists $defs $model]} {
      set inner [dict create]
      foreach port [dict get $defs $model ports] node $mapped { dict set inner $port $node }
      lappend found {*}[npn_list $defs $model $path.$name $inner]
    }
  }
  return $found
}

# ngspice expression of a node
proc bench::node {name} {
  if {$name eq "0"} { return 0 }
  return "v($name)"
}

# piecewise-linear control levels: segments of {start_s levels}, 100 ps edges, through the kit buffers
proc bench::sequence {segments} {
  variable control_ports
  set waves [dict create]
  foreach port $control_ports {
    set events [lmap segment $segments { list [lindex $segment 0] [dict get [lindex $segment 1] $port] }]
    dict set waves $port "pwl([join [logic_points $events %.4g]])"
  }
  return $waves
}

# pwl points of a logic level from {time level} events, 100 ps edges
proc bench::logic_points {events format} {
  set points {}
  set previous ""
  foreach event $events {
    lassign $event time level
    if {$previous eq ""} {
      lappend points 0 [expr {$level ? "{vddl}" : 0}]
    } elseif {$level != $previous} {
      lappend points [format $format $time] [expr {$previous ? "{vddl}" : 0}]
      lappend points [format $format [expr {$time + 100e-12}]] [expr {$level ? "{vddl}" : 0}]
    }
    set previous $level
  }
  return $points
}

# hierarchical npn13G2 of channel_core instance xc, as {name collector emitter}
proc bench::core_npns {} {
  variable netlist; variable root
  set defs [subckts [list $netlist [file join $root cells channel.sp]]]
  set map [dict create]
  foreach port [dict get $defs channel_core ports] { dict set map $port $port }
  dict set map vss 0
  return [npn_list $defs channel_core xc $map]
}

# the whole channel with its logic: clock, reset release, state inputs, tone and vddl ripple
# clock rising edges at 12.5 ns + k 25 ns; release and state changes fall between edges
variable bench::clock_period 25e-9
variable bench::clock_offset 12.5e-9
variable bench::release 15e-9

# largest time step of the whole-channel transients
variable bench::step 10p

proc bench::logic_source {name points} {
  return [list "v_$name s_$name 0 pwl([join $points])" "r_$name s_$name $name 1k" "c_$name $name 0 5f"]
}

proc bench::channel_deck {title stop states ripple_deg} {
  variable header; variable netlist; variable vdd; variable vddl; variable root
  variable clock_period; variable clock_offset; variable release; variable f0; variable tone_dbm
  set lines [list $title ".include $header" ".include $netlist"]
  lappend lines ".include [file join $root cells channel.sp]" ".include [file join $root cells ctrl.sp]"
  lappend lines ".model ctrl_cosim d_cosim simulation=\"ivlng\" sim_args=\[\"[file join $root build rtl ctrl.vvp]\"\]"
  lappend lines ".param vdd=$vdd" ".param vddl=$vddl"
  lappend lines "vdd vdd 0 {vdd}"

  # 50 mv of 10 mhz ripple on the logic supply behind the bond wire, with the given phase at the i hold,
  # which the logic takes four clocks after the first rising edge after release
  set edge [expr {$clock_offset + ceil(($release - $clock_offset) / $clock_period) * $clock_period}]
  set hold [expr {$edge + 4 * $clock_period}]
  set phase [expr {fmod($ripple_deg - 360.0 * 10e6 * $hold, 360.0)}]
  if {$phase < 0} { set phase [expr {$phase + 360.0}] }
  lappend lines "vddl vddl_pad 0 sin({vddl} 0.05 10meg 0 0 $phase)" "lbond vddl_pad vddl 1n" "rbond vddl_pad vddl 10"

  # 40 mhz clock with 100 ps edges through 50 ohm
  set high [expr {$clock_period / 2 - 100e-12}]
  lappend lines "vclk s_clk 0 pulse(0 {vddl} [format %.4g $clock_offset] 100p 100p [format %.4g $high] [format %.4g $clock_period])"
  lappend lines "rclk s_clk clk 50" "cclk clk 0 5f"
  lappend lines {*}[logic_source rst_n [list 0 0 [format %.4g $release] 0 [format %.4g [expr {$release + 100e-12}]] {{vddl}}]]

  # state inputs: a list of {time state}
  foreach bit {3 2 1 0} {
    set events [lmap item $states { list [lindex $item 0] [expr {([lindex $item 1] >> $bit) & 1}] }]
    lappend lines {*}[logic_source state$bit [logic_points $events %.5g]]
  }

  lappend lines "rsp sp rfin_p 50" "rsn sn rfin_n 50" {*}[tone_source $tone_dbm $f0]
  lappend lines "rload rfout_p rfout_n 100"
  lappend lines "xch rfin_p rfin_n rfout_p rfout_n vdd 0 vddl clk rst_n state3 state2 state1 state0 cal_done cal_sat trim3 trim2 trim1 trim0 channel"
  lappend lines "ccal_done cal_done 0 50f" "ccal_sat cal_sat 0 50f" "ctrim3 trim3 0 50f" "ctrim2 trim2 0 50f" "ctrim1 trim1 0 50f" "ctrim0 trim0 0 50f"

  # about 100 points a nanosecond; gear with the default tolerance needed twice as many
  lappend lines ".option method=trap reltol=3e-3"
  return $lines
}

# complex gain of one state at one frequency
proc bench::state_gain {tag state trim half f} {
  set lines [core_deck "$tag state $state" [controls $state $trim $half] [ac_source]]
  lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "op"
  lappend lines "ac lin 1 $f $f" "wrdata $tag.txt v(rfout_p) v(rfout_n)" ".endc"
  run $tag $lines
  return [lrange [lindex [gain_rows $state [data $tag.txt]] 0] 2 3]
}

# complex gains of states 0 and 4 at 9.5 ghz for a trim code
proc bench::balance_gains {tag trim half} {
  variable f0
  return [list [state_gain $tag.0 0 $trim $half $f0] [state_gain $tag.4 4 $trim $half $f0]]
}

# |20 log10 |g4 / g0|| at 9.5 ghz for a trim code
proc bench::balance {tag trim half} {
  lassign [balance_gains $tag $trim $half] g0 g4
  return [expr {abs([meas::cdb $g4] - [meas::cdb $g0])}]
}
