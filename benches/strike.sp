strike, particle strikes on storage nodes in standby and on compare nodes of single-bit misses before sae

.include $ROOT/spice/rhcam_tile.sp
.include $ROOT/spice/rhcam_timing.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* one search each 20 ns from 10 ns, key steady from the start
vsearch search_in 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rsearch search_in search_a 200
xbufsearch search_a vss vss vdd vdd search sky130_fd_sc_hd__buf_2
vkeyhigh keyhigh 0 {vdd}

* key 0x5a56, bit 0 first, steady through the run
rkey0 vss key0 200
rkey1 keyhigh key1 200
rkey2 keyhigh key2 200
rkey3 vss key3 200
rkey4 keyhigh key4 200
rkey5 vss key5 200
rkey6 keyhigh key6 200
rkey7 vss key7 200
rkey8 vss key8 200
rkey9 keyhigh key9 200
rkey10 vss key10 200
rkey11 keyhigh key11 200
rkey12 keyhigh key12 200
rkey13 vss key13 200
rkey14 keyhigh key14 200
rkey15 vss key15 200

* search-line drivers
xdriver0 key0 search sl0 sln0 vdd vss sl_driver
xdriver1 key1 search sl1 sln1 vdd vss sl_driver
xdriver2 key2 search sl2 sln2 vdd vss sl_driver
xdriver3 key3 search sl3 sln3 vdd vss sl_driver
xdriver4 key4 search sl4 sln4 vdd vss sl_driver
xdriver5 key5 search sl5 sln5 vdd vss sl_driver
xdriver6 key6 search sl6 sln6 vdd vss sl_driver
xdriver7 key7 search sl7 sln7 vdd vss sl_driver
xdriver8 key8 search sl8 sln8 vdd vss sl_driver
xdriver9 key9 search sl9 sln9 vdd vss sl_driver
xdriver10 key10 search sl10 sln10 vdd vss sl_driver
xdriver11 key11 search sl11 sln11 vdd vss sl_driver
xdriver12 key12 search sl12 sln12 vdd vss sl_driver
xdriver13 key13 search sl13 sln13 vdd vss sl_driver
xdriver14 key14 search sl14 sln14 vdd vss sl_driver
xdriver15 key15 search sl15 sln15 vdd vss sl_driver

* the 12 other words and the replica on each search line, two 0.5/0.3 gates and 2.75 fF of extracted wire a row
cload_sl0 sl0 vss 78f
cload_sln0 sln0 vss 78f
cload_sl1 sl1 vss 78f
cload_sln1 sln1 vss 78f
cload_sl2 sl2 vss 78f
cload_sln2 sln2 vss 78f
cload_sl3 sl3 vss 78f
cload_sln3 sln3 vss 78f
cload_sl4 sl4 vss 78f
cload_sln4 sln4 vss 78f
cload_sl5 sl5 vss 78f
cload_sln5 sln5 vss 78f
cload_sl6 sl6 vss 78f
cload_sln6 sln6 vss 78f
cload_sl7 sl7 vss 78f
cload_sln7 sln7 vss 78f
cload_sl8 sl8 vss 78f
cload_sln8 sln8 vss 78f
cload_sl9 sl9 vss 78f
cload_sln9 sln9 vss 78f
cload_sl10 sl10 vss 78f
cload_sln10 sln10 vss 78f
cload_sl11 sl11 vss 78f
cload_sln11 sln11 vss 78f
cload_sl12 sl12 vss 78f
cload_sln12 sln12 vss 78f
cload_sl13 sl13 vss 78f
cload_sln13 sln13 vss 78f
cload_sl14 sl14 vss 78f
cload_sln14 sln14 vss 78f
cload_sl15 sl15 vss 78f
cload_sln15 sln15 vss 78f

* words 0 to 3, four tiles across, word lines low
rwl0 wl0 vss 200
rwl1 wl1 vss 200
rwl2 wl2 vss 200
rwl3 wl3 vss 200
xt0 vdd vss wl0 wl1 wl2 wl3 bl0 bln0 bl1 bln1 bl2 bln2 bl3 bln3
+ sl0 sln0 sl1 sln1 sl2 sln2 sl3 sln3 ml0 ml1 ml2 ml3 rhcam_tile
xt1 vdd vss wl0 wl1 wl2 wl3 bl4 bln4 bl5 bln5 bl6 bln6 bl7 bln7
+ sl4 sln4 sl5 sln5 sl6 sln6 sl7 sln7 ml0 ml1 ml2 ml3 rhcam_tile
xt2 vdd vss wl0 wl1 wl2 wl3 bl8 bln8 bl9 bln9 bl10 bln10 bl11 bln11
+ sl8 sln8 sl9 sln9 sl10 sln10 sl11 sln11 ml0 ml1 ml2 ml3 rhcam_tile
xt3 vdd vss wl0 wl1 wl2 wl3 bl12 bln12 bl13 bln13 bl14 bln14 bl15 bln15
+ sl12 sln12 sl13 sln13 sl14 sln14 sl15 sln15 ml0 ml1 ml2 ml3 rhcam_tile

