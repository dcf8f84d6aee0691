qcrit, critical charge with the word line high and the bitlines held at half supply

.include $ROOT/spice/rhcam_tile.sp

vsupply vdd 0 {vdd}
vground vss 0 0

* word 0 selected, the other words off
vwl wlon 0 {vdd}
rwl0 wlon wl0 200
vwloff wloff 0 0
rwl1 wloff wl1 200
rwl2 wloff wl2 200
rwl3 wloff wl3 200

* bitlines held apart at half supply through 500 ohm each
vmid mid 0 {vdd/2}
rbl0 mid bl0 500
rbln0 mid bln0 500
rbl1 mid bl1 500
rbln1 mid bln1 500
rbl2 mid bl2 500
rbln2 mid bln2 500
rbl3 mid bl3 500
rbln3 mid bln3 500

* search lines low and match lines held at the supply, as in standby
vsearch slow 0 0
rsl0 slow sl0 200
rsln0 slow sln0 200
rsl1 slow sl1 200
rsln1 slow sln1 200
rsl2 slow sl2 200
rsln2 slow sln2 200
rsl3 slow sl3 200
rsln3 slow sln3 200
rml0 vdd ml0 1k
rml1 vdd ml1 1k
rml2 vdd ml2 1k
rml3 vdd ml3 1k

x1 vdd vss wl0 wl1 wl2 wl3 bl0 bln0 bl1 bln1 bl2 bln2 bl3 bln3 sl0 sln0 sl1 sln1 sl2 sln2 sl3 sln3 ml0 ml1 ml2 ml3 rhcam_tile

* strike shape, a 50 ps triangle of unit height
vshape shape 0 pwl(0 0 500p 0 525p 1 550p 0)

* one transconductor per storage node, pushing it away from its value
* a gain of 40 uA/V gives 1 fC
gd x1.xw0b0.d 0 shape 0 0
gdn 0 x1.xw0b0.dn shape 0 0
gd1 x1.xw0b0.d1 0 shape 0 0
gdn1 0 x1.xw0b0.dn1 shape 0 0

* every cell starts with d high
.ic v(x1.xw0b0.d)={vdd} v(x1.xw0b0.dn)=0 v(x1.xw0b0.d1)={vdd} v(x1.xw0b0.dn1)=0
.ic v(x1.xw0b1.d)={vdd} v(x1.xw0b1.dn)=0 v(x1.xw0b1.d1)={vdd} v(x1.xw0b1.dn1)=0
.ic v(x1.xw0b2.d)={vdd} v(x1.xw0b2.dn)=0 v(x1.xw0b2.d1)={vdd} v(x1.xw0b2.dn1)=0
.ic v(x1.xw0b3.d)={vdd} v(x1.xw0b3.dn)=0 v(x1.xw0b3.d1)={vdd} v(x1.xw0b3.dn1)=0
.ic v(x1.xw1b0.d)={vdd} v(x1.xw1b0.dn)=0 v(x1.xw1b0.d1)={vdd} v(x1.xw1b0.dn1)=0
.ic v(x1.xw1b1.d)={vdd} v(x1.xw1b1.dn)=0 v(x1.xw1b1.d1)={vdd} v(x1.xw1b1.dn1)=0
.ic v(x1.xw1b2.d)={vdd} v(x1.xw1b2.dn)=0 v(x1.xw1b2.d1)={vdd} v(x1.xw1b2.dn1)=0
.ic v(x1.xw1b3.d)={vdd} v(x1.xw1b3.dn)=0 v(x1.xw1b3.d1)={vdd} v(x1.xw1b3.dn1)=0
.ic v(x1.xw2b0.d)={vdd} v(x1.xw2b0.dn)=0 v(x1.xw2b0.d1)={vdd} v(x1.xw2b0.dn1)=0
.ic v(x1.xw2b1.d)={vdd} v(x1.xw2b1.dn)=0 v(x1.xw2b1.d1)={vdd} v(x1.xw2b1.dn1)=0
.ic v(x1.xw2b2.d)={vdd} v(x1.xw2b2.dn)=0 v(x1.xw2b2.d1)={vdd} v(x1.xw2b2.dn1)=0
.ic v(x1.xw2b3.d)={vdd} v(x1.xw2b3.dn)=0 v(x1.xw2b3.d1)={vdd} v(x1.xw2b3.dn1)=0
.ic v(x1.xw3b0.d)={vdd} v(x1.xw3b0.dn)=0 v(x1.xw3b0.d1)={vdd} v(x1.xw3b0.dn1)=0
.ic v(x1.xw3b1.d)={vdd} v(x1.xw3b1.dn)=0 v(x1.xw3b1.d1)={vdd} v(x1.xw3b1.dn1)=0
.ic v(x1.xw3b2.d)={vdd} v(x1.xw3b2.dn)=0 v(x1.xw3b2.d1)={vdd} v(x1.xw3b2.dn1)=0
.ic v(x1.xw3b3.d)={vdd} v(x1.xw3b3.dn)=0 v(x1.xw3b3.d1)={vdd} v(x1.xw3b3.dn1)=0

