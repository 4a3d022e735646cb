cmp: offset and delay at three input levels, inputs ramped across the threshold, overdrive recovery and the input range
* ina ramps from -12 mv to +12 mv about inb over 64 strobes and back again
* each input is a detector buffer output, about 1 kohm with its route
* the input levels span the buffered readings from no signal to a trial 1.6 db above a -15 dbm tone

.param span=24m
.param cm_low=1.0 cm_mid=1.35 cm_high=1.75

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* preamplifier tail reference as the detector makes it, 25 ua ptat into a diode
bib vdd nbias i=25u*(temper+273.15)/300.15   $ stands in for the detector's nbias line, ptat as the bias makes it
xnd nbias nbias 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
cnbias nbias 0 0.34p

* 40 mhz strobe, high in the second half of each period, 100 ps edges into a kit buffer
vst strobe_s 0 pulse(0 {vddl} 12.5n 100p 100p 12.4n 25n)
xbst strobe strobe_s vddl 0 sg13g2_buf_2
cw_strobe strobe 0 15f

* ramp up over 64 strobes from 2.5 ns, then down
.param t0=2.5n tup={2.5n+64*25n}
vramp ramp 0 pwl(0 {-span/2} {t0} {-span/2} {tup} {span/2} {tup+64*25n} {-span/2})

.subckt source out level ramp vss
bsrc drive vss v=v(level)+v(ramp)
rsrc drive out 1k
cw_out out vss 10f
.ends source

vlow low 0 {cm_low}
vmid mid 0 {cm_mid}
vhigh high 0 {cm_high}
vzero zero 0 0

xsa1 ina1 low ramp 0 source
xsb1 inb1 low zero 0 source
xsa2 ina2 mid ramp 0 source
xsb2 inb2 mid zero 0 source
xsa3 ina3 high ramp 0 source
xsb3 inb3 high zero 0 source

xcmp1 ina1 inb1 strobe decision1 nbias vdd vddl 0 cmp
xcmp2 ina2 inb2 strobe decision2 nbias vdd vddl 0 cmp
xcmp3 ina3 inb3 strobe decision3 nbias vdd vddl 0 cmp

* next stage: input bridge of the logic and its route
cw_decision1 decision1 0 10f
cw_decision2 decision2 0 10f
cw_decision3 decision3 0 10f

* overdrive recovery: the loop's last four strobes, one every 50 ns in the second half of a hold
* the last difference stays for 350 ns and then flips, which gives the settled output and the gain
* comparator 4 sees +45, -145, -45 and +2.6 mv, comparator 5 the same with the signs swapped
* own supplies, so the current figures above keep to comparators 1 to 3
.param od_level=1.1
vdd_od vdd_od 0 {vdd}
vddl_od vddl_od 0 {vddl}
vst_od strobe_od_s 0 pulse(0 {vddl} 37.5n 100p 100p 12.4n 50n)
xbst_od strobe_od strobe_od_s vddl_od 0 sg13g2_buf_2
cw_strobe_od strobe_od 0 15f
vod od 0 pwl(0 45m 50n 45m 51n -145m 100n -145m 101n -45m 150n -45m 151n 2.6m 500n 2.6m 501n -2.6m)
vodm odm 0 pwl(0 -45m 50n -45m 51n 145m 100n 145m 101n 45m 150n 45m 151n -2.6m 500n -2.6m 501n 2.6m)
vlevel_od level_od 0 {od_level}
xsa4 ina4 level_od od 0 source
xsb4 inb4 level_od zero 0 source
xsa5 ina5 level_od odm 0 source
xsb5 inb5 level_od zero 0 source
xcmp4 ina4 inb4 strobe_od decision4 nbias vdd_od vddl_od 0 cmp
xcmp5 ina5 inb5 strobe_od decision5 nbias vdd_od vddl_od 0 cmp
cw_decision4 decision4 0 10f
cw_decision5 decision5 0 10f

