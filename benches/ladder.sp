reference ladder taps, switch resistance, vref settling after a code step and after latch kickback

.param first=7 second=7

vsupply vdd 0 {vdd}
vground vss 0 0
* own supply source, so that the ladder current can be read
vladdersupply vddladder 0 {vdd}

* trim code from the logic through 300 ohm with 100 ps edges, stepping at 20 ns
vtrim0 trimsource0 0 pwl(0 {vdd*(first-2*floor(first/2))} 20n {vdd*(first-2*floor(first/2))} 20.1n {vdd*(second-2*floor(second/2))})
vtrim1 trimsource1 0 pwl(0 {vdd*(floor(first/2)-2*floor(first/4))} 20n {vdd*(floor(first/2)-2*floor(first/4))} 20.1n {vdd*(floor(second/2)-2*floor(second/4))})
vtrim2 trimsource2 0 pwl(0 {vdd*(floor(first/4)-2*floor(first/8))} 20n {vdd*(floor(first/4)-2*floor(first/8))} 20.1n {vdd*(floor(second/4)-2*floor(second/8))})
vtrim3 trimsource3 0 pwl(0 {vdd*floor(first/8)} 20n {vdd*floor(first/8)} 20.1n {vdd*floor(second/8)})
rtrim0 trimsource0 trim0 300
rtrim1 trimsource1 trim1 300
rtrim2 trimsource2 trim2 300
rtrim3 trimsource3 trim3 300

xladder trim0 trim1 trim2 trim3 vref vddladder vss ref_ladder
* wire estimate, vref along 18 rows
cwire_vref vref vss 22f

* sae through the search_timing output stage, searches every 20 ns from 50 ns, held off by hold
.param hold=0
vstrobe strobe 0 pulse({vdd} {vdd*hold} 50n 100p 100p 8n 20n)
xdriver strobe sae vdd vss inverter wn=12 wp=24
cwire_sae sae vss 22f

* 17 latches, one full match and 16 single-bit misses near the lowest level at sense
vfull fullsource 0 {vdd}
vmiss misssource 0 {0.45*vdd}
rfull fullsource mlfull 300
rmiss misssource mlmiss 300
cfull mlfull vss 50f
cmiss mlmiss vss 50f
xlatch0 mlfull vref sae match0 vdd vss sense_latch
xlatch1 mlmiss vref sae match1 vdd vss sense_latch
xlatch2 mlmiss vref sae match2 vdd vss sense_latch
xlatch3 mlmiss vref sae match3 vdd vss sense_latch
xlatch4 mlmiss vref sae match4 vdd vss sense_latch
xlatch5 mlmiss vref sae match5 vdd vss sense_latch
xlatch6 mlmiss vref sae match6 vdd vss sense_latch
xlatch7 mlmiss vref sae match7 vdd vss sense_latch
xlatch8 mlmiss vref sae match8 vdd vss sense_latch
xlatch9 mlmiss vref sae match9 vdd vss sense_latch
xlatch10 mlmiss vref sae match10 vdd vss sense_latch
xlatch11 mlmiss vref sae match11 vdd vss sense_latch
xlatch12 mlmiss vref sae match12 vdd vss sense_latch
xlatch13 mlmiss vref sae match13 vdd vss sense_latch
xlatch14 mlmiss vref sae match14 vdd vss sense_latch
xlatch15 mlmiss vref sae match15 vdd vss sense_latch
xlatch16 mlmiss vref sae match16 vdd vss sense_latch

.subckt inverter in out vdd vss wn=1 wp=2
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.control
let value = @vsupply[dc]
set supply = "$&value"
let value = $supply / 2
set half = "$&value"

* Accumulators are shell variables, because a vector made after an analysis lives in that analysis's plot.
* taps and the series resistance of the two switch trees at every code
alterparam hold = 1
set worst_switch = 0
set worst_current = 0
set worst_tap_error = 0
set code = 0
while $code lt 16
  alterparam first = $code
  alterparam second = $code
  reset
  op
  let tap = v(vref)
  echo "tap$code = $&tap"
  let current = -i(vladdersupply)
  if current gt $worst_current
    set worst_current = "$&current"
  end
  if $code lt 15
    let error = abs(tap - ($code + 4) / 19 * $supply)
    if error gt $worst_tap_error
      set worst_tap_error = "$&error"
    end
    let bottom = $code + 4
    set bottom = "$&bottom"
    let upper = (v(vddladder) - v(xladder.u$code)) / current
    let lower = v(xladder.b$bottom) / current
    if upper gt $worst_switch
      set worst_switch = "$&upper"
    end
    if lower gt $worst_switch
      set worst_switch = "$&lower"
    end
  end
  let value = $code + 1
  set code = "$&value"
end

* code steps at 20 ns, read 16 cycles of 20 ns later, the trim's hold, against the new code's operating point
* 5 to 6 has the highest source resistance, 7 to 8 changes every tree switch, 1 to 2 is at the low taps
save v(vref) v(sae)
set step_error = 0
foreach from 5 7 1
  let value = $from + 1
  set to = "$&value"
  alterparam first = $to
  alterparam second = $to
  reset
  op
  let value = v(vref)
  set final = "$&value"
  alterparam first = $from
  reset
  tran 100p 350n
  meas tran after_hold find v(vref) at=340n
  let error = abs(after_hold - $final)
  if error gt $step_error
    set step_error = "$&error"
  end
end

* kickback, ten back-to-back searches from 50 ns at the operating code 9 and at code 5
alterparam hold = 0
set kick = 0
set peak = 0
foreach code 9 5
  alterparam first = $code
  alterparam second = $code
  reset
  tran 100p 250n
  meas tran before find v(vref) at=49n
  set count = 2
  while $count le 10
    meas tran at_sense find v(vref) when v(sae)=$half rise=$count
    let error = abs(at_sense - before)
    if error gt $kick
      set kick = "$&error"
    end
    let value = $count + 1
    set count = "$&value"
  end
  meas tran lowest min v(vref) from=50n to=250n
  let error = before - lowest
  if error gt $peak
    set peak = "$&error"
  end
end

let current_ua = $worst_current * 1e6
let tap_error_mv = $worst_tap_error * 1000
let step_error_mv = $step_error * 1000
let kick_at_sense_mv = $kick * 1000
let kick_peak_mv = $peak * 1000
echo "current_ua = $&current_ua"
echo "switch_ohm = $worst_switch"
echo "tap_error_mv = $&tap_error_mv"
echo "step_error_mv = $&step_error_mv"
echo "kick_at_sense_mv = $&kick_at_sense_mv"
echo "kick_peak_mv = $&kick_peak_mv"
.endc
.end
