sense latch decision, delay and input-referred offset

.param first={0.7*vdd} second={0.7*vdd} reference={0.7*vdd}

vsupply vdd 0 {vdd}
vground vss 0 0

* sae through the search_timing output stage, rising at 1 ns and 5 ns
vstrobe strobe 0 pulse({vdd} 0 1n 100p 100p 2.5n 4n)
xdriven strobe sae vdd vss inverter wn=4 wp=8

* ml from a match line of about 50 fF, changing while sae is low
vml mlsource 0 pwl(0 {first} 4n {first} 4.1n {second})
rml mlsource ml 300
cml ml 0 50f
vvref vref 0 dc {reference}

xdut ml vref sae match vdd vss sense_latch

* next stage, the capture flop input and wire
xload match capture vdd vss inverter wn=0.42 wp=0.63
cmatch match 0 5f

.subckt inverter in out vdd vss wn=1 wp=2
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* the sr stage starts at match = 0
.ic v(xdut.held)=0 v(xdut.heldn)={vdd}

.control
save v(sae) v(match) v(xdut.outl) v(xdut.outr)
let value = @vsupply[dc]
set supply = "$&value"
let value = $supply / 2
set half = "$&value"
let value = 0.7 * $supply
set centre = "$&value"
set wrong = 0

* 60 mV either side of a mid-window vref, match rising then falling
let high = $centre + 0.06
let low = $centre - 0.06
alterparam reference = $centre
alterparam first = $&high
alterparam second = $&low
reset
tran 2p 8n
meas tran first_end find v(match) at=3.4n
meas tran second_end find v(match) at=7.4n
let t_decide = 1e-6
let correct = (first_end gt $half) and (second_end lt $half)
if correct
  meas tran t_rise trig v(sae) val=$half rise=1 targ v(match) val=$half rise=1
  meas tran t_fall trig v(sae) val=$half rise=2 targ v(match) val=$half fall=1
  let t_decide = t_rise
  if t_fall gt t_rise
    let t_decide = t_fall
  end
else
  set wrong = 1
end
let value = t_decide * 1e12
set t_decide_ps = "$&value"

* a single-bit miss 60 mV above the code 2 tap after a lower level, both inputs near the nfet threshold
let tap = 6 / 19 * $supply
let miss = tap + 0.06
let below = 0.2 * $supply
alterparam reference = $&tap
alterparam first = $&below
alterparam second = $&miss
reset
tran 2p 8n
meas tran low_first find v(match) at=3.4n
meas tran low_second find v(match) at=7.4n
let t_decide_low = 1e-6
let correct = (low_first lt $half) and (low_second gt $half)
if correct
  meas tran t_low trig v(sae) val=$half rise=2 targ v(match) val=$half rise=1
  let t_decide_low = t_low
else
  let value = $wrong + 1
  set wrong = "$&value"
end
let value = t_decide_low * 1e12
set t_decide_low_ps = "$&value"

* offset by bisection on the latch's own decision, ml - vref at the flip
alterparam reference = $centre
set below = -0.1
set above = 0.1
set count = 0
while $count lt 12
  let trial = $centre + ($below + $above) / 2
  alterparam first = $&trial
  alterparam second = $&trial
  reset
  tran 5p 3n
  meas tran decided find v(xdut.outr) at=2.9n
  meas tran other find v(xdut.outl) at=2.9n
  let middle = ($below + $above) / 2
  let flipped = decided - other gt $half
  if flipped
    set above = "$&middle"
  else
    set below = "$&middle"
  end
  let value = $count + 1
  set count = "$&value"
end
let offset_mv = 500 * ($below + $above)

echo "offset_mv = $&offset_mv"
echo "t_decide_ps = $t_decide_ps"
echo "t_decide_low_ps = $t_decide_low_ps"
echo "wrong_decisions = $wrong"
.endc
.end
