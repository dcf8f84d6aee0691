search path timing, search to sl, timing row to sae, sae to 17 latches
.include $ROOT/spice/rhcam_timing.sp

vsupply vdd 0 {vdd}
vground vss 0 0

* search from the logic through a buffer, one search of 8 ns
vsearch searchsource 0 pulse(0 {vdd} 1n 100p 100p 8n 20n)
xbuffer1 searchsource searchmid vdd vss inverter wn=0.65 wp=1
xbuffer2 searchmid search vdd vss inverter wn=1.3 wp=2
cwire_search search vss 10f

* keys alternate so that sl and sln both rise
xdriver0 vdd search sl0 sln0 vdd vss sl_driver
xdriver1 vss search sl1 sln1 vdd vss sl_driver
xdriver2 vdd search sl2 sln2 vdd vss sl_driver
xdriver3 vss search sl3 sln3 vdd vss sl_driver
xdriver4 vdd search sl4 sln4 vdd vss sl_driver
xdriver5 vss search sl5 sln5 vdd vss sl_driver
xdriver6 vdd search sl6 sln6 vdd vss sl_driver
xdriver7 vss search sl7 sln7 vdd vss sl_driver
xdriver8 vdd search sl8 sln8 vdd vss sl_driver
xdriver9 vss search sl9 sln9 vdd vss sl_driver
xdriver10 vdd search sl10 sln10 vdd vss sl_driver
xdriver11 vss search sl11 sln11 vdd vss sl_driver
xdriver12 vdd search sl12 sln12 vdd vss sl_driver
xdriver13 vss search sl13 sln13 vdd vss sl_driver
xdriver14 vdd search sl14 sln14 vdd vss sl_driver
xdriver15 vss search sl15 sln15 vdd vss sl_driver

* timing row, forced columns 0, 5, 10 and 15
xtiming vdd vss sl0 sln0 sl1 sln1 sl2 sln2 sl3 sln3 sl4 sln4 sl5 sln5 sl6 sln6 sl7 sln7
+ sl8 sln8 sl9 sln9 sl10 sln10 sl11 sln11 sl12 sln12 sl13 sln13 sl14 sln14 sl15 sln15 mlt rhcam_timing
xprechargetiming pre_n mlt vdd ml_precharge

xstrobe search mlt pre_n sae vdd vss search_timing

* compare gates of the 17 other rows on each search line, two 0.5/0.3 per cell
.subckt searchload line vss
xgates vss line vss vss sky130_fd_pr__nfet_01v8 w=17 l=0.3 ad=4.93 as=4.93 pd=34.58 ps=34.58
* wire estimate, 17 rows
cwire line vss 15f
.ends
xloadsl0 sl0 vss searchload
xloadsln0 sln0 vss searchload
xloadsl1 sl1 vss searchload
xloadsln1 sln1 vss searchload
xloadsl2 sl2 vss searchload
xloadsln2 sln2 vss searchload
xloadsl3 sl3 vss searchload
xloadsln3 sln3 vss searchload
xloadsl4 sl4 vss searchload
xloadsln4 sln4 vss searchload
xloadsl5 sl5 vss searchload
xloadsln5 sln5 vss searchload
xloadsl6 sl6 vss searchload
xloadsln6 sln6 vss searchload
xloadsl7 sl7 vss searchload
xloadsln7 sln7 vss searchload
xloadsl8 sl8 vss searchload
xloadsln8 sln8 vss searchload
xloadsl9 sl9 vss searchload
xloadsln9 sln9 vss searchload
xloadsl10 sl10 vss searchload
xloadsln10 sln10 vss searchload
xloadsl11 sl11 vss searchload
xloadsln11 sln11 vss searchload
xloadsl12 sl12 vss searchload
xloadsln12 sln12 vss searchload
xloadsl13 sl13 vss searchload
xloadsln13 sln13 vss searchload
xloadsl14 sl14 vss searchload
xloadsln14 sln14 vss searchload
xloadsl15 sl15 vss searchload
xloadsln15 sln15 vss searchload

* the other 17 match lines, precharged and sensed
xprecharge0 pre_n mlrest vdd ml_precharge
xprecharge1 pre_n mlrest vdd ml_precharge
xprecharge2 pre_n mlrest vdd ml_precharge
xprecharge3 pre_n mlrest vdd ml_precharge
xprecharge4 pre_n mlrest vdd ml_precharge
xprecharge5 pre_n mlrest vdd ml_precharge
xprecharge6 pre_n mlrest vdd ml_precharge
xprecharge7 pre_n mlrest vdd ml_precharge
xprecharge8 pre_n mlrest vdd ml_precharge
xprecharge9 pre_n mlrest vdd ml_precharge
xprecharge10 pre_n mlrest vdd ml_precharge
xprecharge11 pre_n mlrest vdd ml_precharge
xprecharge12 pre_n mlrest vdd ml_precharge
xprecharge13 pre_n mlrest vdd ml_precharge
xprecharge14 pre_n mlrest vdd ml_precharge
xprecharge15 pre_n mlrest vdd ml_precharge
xprecharge16 pre_n mlrest vdd ml_precharge
cmlrest mlrest vss 850f
xlatch0 mlrest vref sae match0 vdd vss sense_latch
cmatch0 match0 vss 5f
xlatch1 mlrest vref sae match1 vdd vss sense_latch
cmatch1 match1 vss 5f
xlatch2 mlrest vref sae match2 vdd vss sense_latch
cmatch2 match2 vss 5f
xlatch3 mlrest vref sae match3 vdd vss sense_latch
cmatch3 match3 vss 5f
xlatch4 mlrest vref sae match4 vdd vss sense_latch
cmatch4 match4 vss 5f
xlatch5 mlrest vref sae match5 vdd vss sense_latch
cmatch5 match5 vss 5f
xlatch6 mlrest vref sae match6 vdd vss sense_latch
cmatch6 match6 vss 5f
xlatch7 mlrest vref sae match7 vdd vss sense_latch
cmatch7 match7 vss 5f
xlatch8 mlrest vref sae match8 vdd vss sense_latch
cmatch8 match8 vss 5f
xlatch9 mlrest vref sae match9 vdd vss sense_latch
cmatch9 match9 vss 5f
xlatch10 mlrest vref sae match10 vdd vss sense_latch
cmatch10 match10 vss 5f
xlatch11 mlrest vref sae match11 vdd vss sense_latch
cmatch11 match11 vss 5f
xlatch12 mlrest vref sae match12 vdd vss sense_latch
cmatch12 match12 vss 5f
xlatch13 mlrest vref sae match13 vdd vss sense_latch
cmatch13 match13 vss 5f
xlatch14 mlrest vref sae match14 vdd vss sense_latch
cmatch14 match14 vss 5f
xlatch15 mlrest vref sae match15 vdd vss sense_latch
cmatch15 match15 vss 5f
xlatch16 mlrest vref sae match16 vdd vss sense_latch
cmatch16 match16 vss 5f
* reference ladder at code 9
xladder vdd vss vss vdd vref vdd vss ref_ladder
cwire_vref vref vss 22f