* bitlines equalised to half supply by the macro's own bl_eqwd and bl_bias, wen low as in standby
rwen vss wen 200
rwdata vss wdata 200
xbias vmid vdd vss bl_bias
xwrite0 wen wdata bl0 bln0 vmid vdd vss bl_eqwd
xwrite1 wen wdata bl1 bln1 vmid vdd vss bl_eqwd
xwrite2 wen wdata bl2 bln2 vmid vdd vss bl_eqwd
xwrite3 wen wdata bl3 bln3 vmid vdd vss bl_eqwd
xwrite4 wen wdata bl4 bln4 vmid vdd vss bl_eqwd
xwrite5 wen wdata bl5 bln5 vmid vdd vss bl_eqwd
xwrite6 wen wdata bl6 bln6 vmid vdd vss bl_eqwd
xwrite7 wen wdata bl7 bln7 vmid vdd vss bl_eqwd
xwrite8 wen wdata bl8 bln8 vmid vdd vss bl_eqwd
xwrite9 wen wdata bl9 bln9 vmid vdd vss bl_eqwd
xwrite10 wen wdata bl10 bln10 vmid vdd vss bl_eqwd
xwrite11 wen wdata bl11 bln11 vmid vdd vss bl_eqwd
xwrite12 wen wdata bl12 bln12 vmid vdd vss bl_eqwd
xwrite13 wen wdata bl13 bln13 vmid vdd vss bl_eqwd
xwrite14 wen wdata bl14 bln14 vmid vdd vss bl_eqwd
xwrite15 wen wdata bl15 bln15 vmid vdd vss bl_eqwd

* four cells of the replica word, which are placed as the cell itself and not as the drawn tile
rwl16 wl16 vss 200
xr0 wl16 bl0 bln0 sl0 sln0 ml16 vdd vss rhcam_cell
xr1 wl16 bl1 bln1 sl1 sln1 ml16 vdd vss rhcam_cell
xr2 wl16 bl2 bln2 sl2 sln2 ml16 vdd vss rhcam_cell
xr3 wl16 bl3 bln3 sl3 sln3 ml16 vdd vss rhcam_cell
xprecharge16 pre_n ml16 vdd ml_precharge

* timing row
xtiming vdd vss sl0 sln0 sl1 sln1 sl2 sln2 sl3 sln3 sl4 sln4 sl5 sln5 sl6 sln6 sl7 sln7
+ sl8 sln8 sl9 sln9 sl10 sln10 sl11 sln11 sl12 sln12 sl13 sln13 sl14 sln14 sl15 sln15 mlt rhcam_timing
xstrobe search mlt pre_n sae vdd vss search_timing

* precharge, latches and reference at the mid-scale code
xprecharget pre_n mlt vdd ml_precharge
xprecharge0 pre_n ml0 vdd ml_precharge
xprecharge1 pre_n ml1 vdd ml_precharge
xprecharge2 pre_n ml2 vdd ml_precharge
xprecharge3 pre_n ml3 vdd ml_precharge
xlatch0 ml0 vref sae match0 vdd vss sense_latch
xlatch1 ml1 vref sae match1 vdd vss sense_latch
xlatch2 ml2 vref sae match2 vdd vss sense_latch
xlatch3 ml3 vref sae match3 vdd vss sense_latch
* estimate of the gates of the 13 other latches, 6.5 fF each
csae_latches sae vss 85f
rtrim3 keyhigh trim3 200
rtrimlow vss trimlow 200
xladder trimlow trimlow trimlow trim3 vref vdd vss ref_ladder

* match outputs loaded by the logic's capture inputs
xcapture0 match0 vss vss vdd vdd captured0 sky130_fd_sc_hd__buf_2
xcapture1 match1 vss vss vdd vdd captured1 sky130_fd_sc_hd__buf_2
xcapture2 match2 vss vss vdd vdd captured2 sky130_fd_sc_hd__buf_2
xcapture3 match3 vss vss vdd vdd captured3 sky130_fd_sc_hd__buf_2

* strike shapes, 50 ps triangles of unit height, storage at 2 ns, compare in searches 1 to 3 ending at sae
* the compare shapes start 1 ns after search and are moved onto sae by the control section
vshape_storage shape_storage 0 pwl(0 0 2n 0 2.025n 1 2.05n 0)
vshape1 shape1 0 pwl(0 0 30.95n 0 30.975n 1 31n 0)
vshape2 shape2 0 pwl(0 0 50.95n 0 50.975n 1 51n 0)
vshape3 shape3 0 pwl(0 0 70.95n 0 70.975n 1 71n 0)
* a match-line strike that peaks at sae
vshape_late shape_late 0 pwl(0 0 70.975n 0 71n 1 71.025n 0)

* 28 fC on each storage node, both polarities, one cell each
gstorage0 xt1.xw0b0.d 0 shape_storage 0 1.12m
gstorage1 xt1.xw0b1.dn 0 shape_storage 0 1.12m
gstorage2 xt1.xw0b2.d1 0 shape_storage 0 1.12m
gstorage3 xt1.xw0b3.dn1 0 shape_storage 0 1.12m
gstorage4 0 xt2.xw1b0.d shape_storage 0 1.12m
gstorage5 0 xt2.xw1b1.dn shape_storage 0 1.12m
gstorage6 0 xt2.xw1b2.d1 shape_storage 0 1.12m
gstorage7 0 xt2.xw1b3.dn1 shape_storage 0 1.12m
gstorage8 xr0.d 0 shape_storage 0 1.12m
gstorage9 xr1.dn 0 shape_storage 0 1.12m
gstorage10 xr2.d1 0 shape_storage 0 1.12m
gstorage11 xr3.dn1 0 shape_storage 0 1.12m