* input range: a strobe every 50 ns, the held level stepped from 0.95 to 1.65 v in eight groups of eight strobes
* the moving input takes q minus i of +125, -125, +250, -250, +20, -20, +5 and -5 mv in each group
* as the tracked q reading does while the trim settles, it first swings, 27.5 ns before the strobe, down to 0.85 v
* (no signal) ahead of a positive difference, or up by as much above the held level (1.9 v at most) ahead of a negative one
* it then returns with the detector's 4 ns time constant, scaled to land on its final level when the q hold is taken,
* 12.5 ns before the strobe
* comparator 6 sees the moving input on ina as in the channel, comparator 7 on inb
.param range_period=50n
.func range_held(k) {0.95 + 0.1*floor(k/8)}
.func range_diff(k) {((k - 8*floor(k/8)) == 0) ? 125m : ((k - 8*floor(k/8)) == 1) ? -125m :
+ ((k - 8*floor(k/8)) == 2) ? 250m : ((k - 8*floor(k/8)) == 3) ? -250m :
+ ((k - 8*floor(k/8)) == 4) ? 20m : ((k - 8*floor(k/8)) == 5) ? -20m :
+ ((k - 8*floor(k/8)) == 6) ? 5m : -5m}
.func range_final(k) {range_held(k) + range_diff(k)}
.func range_swing(k) {range_diff(k) > 0 ? 0.85 : min(2*range_held(k) - 0.85, 1.9)}
.func range_edge(x) {min(max(x/1n, 0), 1)}
.func range_return(x) {(1 - exp(-min(max(x, 0), 14n)/4n))/(1 - exp(-14n/4n))}
vdd_rg vdd_rg 0 {vdd}
vddl_rg vddl_rg 0 {vddl}
vst_rg strobe_rg_s 0 pulse(0 {vddl} 37.5n 100p 100p 12.4n {range_period})
xbst_rg strobe_rg strobe_rg_s vddl_rg 0 sg13g2_buf_2
cw_strobe_rg strobe_rg 0 15f
bheld held 0 v=range_held(floor(time/range_period))
bmoving moving 0 v=range_final(max(floor(time/range_period) - 1, 0))
+ + (range_swing(floor(time/range_period)) - range_final(max(floor(time/range_period) - 1, 0)))*range_edge(time - range_period*floor(time/range_period) - 10n)
+ + (range_final(floor(time/range_period)) - range_swing(floor(time/range_period)))*range_return(time - range_period*floor(time/range_period) - 11n)
xsa6 ina6 moving zero 0 source
xsb6 inb6 held zero 0 source
xsa7 ina7 held zero 0 source
xsb7 inb7 moving zero 0 source
xcmp6 ina6 inb6 strobe_rg decision6 nbias vdd_rg vddl_rg 0 cmp
xcmp7 ina7 inb7 strobe_rg decision7 nbias vdd_rg vddl_rg 0 cmp
cw_decision6 decision6 0 10f
cw_decision7 decision7 0 10f

.option method=gear reltol=1e-4
.control
set num_threads=1
save strobe vddl decision1 decision2 decision3 ina1 inb1 ina2 inb2 ina3 inb3 i(vddl) i(vdd) xcmp2.pre_p xcmp2.pre_n
+ decision4 decision5 xcmp4.pre_p xcmp4.pre_n xcmp5.pre_p xcmp5.pre_n
+ decision6 decision7 held moving xcmp6.pre_p xcmp6.pre_n xcmp7.pre_p xcmp7.pre_n
op
tran 50p 3.2025u
let half = v(vddl)[0]/2
let worst = 0
let worst_hysteresis = 0
let slowest = 0
foreach k 1 2 3
  let diff = v(ina$k) - v(inb$k)
  let t_up = -1
  let t_down = -1
  meas tran t_up when v(decision$k)=$&half rise=1 from=20n
  meas tran t_down when v(decision$k)=$&half fall=1 from=1.65u
  if t_up < 0 or t_down < 0
    echo "cmp bench: comparator $k never crossed its threshold"
    quit 1
  end

  * each decision follows the rising strobe edge at 12.5 ns plus a multiple of 25 ns
  let s_up = floor((t_up - 12.5n)/25n)*25n + 12.5n
  let s_down = floor((t_down - 12.5n)/25n)*25n + 12.5n
  let s_up_before = s_up - 25n
  let s_down_before = s_down - 25n
  meas tran d_up find diff at=$&s_up
  meas tran d_up_before find diff at=$&s_up_before
  meas tran d_down find diff at=$&s_down
  meas tran d_down_before find diff at=$&s_down_before
  let up = (d_up + d_up_before)/2
  let down = (d_down + d_down_before)/2

  * the ramp moves 0.375 mv a strobe, so the figures are rounded to 0.01 mv
  let offset_mv = floor(100000*abs(up + down)/2 + 0.5)/100
  let hysteresis_mv = floor(100000*abs(up - down) + 0.5)/100
  let delay_ns = floor(1e11*(t_up - s_up) + 0.5)/100
  echo "offset_mv_$k = $&offset_mv"
  echo "hysteresis_mv_$k = $&hysteresis_mv"
  echo "delay_ns_$k = $&delay_ns"
  if offset_mv > worst
    let worst = offset_mv
  end
  if hysteresis_mv > worst_hysteresis
    let worst_hysteresis = hysteresis_mv
  end
  if delay_ns > slowest
    let slowest = delay_ns
  end