* wire estimates along the 18 rows, about 110 um at 0.2 fF/um
cwire_pre pre_n vss 22f
cwire_sae sae vss 22f

.subckt inverter in out vdd vss wn=1 wp=2
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* timing line precharged, every sr stage at match = 0
.ic v(mlt)={vdd}
.ic v(xlatch0.held)=0 v(xlatch0.heldn)={vdd}
.ic v(xlatch1.held)=0 v(xlatch1.heldn)={vdd}
.ic v(xlatch2.held)=0 v(xlatch2.heldn)={vdd}
.ic v(xlatch3.held)=0 v(xlatch3.heldn)={vdd}
.ic v(xlatch4.held)=0 v(xlatch4.heldn)={vdd}
.ic v(xlatch5.held)=0 v(xlatch5.heldn)={vdd}
.ic v(xlatch6.held)=0 v(xlatch6.heldn)={vdd}
.ic v(xlatch7.held)=0 v(xlatch7.heldn)={vdd}
.ic v(xlatch8.held)=0 v(xlatch8.heldn)={vdd}
.ic v(xlatch9.held)=0 v(xlatch9.heldn)={vdd}
.ic v(xlatch10.held)=0 v(xlatch10.heldn)={vdd}
.ic v(xlatch11.held)=0 v(xlatch11.heldn)={vdd}
.ic v(xlatch12.held)=0 v(xlatch12.heldn)={vdd}
.ic v(xlatch13.held)=0 v(xlatch13.heldn)={vdd}
.ic v(xlatch14.held)=0 v(xlatch14.heldn)={vdd}
.ic v(xlatch15.held)=0 v(xlatch15.heldn)={vdd}
.ic v(xlatch16.held)=0 v(xlatch16.heldn)={vdd}

.control
save v(search) v(sl0) v(sln1) v(sl15) v(sln15) v(mlt) v(sae) v(pre_n) v(match0)
let value = @vsupply[dc]
set supply = "$&value"
let value = $supply / 2
set half = "$&value"
let value = 0.1 * $supply
set floor = "$&value"
tran 10p 12n

meas tran t_sl_rise trig v(search) val=$half rise=1 targ v(sl0) val=$half rise=1
meas tran t_sln_rise trig v(search) val=$half rise=1 targ v(sln1) val=$half rise=1
let t_sl = t_sl_rise
if t_sln_rise gt t_sl_rise
  let t_sl = t_sln_rise
end
meas tran t_row trig v(sln15) val=$half rise=1 targ v(mlt) val=$half fall=1
meas tran t_sae trig v(mlt) val=$half fall=1 targ v(sae) val=$half rise=1
meas tran t_search_sae trig v(search) val=$half rise=1 targ v(sae) val=$half rise=1
meas tran mlt_at_sae find v(mlt) when v(sae)=$half rise=1
meas tran t_match trig v(sae) val=$half rise=1 targ v(match0) val=$half rise=1

* precharge must start only after both lines of the forced column have fallen
meas tran sl_low when v(sln15)=$floor fall=1
meas tran sl_other_low when v(sl0)=$floor fall=1
meas tran pre_low when v(pre_n)=$half fall=1
meas tran pre_high when v(pre_n)=$half rise=1
meas tran sl_rise when v(sln15)=$floor rise=1
let gap = pre_low - sl_low
if sl_other_low gt sl_low
  let gap = pre_low - sl_other_low
end
let lead = sl_rise - pre_high

let t_sl_ps = t_sl * 1e12
let t_row_ps = t_row * 1e12
let t_sae_ps = t_sae * 1e12
let t_search_sae_ps = t_search_sae * 1e12
let t_match_ps = t_match * 1e12
let precharge_gap_ps = gap * 1e12
let precharge_lead_ps = lead * 1e12
echo "t_sl_ps = $&t_sl_ps"
echo "t_row_ps = $&t_row_ps"
echo "t_sae_ps = $&t_sae_ps"
echo "t_search_sae_ps = $&t_search_sae_ps"
echo "t_match_ps = $&t_match_ps"
echo "mlt_at_sae_v = $&mlt_at_sae"
echo "precharge_gap_ps = $&precharge_gap_ps"
echo "precharge_lead_ps = $&precharge_lead_ps"
.endc
.end