* 2.8 fC into each compare node of the missing bit, words 0 and 2 miss a stored 1, words 1 and 3 a stored 0
gcompare1w0 0 ml0 shape1 0 112u
gcompare1w2 0 xt0.xw2b0.cd shape1 0 112u
gcompare1w1 0 ml1 shape1 0 112u
gcompare1w3 0 xt0.xw3b1.cdn shape1 0 112u
gcompare2w0 0 xt3.xw0b3.cd1 shape2 0 112u
gcompare2w2 0 xt0.xw2b0.cdn shape2 0 112u
gcompare2w1 0 xt3.xw1b2.cdn1 shape2 0 112u
gcompare2w3 0 xt0.xw3b1.cd shape2 0 112u
gcompare3w0 0 xt3.xw0b3.cdn1 shape3 0 112u
gcompare3w1 0 xt3.xw1b2.cd1 shape3 0 112u
gcompare_late2 0 ml2 shape_late 0 112u
gcompare_late3 0 ml3 shape_late 0 112u

* the run starts from these levels without an operating point, which fails to converge at sf
.ic v(vref)={0.62*vdd}
* The supply starts at its level, because under uic it would otherwise step from zero at the first time point
* and kick vmid up by 0.3 to 0.4 V, which bl_bias takes about 40 ns to restore. The equalisers start on.
.ic v(vdd)={vdd} v(vmid)={vdd/2}
.ic v(xwrite0.wen_n)={vdd} v(xwrite0.wdata_n)={vdd} v(xwrite0.drive_a)=0 v(xwrite0.drive_n)={vdd} v(xwrite0.drive)=0
.ic v(xwrite0.equal_a)={vdd} v(xwrite0.equal_n)=0 v(xwrite0.equal)={vdd}
.ic v(xwrite1.wen_n)={vdd} v(xwrite1.wdata_n)={vdd} v(xwrite1.drive_a)=0 v(xwrite1.drive_n)={vdd} v(xwrite1.drive)=0
.ic v(xwrite1.equal_a)={vdd} v(xwrite1.equal_n)=0 v(xwrite1.equal)={vdd}
.ic v(xwrite2.wen_n)={vdd} v(xwrite2.wdata_n)={vdd} v(xwrite2.drive_a)=0 v(xwrite2.drive_n)={vdd} v(xwrite2.drive)=0
.ic v(xwrite2.equal_a)={vdd} v(xwrite2.equal_n)=0 v(xwrite2.equal)={vdd}
.ic v(xwrite3.wen_n)={vdd} v(xwrite3.wdata_n)={vdd} v(xwrite3.drive_a)=0 v(xwrite3.drive_n)={vdd} v(xwrite3.drive)=0
.ic v(xwrite3.equal_a)={vdd} v(xwrite3.equal_n)=0 v(xwrite3.equal)={vdd}
.ic v(xwrite4.wen_n)={vdd} v(xwrite4.wdata_n)={vdd} v(xwrite4.drive_a)=0 v(xwrite4.drive_n)={vdd} v(xwrite4.drive)=0
.ic v(xwrite4.equal_a)={vdd} v(xwrite4.equal_n)=0 v(xwrite4.equal)={vdd}
.ic v(xwrite5.wen_n)={vdd} v(xwrite5.wdata_n)={vdd} v(xwrite5.drive_a)=0 v(xwrite5.drive_n)={vdd} v(xwrite5.drive)=0
.ic v(xwrite5.equal_a)={vdd} v(xwrite5.equal_n)=0 v(xwrite5.equal)={vdd}
.ic v(xwrite6.wen_n)={vdd} v(xwrite6.wdata_n)={vdd} v(xwrite6.drive_a)=0 v(xwrite6.drive_n)={vdd} v(xwrite6.drive)=0
.ic v(xwrite6.equal_a)={vdd} v(xwrite6.equal_n)=0 v(xwrite6.equal)={vdd}
.ic v(xwrite7.wen_n)={vdd} v(xwrite7.wdata_n)={vdd} v(xwrite7.drive_a)=0 v(xwrite7.drive_n)={vdd} v(xwrite7.drive)=0
.ic v(xwrite7.equal_a)={vdd} v(xwrite7.equal_n)=0 v(xwrite7.equal)={vdd}
.ic v(xwrite8.wen_n)={vdd} v(xwrite8.wdata_n)={vdd} v(xwrite8.drive_a)=0 v(xwrite8.drive_n)={vdd} v(xwrite8.drive)=0
.ic v(xwrite8.equal_a)={vdd} v(xwrite8.equal_n)=0 v(xwrite8.equal)={vdd}
.ic v(xwrite9.wen_n)={vdd} v(xwrite9.wdata_n)={vdd} v(xwrite9.drive_a)=0 v(xwrite9.drive_n)={vdd} v(xwrite9.drive)=0
.ic v(xwrite9.equal_a)={vdd} v(xwrite9.equal_n)=0 v(xwrite9.equal)={vdd}
.ic v(xwrite10.wen_n)={vdd} v(xwrite10.wdata_n)={vdd} v(xwrite10.drive_a)=0 v(xwrite10.drive_n)={vdd} v(xwrite10.drive)=0
.ic v(xwrite10.equal_a)={vdd} v(xwrite10.equal_n)=0 v(xwrite10.equal)={vdd}
.ic v(xwrite11.wen_n)={vdd} v(xwrite11.wdata_n)={vdd} v(xwrite11.drive_a)=0 v(xwrite11.drive_n)={vdd} v(xwrite11.drive)=0
.ic v(xwrite11.equal_a)={vdd} v(xwrite11.equal_n)=0 v(xwrite11.equal)={vdd}
.ic v(xwrite12.wen_n)={vdd} v(xwrite12.wdata_n)={vdd} v(xwrite12.drive_a)=0 v(xwrite12.drive_n)={vdd} v(xwrite12.drive)=0
.ic v(xwrite12.equal_a)={vdd} v(xwrite12.equal_n)=0 v(xwrite12.equal)={vdd}
.ic v(xwrite13.wen_n)={vdd} v(xwrite13.wdata_n)={vdd} v(xwrite13.drive_a)=0 v(xwrite13.drive_n)={vdd} v(xwrite13.drive)=0
.ic v(xwrite13.equal_a)={vdd} v(xwrite13.equal_n)=0 v(xwrite13.equal)={vdd}
.ic v(xwrite14.wen_n)={vdd} v(xwrite14.wdata_n)={vdd} v(xwrite14.drive_a)=0 v(xwrite14.drive_n)={vdd} v(xwrite14.drive)=0
.ic v(xwrite14.equal_a)={vdd} v(xwrite14.equal_n)=0 v(xwrite14.equal)={vdd}
.ic v(xwrite15.wen_n)={vdd} v(xwrite15.wdata_n)={vdd} v(xwrite15.drive_a)=0 v(xwrite15.drive_n)={vdd} v(xwrite15.drive)=0
.ic v(xwrite15.equal_a)={vdd} v(xwrite15.equal_n)=0 v(xwrite15.equal)={vdd}
.ic v(bl0)={vdd/2} v(bln0)={vdd/2} v(bl1)={vdd/2} v(bln1)={vdd/2} v(bl2)={vdd/2} v(bln2)={vdd/2} v(bl3)={vdd/2} v(bln3)={vdd/2} v(bl4)={vdd/2} v(bln4)={vdd/2} v(bl5)={vdd/2} v(bln5)={vdd/2} v(bl6)={vdd/2} v(bln6)={vdd/2} v(bl7)={vdd/2} v(bln7)={vdd/2}
.ic v(bl8)={vdd/2} v(bln8)={vdd/2} v(bl9)={vdd/2} v(bln9)={vdd/2} v(bl10)={vdd/2} v(bln10)={vdd/2} v(bl11)={vdd/2} v(bln11)={vdd/2} v(bl12)={vdd/2} v(bln12)={vdd/2} v(bl13)={vdd/2} v(bln13)={vdd/2} v(bl14)={vdd/2} v(bln14)={vdd/2} v(bl15)={vdd/2} v(bln15)={vdd/2}