.control
save x1.xw0b0.d x1.xw0b0.dn x1.xw0b0.d1 x1.xw0b0.dn1 bl0 bln0

let gain_per_fc = 4e-5
let ceiling_fc = 2560
let worst_fc = 1e6
let worst_node = -1
let node = 0
let probe_d = 0
let probe_dn = 0
let probe_d1 = 0
let probe_dn1 = 0

* the charge doubles from 40 fC until the node upsets, then eight bisection steps
repeat 4
  let low = 0
  let high = 0
  let charge = 40
  let steps = 0
  while steps lt 8
    let gain_d = charge*gain_per_fc*(node = 0)
    let gain_dn = charge*gain_per_fc*(node = 1)
    let gain_d1 = charge*gain_per_fc*(node = 2)
    let gain_dn1 = charge*gain_per_fc*(node = 3)
    alter @gd[gain] = $&gain_d
    alter @gdn[gain] = $&gain_dn
    alter @gd1[gain] = $&gain_d1
    alter @gdn1[gain] = $&gain_dn1
    tran 5p 2n
    let last = length(time) - 1
    let crossed = (v(x1.xw0b0.d)[last] lt v(x1.xw0b0.dn)[last]) | (v(x1.xw0b0.d1)[last] lt v(x1.xw0b0.dn1)[last])
    let swing_d = vecmax(v(x1.xw0b0.d)) - vecmin(v(x1.xw0b0.d))
    let swing_dn = vecmax(v(x1.xw0b0.dn)) - vecmin(v(x1.xw0b0.dn))
    let swing_d1 = vecmax(v(x1.xw0b0.d1)) - vecmin(v(x1.xw0b0.d1))
    let swing_dn1 = vecmax(v(x1.xw0b0.dn1)) - vecmin(v(x1.xw0b0.dn1))
    set runplot = $curplot
    setplot const
    let upset = {$runplot}.crossed
    if charge = 40
      let probe_d = probe_d + (node = 0)*{$runplot}.swing_d
      let probe_dn = probe_dn + (node = 1)*{$runplot}.swing_dn
      let probe_d1 = probe_d1 + (node = 2)*{$runplot}.swing_d1
      let probe_dn1 = probe_dn1 + (node = 3)*{$runplot}.swing_dn1
    end
    destroy $runplot
    if high = 0
      if upset
        let high = charge
        let charge = (low + high)/2
      else
        let low = charge
        let charge = 2*charge
        if charge gt ceiling_fc
          let high = ceiling_fc
          let steps = 8
        end
      end
    else
      if upset
        let high = charge
      else
        let low = charge
      end
      let charge = (low + high)/2
      let steps = steps + 1
    end
  end
  if high lt worst_fc
    let worst_fc = high
    let worst_node = node
  end
  let node = node + 1
end

* rerun the worst node just below its critical charge for the bitline levels at the strike
let charge = worst_fc*0.95
let gain_d = charge*gain_per_fc*(worst_node = 0)
let gain_dn = charge*gain_per_fc*(worst_node = 1)
let gain_d1 = charge*gain_per_fc*(worst_node = 2)
let gain_dn1 = charge*gain_per_fc*(worst_node = 3)
alter @gd[gain] = $&gain_d
alter @gdn[gain] = $&gain_dn
alter @gd1[gain] = $&gain_d1
alter @gdn1[gain] = $&gain_dn1
tran 5p 2n
meas tran v_bl_strike_v find v(bl0) at=537.5p
meas tran v_bln_strike_v find v(bln0) at=537.5p
meas tran level_high_v find v(x1.xw0b0.d) at=490p
meas tran level_low_v find v(x1.xw0b0.dn) at=490p

* no upset up to the ceiling on any node reads as the ceiling, a floor
let qcrit_fc = worst_fc
let qcrit_node = worst_node
let upset_found = worst_fc lt ceiling_fc
echo "qcrit_fc = $&qcrit_fc"
echo "qcrit_node = $&qcrit_node"
echo "upset_found = $&upset_found"
echo "probe_swing_d_v = $&probe_d"
echo "probe_swing_dn_v = $&probe_dn"
echo "probe_swing_d1_v = $&probe_d1"
echo "probe_swing_dn1_v = $&probe_dn1"
.endc
.end
