# design bench: the loop's trim search by short transients at the calibration tone, then the
# split between the balance at the tone and at small signal of the code it found
source [file join [file dirname [info script]] lib.tcl]
bench::init

set code [bench::trim_search split.trim]
set gains [bench::balance_gains split.ac $code 1]
set tone_i [bench::tone_level split.tone.0 0 $code 1]
set tone_q [bench::tone_level split.tone.4 4 $code 1]
lassign [meas::balance_split $tone_i $tone_q {*}$gains] split tone_db small_db
bench::check_chip
puts [meas::figure trim_code $code]
puts [meas::figure tone_balance_db $tone_db]
puts [meas::figure small_balance_db $small_db]
puts [meas::figure balance_split_db $split]