* stored data, each word holds the key with one bit inverted
.ic v(xt0.xw0b0.d)=0 v(xt0.xw0b0.dn)={vdd} v(xt0.xw0b0.d1)=0 v(xt0.xw0b0.dn1)={vdd}
.ic v(xt0.xw0b1.d)={vdd} v(xt0.xw0b1.dn)=0 v(xt0.xw0b1.d1)={vdd} v(xt0.xw0b1.dn1)=0
.ic v(xt0.xw0b2.d)={vdd} v(xt0.xw0b2.dn)=0 v(xt0.xw0b2.d1)={vdd} v(xt0.xw0b2.dn1)=0
.ic v(xt0.xw0b3.d)=0 v(xt0.xw0b3.dn)={vdd} v(xt0.xw0b3.d1)=0 v(xt0.xw0b3.dn1)={vdd}
.ic v(xt1.xw0b0.d)={vdd} v(xt1.xw0b0.dn)=0 v(xt1.xw0b0.d1)={vdd} v(xt1.xw0b0.dn1)=0
.ic v(xt1.xw0b1.d)=0 v(xt1.xw0b1.dn)={vdd} v(xt1.xw0b1.d1)=0 v(xt1.xw0b1.dn1)={vdd}
.ic v(xt1.xw0b2.d)={vdd} v(xt1.xw0b2.dn)=0 v(xt1.xw0b2.d1)={vdd} v(xt1.xw0b2.dn1)=0
.ic v(xt1.xw0b3.d)=0 v(xt1.xw0b3.dn)={vdd} v(xt1.xw0b3.d1)=0 v(xt1.xw0b3.dn1)={vdd}
.ic v(xt2.xw0b0.d)=0 v(xt2.xw0b0.dn)={vdd} v(xt2.xw0b0.d1)=0 v(xt2.xw0b0.dn1)={vdd}
.ic v(xt2.xw0b1.d)={vdd} v(xt2.xw0b1.dn)=0 v(xt2.xw0b1.d1)={vdd} v(xt2.xw0b1.dn1)=0
.ic v(xt2.xw0b2.d)=0 v(xt2.xw0b2.dn)={vdd} v(xt2.xw0b2.d1)=0 v(xt2.xw0b2.dn1)={vdd}
.ic v(xt2.xw0b3.d)={vdd} v(xt2.xw0b3.dn)=0 v(xt2.xw0b3.d1)={vdd} v(xt2.xw0b3.dn1)=0
.ic v(xt3.xw0b0.d)={vdd} v(xt3.xw0b0.dn)=0 v(xt3.xw0b0.d1)={vdd} v(xt3.xw0b0.dn1)=0
.ic v(xt3.xw0b1.d)=0 v(xt3.xw0b1.dn)={vdd} v(xt3.xw0b1.d1)=0 v(xt3.xw0b1.dn1)={vdd}
.ic v(xt3.xw0b2.d)={vdd} v(xt3.xw0b2.dn)=0 v(xt3.xw0b2.d1)={vdd} v(xt3.xw0b2.dn1)=0
.ic v(xt3.xw0b3.d)={vdd} v(xt3.xw0b3.dn)=0 v(xt3.xw0b3.d1)={vdd} v(xt3.xw0b3.dn1)=0
.ic v(xt0.xw1b0.d)=0 v(xt0.xw1b0.dn)={vdd} v(xt0.xw1b0.d1)=0 v(xt0.xw1b0.dn1)={vdd}
.ic v(xt0.xw1b1.d)={vdd} v(xt0.xw1b1.dn)=0 v(xt0.xw1b1.d1)={vdd} v(xt0.xw1b1.dn1)=0
.ic v(xt0.xw1b2.d)={vdd} v(xt0.xw1b2.dn)=0 v(xt0.xw1b2.d1)={vdd} v(xt0.xw1b2.dn1)=0
.ic v(xt0.xw1b3.d)=0 v(xt0.xw1b3.dn)={vdd} v(xt0.xw1b3.d1)=0 v(xt0.xw1b3.dn1)={vdd}
.ic v(xt1.xw1b0.d)={vdd} v(xt1.xw1b0.dn)=0 v(xt1.xw1b0.d1)={vdd} v(xt1.xw1b0.dn1)=0
.ic v(xt1.xw1b1.d)=0 v(xt1.xw1b1.dn)={vdd} v(xt1.xw1b1.d1)=0 v(xt1.xw1b1.dn1)={vdd}
.ic v(xt1.xw1b2.d)={vdd} v(xt1.xw1b2.dn)=0 v(xt1.xw1b2.d1)={vdd} v(xt1.xw1b2.dn1)=0
.ic v(xt1.xw1b3.d)=0 v(xt1.xw1b3.dn)={vdd} v(xt1.xw1b3.d1)=0 v(xt1.xw1b3.dn1)={vdd}
.ic v(xt2.xw1b0.d)=0 v(xt2.xw1b0.dn)={vdd} v(xt2.xw1b0.d1)=0 v(xt2.xw1b0.dn1)={vdd}
.ic v(xt2.xw1b1.d)={vdd} v(xt2.xw1b1.dn)=0 v(xt2.xw1b1.d1)={vdd} v(xt2.xw1b1.dn1)=0
.ic v(xt2.xw1b2.d)=0 v(xt2.xw1b2.dn)={vdd} v(xt2.xw1b2.d1)=0 v(xt2.xw1b2.dn1)={vdd}
.ic v(xt2.xw1b3.d)={vdd} v(xt2.xw1b3.dn)=0 v(xt2.xw1b3.d1)={vdd} v(xt2.xw1b3.dn1)=0
.ic v(xt3.xw1b0.d)={vdd} v(xt3.xw1b0.dn)=0 v(xt3.xw1b0.d1)={vdd} v(xt3.xw1b0.dn1)=0
.ic v(xt3.xw1b1.d)=0 v(xt3.xw1b1.dn)={vdd} v(xt3.xw1b1.d1)=0 v(xt3.xw1b1.dn1)={vdd}
.ic v(xt3.xw1b2.d)=0 v(xt3.xw1b2.dn)={vdd} v(xt3.xw1b2.d1)=0 v(xt3.xw1b2.dn1)={vdd}
.ic v(xt3.xw1b3.d)=0 v(xt3.xw1b3.dn)={vdd} v(xt3.xw1b3.d1)=0 v(xt3.xw1b3.dn1)={vdd}
.ic v(xt0.xw2b0.d)={vdd} v(xt0.xw2b0.dn)=0 v(xt0.xw2b0.d1)={vdd} v(xt0.xw2b0.dn1)=0
.ic v(xt0.xw2b1.d)={vdd} v(xt0.xw2b1.dn)=0 v(xt0.xw2b1.d1)={vdd} v(xt0.xw2b1.dn1)=0
.ic v(xt0.xw2b2.d)={vdd} v(xt0.xw2b2.dn)=0 v(xt0.xw2b2.d1)={vdd} v(xt0.xw2b2.dn1)=0
.ic v(xt0.xw2b3.d)=0 v(xt0.xw2b3.dn)={vdd} v(xt0.xw2b3.d1)=0 v(xt0.xw2b3.dn1)={vdd}
.ic v(xt1.xw2b0.d)={vdd} v(xt1.xw2b0.dn)=0 v(xt1.xw2b0.d1)={vdd} v(xt1.xw2b0.dn1)=0
.ic v(xt1.xw2b1.d)=0 v(xt1.xw2b1.dn)={vdd} v(xt1.xw2b1.d1)=0 v(xt1.xw2b1.dn1)={vdd}
.ic v(xt1.xw2b2.d)={vdd} v(xt1.xw2b2.dn)=0 v(xt1.xw2b2.d1)={vdd} v(xt1.xw2b2.dn1)=0
.ic v(xt1.xw2b3.d)=0 v(xt1.xw2b3.dn)={vdd} v(xt1.xw2b3.d1)=0 v(xt1.xw2b3.dn1)={vdd}
.ic v(xt2.xw2b0.d)=0 v(xt2.xw2b0.dn)={vdd} v(xt2.xw2b0.d1)=0 v(xt2.xw2b0.dn1)={vdd}
.ic v(xt2.xw2b1.d)={vdd} v(xt2.xw2b1.dn)=0 v(xt2.xw2b1.d1)={vdd} v(xt2.xw2b1.dn1)=0
.ic v(xt2.xw2b2.d)=0 v(xt2.xw2b2.dn)={vdd} v(xt2.xw2b2.d1)=0 v(xt2.xw2b2.dn1)={vdd}
.ic v(xt2.xw2b3.d)={vdd} v(xt2.xw2b3.dn)=0 v(xt2.xw2b3.d1)={vdd} v(xt2.xw2b3.dn1)=0
.ic v(xt3.xw2b0.d)={vdd} v(xt3.xw2b0.dn)=0 v(xt3.xw2b0.d1)={vdd} v(xt3.xw2b0.dn1)=0
.ic v(xt3.xw2b1.d)=0 v(xt3.xw2b1.dn)={vdd} v(xt3.xw2b1.d1)=0 v(xt3.xw2b1.dn1)={vdd}
.ic v(xt3.xw2b2.d)={vdd} v(xt3.xw2b2.dn)=0 v(xt3.xw2b2.d1)={vdd} v(xt3.xw2b2.dn1)=0
.ic v(xt3.xw2b3.d)=0 v(xt3.xw2b3.dn)={vdd} v(xt3.xw2b3.d1)=0 v(xt3.xw2b3.dn1)={vdd}
.ic v(xt0.xw3b0.d)=0 v(xt0.xw3b0.dn)={vdd} v(xt0.xw3b0.d1)=0 v(xt0.xw3b0.dn1)={vdd}
.ic v(xt0.xw3b1.d)=0 v(xt0.xw3b1.dn)={vdd} v(xt0.xw3b1.d1)=0 v(xt0.xw3b1.dn1)={vdd}
.ic v(xt0.xw3b2.d)={vdd} v(xt0.xw3b2.dn)=0 v(xt0.xw3b2.d1)={vdd} v(xt0.xw3b2.dn1)=0
.ic v(xt0.xw3b3.d)=0 v(xt0.xw3b3.dn)={vdd} v(xt0.xw3b3.d1)=0 v(xt0.xw3b3.dn1)={vdd}
.ic v(xt1.xw3b0.d)={vdd} v(xt1.xw3b0.dn)=0 v(xt1.xw3b0.d1)={vdd} v(xt1.xw3b0.dn1)=0
.ic v(xt1.xw3b1.d)=0 v(xt1.xw3b1.dn)={vdd} v(xt1.xw3b1.d1)=0 v(xt1.xw3b1.dn1)={vdd}
.ic v(xt1.xw3b2.d)={vdd} v(xt1.xw3b2.dn)=0 v(xt1.xw3b2.d1)={vdd} v(xt1.xw3b2.dn1)=0
.ic v(xt1.xw3b3.d)=0 v(xt1.xw3b3.dn)={vdd} v(xt1.xw3b3.d1)=0 v(xt1.xw3b3.dn1)={vdd}
.ic v(xt2.xw3b0.d)=0 v(xt2.xw3b0.dn)={vdd} v(xt2.xw3b0.d1)=0 v(xt2.xw3b0.dn1)={vdd}
.ic v(xt2.xw3b1.d)={vdd} v(xt2.xw3b1.dn)=0 v(xt2.xw3b1.d1)={vdd} v(xt2.xw3b1.dn1)=0
.ic v(xt2.xw3b2.d)=0 v(xt2.xw3b2.dn)={vdd} v(xt2.xw3b2.d1)=0 v(xt2.xw3b2.dn1)={vdd}
.ic v(xt2.xw3b3.d)={vdd} v(xt2.xw3b3.dn)=0 v(xt2.xw3b3.d1)={vdd} v(xt2.xw3b3.dn1)=0
.ic v(xt3.xw3b0.d)={vdd} v(xt3.xw3b0.dn)=0 v(xt3.xw3b0.d1)={vdd} v(xt3.xw3b0.dn1)=0
.ic v(xt3.xw3b1.d)=0 v(xt3.xw3b1.dn)={vdd} v(xt3.xw3b1.d1)=0 v(xt3.xw3b1.dn1)={vdd}
.ic v(xt3.xw3b2.d)={vdd} v(xt3.xw3b2.dn)=0 v(xt3.xw3b2.d1)={vdd} v(xt3.xw3b2.dn1)=0
.ic v(xt3.xw3b3.d)=0 v(xt3.xw3b3.dn)={vdd} v(xt3.xw3b3.d1)=0 v(xt3.xw3b3.dn1)={vdd}