end
meas tran supply avg i(vddl) from=100n to=1.6u
meas tran preamp avg i(vdd) from=100n to=1.6u
meas tran pre_level avg v(xcmp2.pre_p) from=100n to=1.6u
let icmp_ua = -1e6*supply/3
let ipre_ua = -1e6*preamp/3
let pre_level_v = pre_level
echo "offset_mv = $&worst"
echo "hysteresis_mv = $&worst_hysteresis"
echo "delay_ns = $&slowest"
echo "icmp_ua = $&icmp_ua"
echo "ipre_ua = $&ipre_ua"
echo "pre_level_v = $&pre_level_v"

* overdrive recovery, read 0.5 ns before a strobe: the last at 187.5 ns, settled at 487.5 and 837.5 ns
let worst_error = 0
let wrong = 0
let pre4 = v(xcmp4.pre_p) - v(xcmp4.pre_n)
let pre5 = v(xcmp5.pre_p) - v(xcmp5.pre_n)
foreach k 4 5
  * a failed meas keeps the value set here, which no node of the bench can reach
  let before_last = 99
  let settled_last = 99
  let settled_flip = 99
  let last_decision = 99
  meas tran before_last find pre$k at=187n
  meas tran settled_last find pre$k at=487n
  meas tran settled_flip find pre$k at=837n
  meas tran last_decision find v(decision$k) at=197.5n
  if before_last > 50 or settled_last > 50 or settled_flip > 50 or last_decision > 50
    echo "cmp bench: comparator $k was not measured at the last strobe or when settled"
    quit 1
  end

  * the last difference is +2.6 mv on comparator 4 and -2.6 mv on comparator 5
  if $k = 4
    let gain = (settled_last - settled_flip)/5.2m
    let right = last_decision gt half
  else
    let gain = (settled_flip - settled_last)/5.2m
    let right = last_decision lt half
  end
  if gain < 1
    echo "cmp bench: comparator $k preamplifier gain $&gain, the settled points are not valid"
    quit 1
  end
  let pre_mv = floor(1e4*before_last + 0.5)/10
  let settled_mv = floor(1e4*settled_last + 0.5)/10
  let error_mv = floor(1e5*abs(before_last - settled_last)/gain + 0.5)/100
  let gain_round = floor(10*gain + 0.5)/10
  echo "overdrive_pre_mv_$k = $&pre_mv"
  echo "overdrive_settled_mv_$k = $&settled_mv"
  echo "overdrive_error_mv_$k = $&error_mv"
  echo "pre_gain_$k = $&gain_round"
  echo "overdrive_right_$k = $&right"
  if error_mv > worst_error
    let worst_error = error_mv
  end
  if right < 0.5
    let wrong = wrong + 1
  end
end
echo "overdrive_error_mv = $&worst_error"
echo "overdrive_wrong = $&wrong"

* input range, read 0.5 ns before each strobe and 10 ns after it
let range_wrong = 0
let range_least = 1e3
let range_low = 1e3
let range_high = -1e3
let pre6 = v(xcmp6.pre_p) - v(xcmp6.pre_n)
let pre7 = v(xcmp7.pre_n) - v(xcmp7.pre_p)
let k = 0
while k < 64
  let t_before = 37n + k*50n
  let t_after = 47.5n + k*50n
  foreach c 6 7
    let level_held = 99
    let level_moving = 99
    let pre_before = 99
    let decided = 99
    meas tran level_held find v(held) at=$&t_before
    meas tran level_moving find v(moving) at=$&t_before
    meas tran pre_before find pre$c at=$&t_before
    meas tran decided find v(decision$c) at=$&t_after
    if level_held > 50 or level_moving > 50 or pre_before > 50 or decided > 50
      echo "cmp bench: comparator $c was not measured at range strobe $&k"
      quit 1
    end

    * comparator 6 decides high when the moving input is the higher, comparator 7 the other way round
    let higher = level_moving gt level_held
    if $c = 7
      let higher = 1 - higher
    end
    let sign = 2*(level_moving gt level_held) - 1
    let right_mv = 1e3*sign*pre_before
    if (decided gt half) ne higher
      let range_wrong = range_wrong + 1
      echo "cmp bench: comparator $c decided range strobe $&k the wrong way, held $&level_held v, moving $&level_moving v"
    end
    if right_mv < range_least
      let range_least = right_mv
    end
    if level_moving < range_low
      let range_low = level_moving
    end
    if level_moving > range_high
      let range_high = level_moving
    end
  end
  let k = k + 1
end
let range_least_pre_mv = floor(10*range_least + 0.5)/10
let range_low_v = floor(1000*range_low + 0.5)/1000
let range_high_v = floor(1000*range_high + 0.5)/1000
echo "range_wrong = $&range_wrong"
echo "range_least_pre_mv = $&range_least_pre_mv"
echo "range_low_v = $&range_low_v"
echo "range_high_v = $&range_high_v"
.endc
.end