.ic v(xr0.d)={vdd} v(xr0.dn)=0 v(xr0.d1)={vdd} v(xr0.dn1)=0
.ic v(xr1.d)=0 v(xr1.dn)={vdd} v(xr1.d1)=0 v(xr1.dn1)={vdd}
.ic v(xr2.d)={vdd} v(xr2.dn)=0 v(xr2.d1)={vdd} v(xr2.dn1)=0
.ic v(xr3.d)=0 v(xr3.dn)={vdd} v(xr3.d1)=0 v(xr3.dn1)={vdd}

.control
save vdd search sae vref ml0 ml1 ml2 ml3 match0 match1 match2 match3 vmid bl4 bln4 xlatch0.outl xlatch0.outr
save xt0.xw2b0.cd xt0.xw3b1.cdn xt3.xw0b3.cd1 xt0.xw2b0.cdn xt3.xw1b2.cdn1 xt0.xw3b1.cd xt3.xw0b3.cdn1 xt3.xw1b2.cd1
save xt1.xw0b0.d xt1.xw0b0.dn xt1.xw0b0.d1 xt1.xw0b0.dn1
save xt1.xw0b1.d xt1.xw0b1.dn xt1.xw0b1.d1 xt1.xw0b1.dn1
save xt1.xw0b2.d xt1.xw0b2.dn xt1.xw0b2.d1 xt1.xw0b2.dn1
save xt1.xw0b3.d xt1.xw0b3.dn xt1.xw0b3.d1 xt1.xw0b3.dn1
save xt2.xw1b0.d xt2.xw1b0.dn xt2.xw1b0.d1 xt2.xw1b0.dn1
save xt2.xw1b1.d xt2.xw1b1.dn xt2.xw1b1.d1 xt2.xw1b1.dn1
save xt2.xw1b2.d xt2.xw1b2.dn xt2.xw1b2.d1 xt2.xw1b2.dn1
save xt2.xw1b3.d xt2.xw1b3.dn xt2.xw1b3.d1 xt2.xw1b3.dn1
save xr0.d xr0.dn xr0.d1 xr0.dn1 xr1.d xr1.dn xr1.d1 xr1.dn1 xr2.d xr2.dn xr2.d1 xr2.dn1 xr3.d xr3.dn xr3.d1 xr3.dn1

* the first search alone gives the sae instant, then the compare strikes end on it
tran 0.5n 13n uic
let half = vecmax(v(vdd))/2
meas tran sae_first when v(sae)=half rise=1 td=10n
let delay = sae_first - 10n
set delay_value = $&delay
let end1 = 30n + delay
let end2 = 50n + delay
let end3 = 70n + delay
let start1 = end1 - 50p
let start2 = end2 - 50p
let start3 = end3 - 50p
let peak1 = end1 - 25p
let peak2 = end2 - 25p
let peak3 = end3 - 25p
let late_start = end3 - 25p
let late_end = end3 + 25p
alter @vshape1[pwl] = [ 0 0 $&start1 0 $&peak1 1 $&end1 0 ]
alter @vshape2[pwl] = [ 0 0 $&start2 0 $&peak2 1 $&end2 0 ]
alter @vshape3[pwl] = [ 0 0 $&start3 0 $&peak3 1 $&end3 0 ]
alter @vshape_late[pwl] = [ 0 0 $&late_start 0 $&end3 1 $&late_end 0 ]
tran 0.5n 80n uic
let half = vecmax(v(vdd))/2
let delay = $delay_value

* storage upsets, checked in standby before the first search and at the end
* nodes are named in full, d dn d1 dn1 of each cell, because the sign-off renames
* inner nodes of the extracted tile only where a name is written out
compose stored_values values 1 0 1 0 0 1 0 1 1 0 1 0
compose levels_early values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose levels_late values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
let position = 0
foreach node xt1.xw0b0.d xt1.xw0b0.dn xt1.xw0b0.d1 xt1.xw0b0.dn1 xt1.xw0b1.d xt1.xw0b1.dn xt1.xw0b1.d1 xt1.xw0b1.dn1 xt1.xw0b2.d xt1.xw0b2.dn xt1.xw0b2.d1 xt1.xw0b2.dn1 xt1.xw0b3.d xt1.xw0b3.dn xt1.xw0b3.d1 xt1.xw0b3.dn1 xt2.xw1b0.d xt2.xw1b0.dn xt2.xw1b0.d1 xt2.xw1b0.dn1 xt2.xw1b1.d xt2.xw1b1.dn xt2.xw1b1.d1 xt2.xw1b1.dn1 xt2.xw1b2.d xt2.xw1b2.dn xt2.xw1b2.d1 xt2.xw1b2.dn1 xt2.xw1b3.d xt2.xw1b3.dn xt2.xw1b3.d1 xt2.xw1b3.dn1 xr0.d xr0.dn xr0.d1 xr0.dn1 xr1.d xr1.dn xr1.d1 xr1.dn1 xr2.d xr2.dn xr2.d1 xr2.dn1 xr3.d xr3.dn xr3.d1 xr3.dn1
  meas tran level_early find v($node) at=8n
  meas tran level_late find v($node) at=80n
  let levels_early[position] = level_early
  let levels_late[position] = level_late
  let position = position + 1
end
let upsets = 0
let index = 0
repeat 12
  let high = stored_values[index]
  let first = 4*index
  let second = first + 1
  let third = first + 2
  let fourth = first + 3
  foreach levels levels_early levels_late
    let stored_high = ({$levels}[first] gt half) & ({$levels}[third] gt half) & ({$levels}[second] lt half) & ({$levels}[fourth] lt half)
    let stored_low = ({$levels}[first] lt half) & ({$levels}[third] lt half) & ({$levels}[second] gt half) & ({$levels}[fourth] gt half)
    let right = (high & stored_high) | (not(high) & stored_low)
    let upsets = upsets + not(right)
  end
  let index = index + 1
end

* every word is a single-bit miss, so a high match after sae is false
let false_matches = 0
let baseline_errors = 0
let cycle = 0
repeat 4
  let instant = 10n + 20n*cycle + 9n
  meas tran level_m0 find v(match0) at=$&instant
  meas tran level_m1 find v(match1) at=$&instant
  meas tran level_m2 find v(match2) at=$&instant
  meas tran level_m3 find v(match3) at=$&instant
  let wrong = (level_m0 gt half) + (level_m1 gt half) + (level_m2 gt half) + (level_m3 gt half)
  if cycle = 0
    let baseline_errors = wrong
  else
    let false_matches = false_matches + wrong
  end
  let cycle = cycle + 1
end

* Word 0 at sae in the first search, with no strike, and in the second, with its match line struck. sae
* pulses once at the start under uic, so each edge is counted from its own search.
meas tran ml_sense_clean find v(ml0) when v(sae)=half rise=1 td=10n
meas tran ml_sense_struck find v(ml0) when v(sae)=half rise=1 td=30n
meas tran vref_sense find v(vref) when v(sae)=half rise=1 td=30n
let ml_bump_mv = (ml_sense_struck - ml_sense_clean)*1000
let struck_below_vref_mv = (vref_sense - ml_sense_struck)*1000

* the same word where its latch has decided, its two outputs half the supply apart
let latch_split = abs(v(xlatch0.outl) - v(xlatch0.outr))
meas tran decided when latch_split=half rise=1 td=30n
meas tran ml_decided find v(ml0) at=decided
meas tran vref_decided find v(vref) at=decided
let struck_below_vref_decided_mv = (vref_decided - ml_decided)*1000
meas tran sae_struck when v(sae)=half rise=1 td=30n
let decide_after_sae_ps = (decided - sae_struck)*1e12
let sae_delay_ns = delay*1e9

* probes, the smallest swing of a struck storage node around its strike, and the
* smallest bump of a struck inner compare node against the same instant of the first search
let probe_storage_v = 10
foreach node xt1.xw0b0.d xt1.xw0b1.dn xt1.xw0b2.d1 xt1.xw0b3.dn1 xt2.xw1b0.d xt2.xw1b1.dn xt2.xw1b2.d1 xt2.xw1b3.dn1 xr0.d xr1.dn xr2.d1 xr3.dn1
  meas tran node_max max v($node) from=1.9n to=3n
  meas tran node_min min v($node) from=1.9n to=3n
  if node_max - node_min lt probe_storage_v
    let probe_storage_v = node_max - node_min
  end
end
let probe_compare_v = 10
let inner_clean = 10n + delay - 25p
* the first two strike in search 1, the next four in search 2, the last two in search 3
let index = 0
foreach node xt0.xw2b0.cd xt0.xw3b1.cdn xt3.xw0b3.cd1 xt0.xw2b0.cdn xt3.xw1b2.cdn1 xt0.xw3b1.cd xt3.xw0b3.cdn1 xt3.xw1b2.cd1
  let search = 1 + (index gt 1) + (index gt 5)
  let inner_struck = 10n + 20n*search + delay - 25p
  meas tran inner_struck_v find v($node) at=$&inner_struck
  meas tran inner_clean_v find v($node) at=$&inner_clean
  if inner_struck_v - inner_clean_v lt probe_compare_v
    let probe_compare_v = inner_struck_v - inner_clean_v
  end
  let index = index + 1
end

* bitline levels in standby just before the storage strikes
meas tran vmid_standby_v find v(vmid) at=1.9n
meas tran bl_standby_v find v(bl4) at=1.9n
meas tran bln_standby_v find v(bln4) at=1.9n

echo "upsets = $&upsets"
echo "false_matches = $&false_matches"
echo "baseline_errors = $&baseline_errors"
echo "ml_bump_mv = $&ml_bump_mv"
echo "struck_below_vref_mv = $&struck_below_vref_mv"
echo "struck_below_vref_decided_mv = $&struck_below_vref_decided_mv"
echo "decide_after_sae_ps = $&decide_after_sae_ps"
echo "sae_delay_ns = $&sae_delay_ns"
echo "probe_storage_v = $&probe_storage_v"
echo "probe_compare_v = $&probe_compare_v"
.endc
.end
