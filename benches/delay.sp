search to match delay, single-bit miss
.include $ROOT/spice/rhcam_tile.sp
.include $ROOT/spice/rhcam_timing.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* one tile row four across, words 0 to 3
xtile0 vdd 0 wl0 wl1 wl2 wl3 bl0 bln0 bl1 bln1 bl2 bln2 bl3 bln3
+ sl0 sln0 sl1 sln1 sl2 sln2 sl3 sln3 ml0 ml1 ml2 ml3 rhcam_tile
xtile1 vdd 0 wl0 wl1 wl2 wl3 bl4 bln4 bl5 bln5 bl6 bln6 bl7 bln7
+ sl4 sln4 sl5 sln5 sl6 sln6 sl7 sln7 ml0 ml1 ml2 ml3 rhcam_tile
xtile2 vdd 0 wl0 wl1 wl2 wl3 bl8 bln8 bl9 bln9 bl10 bln10 bl11 bln11
+ sl8 sln8 sl9 sln9 sl10 sln10 sl11 sln11 ml0 ml1 ml2 ml3 rhcam_tile
xtile3 vdd 0 wl0 wl1 wl2 wl3 bl12 bln12 bl13 bln13 bl14 bln14 bl15 bln15
+ sl12 sln12 sl13 sln13 sl14 sln14 sl15 sln15 ml0 ml1 ml2 ml3 rhcam_tile

* timing row
xtiming vdd 0 sl0 sln0 sl1 sln1 sl2 sln2 sl3 sln3 sl4 sln4 sl5 sln5 sl6 sln6 sl7 sln7
+ sl8 sln8 sl9 sln9 sl10 sln10 sl11 sln11 sl12 sln12 sl13 sln13 sl14 sln14 sl15 sln15 mlt rhcam_timing

* rest of the array on each search line: 13 rows of two 0.5/0.3 compare gates and 13 rows of wire at 2.75 fF, as in the extracted tile
xload_sl0 0 sl0 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=13 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xload_sln0 0 sln0 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=13 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
cload_sl0 sl0 0 36f
cload_sln0 sln0 0 36f
xload_sl1 0 sl1 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=13 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xload_sln1 0 sln1 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=13 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
cload_sl1 sl1 0 36f
cload_sln1 sln1 0 36f
xload_sl2 0 sl2 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=13 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xload_sln2 0 sln2 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=13 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
cload_sl2 sl2 0 36f
cload_sln2 sln2 0 36f
xload_sl3 0 sl3 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=13 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xload_sln3 0 sln3 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=13 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
cload_sl3 sl3 0 36f
cload_sln3 sln3 0 36f
xload_sl4 0 sl4 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=13 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xload_sln4 0 sln4 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=13 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
cload_sl4 sl4 0 36f
cload_sln4 sln4 0 36f
xload_sl5 0 sl5 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=13 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xload_sln5 0 sln5 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=13 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
cload_sl5 sl5 0 36f
cload_sln5 sln5 0 36f
xload_sl6 0 sl6 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=13 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xload_sln6 0 sln6 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=13 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
cload_sl6 sl6 0 36f
cload_sln6 sln6 0 36f
xload_sl7 0 sl7 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=13 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xload_sln7 0 sln7 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=13 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
cload_sl7 sl7 0 36f
cload_sln7 sln7 0 36f
xload_sl8 0 sl8 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=13 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xload_sln8 0 sln8 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=13 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
cload_sl8 sl8 0 36f
cload_sln8 sln8 0 36f
xload_sl9 0 sl9 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=13 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xload_sln9 0 sln9 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=13 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
cload_sl9 sl9 0 36f
cload_sln9 sln9 0 36f
xload_sl10 0 sl10 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=13 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xload_sln10 0 sln10 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=13 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
cload_sl10 sl10 0 36f
cload_sln10 sln10 0 36f
xload_sl11 0 sl11 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=13 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xload_sln11 0 sln11 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=13 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
cload_sl11 sl11 0 36f
cload_sln11 sln11 0 36f
xload_sl12 0 sl12 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=13 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xload_sln12 0 sln12 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=13 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
cload_sl12 sl12 0 36f
cload_sln12 sln12 0 36f
xload_sl13 0 sl13 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=13 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xload_sln13 0 sln13 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=13 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
cload_sl13 sl13 0 36f
cload_sln13 sln13 0 36f
xload_sl14 0 sl14 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=13 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xload_sln14 0 sln14 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=13 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
cload_sl14 sl14 0 36f
cload_sln14 sln14 0 36f
xload_sl15 0 sl15 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=13 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xload_sln15 0 sln15 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=13 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
cload_sl15 sl15 0 36f
cload_sln15 sln15 0 36f

* bitline drivers and bias
xbias vmid vdd 0 bl_bias
xwrite0 wen wdata0 bl0 bln0 vmid vdd 0 bl_eqwd
xwrite1 wen wdata1 bl1 bln1 vmid vdd 0 bl_eqwd
xwrite2 wen wdata2 bl2 bln2 vmid vdd 0 bl_eqwd
xwrite3 wen wdata3 bl3 bln3 vmid vdd 0 bl_eqwd
xwrite4 wen wdata4 bl4 bln4 vmid vdd 0 bl_eqwd
xwrite5 wen wdata5 bl5 bln5 vmid vdd 0 bl_eqwd
xwrite6 wen wdata6 bl6 bln6 vmid vdd 0 bl_eqwd
xwrite7 wen wdata7 bl7 bln7 vmid vdd 0 bl_eqwd
xwrite8 wen wdata8 bl8 bln8 vmid vdd 0 bl_eqwd
xwrite9 wen wdata9 bl9 bln9 vmid vdd 0 bl_eqwd
xwrite10 wen wdata10 bl10 bln10 vmid vdd 0 bl_eqwd
xwrite11 wen wdata11 bl11 bln11 vmid vdd 0 bl_eqwd
xwrite12 wen wdata12 bl12 bln12 vmid vdd 0 bl_eqwd
xwrite13 wen wdata13 bl13 bln13 vmid vdd 0 bl_eqwd
xwrite14 wen wdata14 bl14 bln14 vmid vdd 0 bl_eqwd
xwrite15 wen wdata15 bl15 bln15 vmid vdd 0 bl_eqwd

* search path
xsearch0 key0 search sl0 sln0 vdd 0 sl_driver
xsearch1 key1 search sl1 sln1 vdd 0 sl_driver
xsearch2 key2 search sl2 sln2 vdd 0 sl_driver
xsearch3 key3 search sl3 sln3 vdd 0 sl_driver
xsearch4 key4 search sl4 sln4 vdd 0 sl_driver
xsearch5 key5 search sl5 sln5 vdd 0 sl_driver
xsearch6 key6 search sl6 sln6 vdd 0 sl_driver
xsearch7 key7 search sl7 sln7 vdd 0 sl_driver
xsearch8 key8 search sl8 sln8 vdd 0 sl_driver
xsearch9 key9 search sl9 sln9 vdd 0 sl_driver
xsearch10 key10 search sl10 sln10 vdd 0 sl_driver
xsearch11 key11 search sl11 sln11 vdd 0 sl_driver
xsearch12 key12 search sl12 sln12 vdd 0 sl_driver
xsearch13 key13 search sl13 sln13 vdd 0 sl_driver
xsearch14 key14 search sl14 sln14 vdd 0 sl_driver
xsearch15 key15 search sl15 sln15 vdd 0 sl_driver
xstrobe search mlt pre_n sae vdd 0 search_timing

* four match lines and the timing row, with the precharge gates of the other 13 rows as load
xprecharge0 pre_n ml0 vdd ml_precharge
xprecharge1 pre_n ml1 vdd ml_precharge
xprecharge2 pre_n ml2 vdd ml_precharge
xprecharge3 pre_n ml3 vdd ml_precharge
xprecharget pre_n mlt vdd ml_precharge
xload_pre vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=13 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58

* four latches and the other 13 as load on sae and vref, their match lines held at vdd
xsense0 ml0 vref sae match0 vdd 0 sense_latch
xsense1 ml1 vref sae match1 vdd 0 sense_latch
xsense2 ml2 vref sae match2 vdd 0 sense_latch
xsense3 ml3 vref sae match3 vdd 0 sense_latch
xsense4 vdd vref sae idle4 vdd 0 sense_latch
xsense5 vdd vref sae idle5 vdd 0 sense_latch
xsense6 vdd vref sae idle6 vdd 0 sense_latch
xsense7 vdd vref sae idle7 vdd 0 sense_latch
xsense8 vdd vref sae idle8 vdd 0 sense_latch
xsense9 vdd vref sae idle9 vdd 0 sense_latch
xsense10 vdd vref sae idle10 vdd 0 sense_latch
xsense11 vdd vref sae idle11 vdd 0 sense_latch
xsense12 vdd vref sae idle12 vdd 0 sense_latch
xsense13 vdd vref sae idle13 vdd 0 sense_latch
xsense14 vdd vref sae idle14 vdd 0 sense_latch
xsense15 vdd vref sae idle15 vdd 0 sense_latch
xsense16 vdd vref sae idle16 vdd 0 sense_latch
xladder trim0 trim1 trim2 trim3 vref vdd 0 ref_ladder

* wire estimates along the 18 rows, as in the macro
cwire_pre pre_n 0 22f
cwire_sae sae 0 22f
cwire_vref vref 0 22f
cwire_vmid vmid 0 22f
cwire_search search 0 10f

* supply ramp, no operating point
vsupply vdd 0 pwl(0 0 2n {vdd})
* vref starts at the tap of code 8, so the searches need not wait about 300 ns for its 5 pF to charge from the
* ladder. At ss and 105 C it still sits about 45 mV below the tap at the searches, which moved the delay by 0.1%
* against a start 360 ns after the ramp. Settling after a code step is the ladder bench's row.
.ic v(vref)={12/19*vdd}

* words 0 to 3 hold A, A with bit 15 flipped, A with bit 0 flipped, and not A (A = a5c3)
vwen wen_in 0 pwl(0 0 5n 0 5.1n {vdd} 13n {vdd} 13.1n 0 15n 0 15.1n {vdd} 23n {vdd} 23.1n 0 25n 0 25.1n {vdd} 33n {vdd} 33.1n 0 35n 0 35.1n {vdd} 43n {vdd} 43.1n 0)
vwl0 wl0_in 0 pwl(0 0 7n 0 7.1n {vdd} 11n {vdd} 11.1n 0)
vwl1 wl1_in 0 pwl(0 0 17n 0 17.1n {vdd} 21n {vdd} 21.1n 0)
vwl2 wl2_in 0 pwl(0 0 27n 0 27.1n {vdd} 31n {vdd} 31.1n 0)
vwl3 wl3_in 0 pwl(0 0 37n 0 37.1n {vdd} 41n {vdd} 41.1n 0)
vwdata0 wdata0_in 0 pwl(0n 0 5n 0 5.1n {vdd} 25n {vdd} 25.1n 0)
vwdata1 wdata1_in 0 pwl(0n 0 5n 0 5.1n {vdd} 35n {vdd} 35.1n 0)
vwdata2 wdata2_in 0 pwl(0n 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0)
vwdata3 wdata3_in 0 pwl(0n 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0)
vwdata4 wdata4_in 0 pwl(0n 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0)
vwdata5 wdata5_in 0 pwl(0n 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0)
vwdata6 wdata6_in 0 pwl(0n 0 5n 0 5.1n {vdd} 35n {vdd} 35.1n 0)
vwdata7 wdata7_in 0 pwl(0n 0 5n 0 5.1n {vdd} 35n {vdd} 35.1n 0)
vwdata8 wdata8_in 0 pwl(0n 0 5n 0 5.1n {vdd} 35n {vdd} 35.1n 0)
vwdata9 wdata9_in 0 pwl(0n 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0)
vwdata10 wdata10_in 0 pwl(0n 0 5n 0 5.1n {vdd} 35n {vdd} 35.1n 0)
vwdata11 wdata11_in 0 pwl(0n 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0)
vwdata12 wdata12_in 0 pwl(0n 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0)
vwdata13 wdata13_in 0 pwl(0n 0 5n 0 5.1n {vdd} 35n {vdd} 35.1n 0)
vwdata14 wdata14_in 0 pwl(0n 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0)
vwdata15 wdata15_in 0 pwl(0n 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
vkey0 key0_in 0 pwl(0n 0 60n 0 60.1n {vdd} 100n {vdd} 100.1n 0 120n 0 120.1n {vdd})
vkey1 key1_in 0 pwl(0n 0 60n 0 60.1n {vdd})
vkey2 key2_in 0 pwl(0n 0)
vkey3 key3_in 0 pwl(0n 0)
vkey4 key4_in 0 pwl(0n 0)
vkey5 key5_in 0 pwl(0n 0)
vkey6 key6_in 0 pwl(0n 0 60n 0 60.1n {vdd})
vkey7 key7_in 0 pwl(0n 0 60n 0 60.1n {vdd})
vkey8 key8_in 0 pwl(0n 0 60n 0 60.1n {vdd})
vkey9 key9_in 0 pwl(0n 0)
vkey10 key10_in 0 pwl(0n 0 60n 0 60.1n {vdd})
vkey11 key11_in 0 pwl(0n 0)
vkey12 key12_in 0 pwl(0n 0)
vkey13 key13_in 0 pwl(0n 0 60n 0 60.1n {vdd})
vkey14 key14_in 0 pwl(0n 0)
vkey15 key15_in 0 pwl(0n 0 80n 0 80.1n {vdd})

* searches at 70, 90, 110 and 130 ns, key one half cycle ahead
vsearch search_in 0 pwl(0 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0 90n 0 90.1n {vdd} 100n {vdd} 100.1n 0 110n 0 110.1n {vdd} 120n {vdd} 120.1n 0 130n 0 130.1n {vdd} 140n {vdd} 140.1n 0)

* mid-scale trim code
vtrim trim_high 0 {vdd}

* logic output buffers
xbuffer_wen wen_in 0 0 vdd vdd wen sky130_fd_sc_hd__buf_2
xbuffer_search search_in 0 0 vdd vdd search sky130_fd_sc_hd__buf_2
xbuffer_wl0 wl0_in 0 0 vdd vdd wl0 sky130_fd_sc_hd__buf_2
xbuffer_wl1 wl1_in 0 0 vdd vdd wl1 sky130_fd_sc_hd__buf_2
xbuffer_wl2 wl2_in 0 0 vdd vdd wl2 sky130_fd_sc_hd__buf_2
xbuffer_wl3 wl3_in 0 0 vdd vdd wl3 sky130_fd_sc_hd__buf_2
xbuffer_wdata0 wdata0_in 0 0 vdd vdd wdata0 sky130_fd_sc_hd__buf_2
xbuffer_wdata1 wdata1_in 0 0 vdd vdd wdata1 sky130_fd_sc_hd__buf_2
xbuffer_wdata2 wdata2_in 0 0 vdd vdd wdata2 sky130_fd_sc_hd__buf_2
xbuffer_wdata3 wdata3_in 0 0 vdd vdd wdata3 sky130_fd_sc_hd__buf_2
xbuffer_wdata4 wdata4_in 0 0 vdd vdd wdata4 sky130_fd_sc_hd__buf_2
xbuffer_wdata5 wdata5_in 0 0 vdd vdd wdata5 sky130_fd_sc_hd__buf_2
xbuffer_wdata6 wdata6_in 0 0 vdd vdd wdata6 sky130_fd_sc_hd__buf_2
xbuffer_wdata7 wdata7_in 0 0 vdd vdd wdata7 sky130_fd_sc_hd__buf_2
xbuffer_wdata8 wdata8_in 0 0 vdd vdd wdata8 sky130_fd_sc_hd__buf_2
xbuffer_wdata9 wdata9_in 0 0 vdd vdd wdata9 sky130_fd_sc_hd__buf_2
xbuffer_wdata10 wdata10_in 0 0 vdd vdd wdata10 sky130_fd_sc_hd__buf_2
xbuffer_wdata11 wdata11_in 0 0 vdd vdd wdata11 sky130_fd_sc_hd__buf_2
xbuffer_wdata12 wdata12_in 0 0 vdd vdd wdata12 sky130_fd_sc_hd__buf_2
xbuffer_wdata13 wdata13_in 0 0 vdd vdd wdata13 sky130_fd_sc_hd__buf_2
xbuffer_wdata14 wdata14_in 0 0 vdd vdd wdata14 sky130_fd_sc_hd__buf_2
xbuffer_wdata15 wdata15_in 0 0 vdd vdd wdata15 sky130_fd_sc_hd__buf_2
xbuffer_key0 key0_in 0 0 vdd vdd key0 sky130_fd_sc_hd__buf_2
xbuffer_key1 key1_in 0 0 vdd vdd key1 sky130_fd_sc_hd__buf_2
xbuffer_key2 key2_in 0 0 vdd vdd key2 sky130_fd_sc_hd__buf_2
xbuffer_key3 key3_in 0 0 vdd vdd key3 sky130_fd_sc_hd__buf_2
xbuffer_key4 key4_in 0 0 vdd vdd key4 sky130_fd_sc_hd__buf_2
xbuffer_key5 key5_in 0 0 vdd vdd key5 sky130_fd_sc_hd__buf_2
xbuffer_key6 key6_in 0 0 vdd vdd key6 sky130_fd_sc_hd__buf_2
xbuffer_key7 key7_in 0 0 vdd vdd key7 sky130_fd_sc_hd__buf_2
xbuffer_key8 key8_in 0 0 vdd vdd key8 sky130_fd_sc_hd__buf_2
xbuffer_key9 key9_in 0 0 vdd vdd key9 sky130_fd_sc_hd__buf_2
xbuffer_key10 key10_in 0 0 vdd vdd key10 sky130_fd_sc_hd__buf_2
xbuffer_key11 key11_in 0 0 vdd vdd key11 sky130_fd_sc_hd__buf_2
xbuffer_key12 key12_in 0 0 vdd vdd key12 sky130_fd_sc_hd__buf_2
xbuffer_key13 key13_in 0 0 vdd vdd key13 sky130_fd_sc_hd__buf_2
xbuffer_key14 key14_in 0 0 vdd vdd key14 sky130_fd_sc_hd__buf_2
xbuffer_key15 key15_in 0 0 vdd vdd key15 sky130_fd_sc_hd__buf_2
xbuffer_trim0 0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbuffer_trim1 0 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuffer_trim2 0 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbuffer_trim3 trim_high 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2

* match outputs loaded by the logic's capture inputs
xcapture0 match0 0 0 vdd vdd captured0 sky130_fd_sc_hd__buf_2
xcapture1 match1 0 0 vdd vdd captured1 sky130_fd_sc_hd__buf_2
xcapture2 match2 0 0 vdd vdd captured2 sky130_fd_sc_hd__buf_2
xcapture3 match3 0 0 vdd vdd captured3 sky130_fd_sc_hd__buf_2

.options klu
.save v(search) v(match0) v(match1) v(match2) v(ml1) v(ml0) v(mlt) v(sae) v(vref) v(pre_n)
.tran 100p 145n uic

* match 1 misses in bit 15 at the second search, match 2 in bit 0 at the fourth
.meas tran delay_bit15 trig v(search) val='vdd/2' rise=1 td=85n targ v(match1) val='vdd/2' fall=1 td=85n
.meas tran delay_bit0 trig v(search) val='vdd/2' rise=1 td=125n targ v(match2) val='vdd/2' fall=1 td=125n
.meas tran delay_hit trig v(search) val='vdd/2' rise=1 td=85n targ v(match0) val='vdd/2' rise=1 td=85n
.meas tran t_search_ns param='max(delay_bit15, delay_bit0)*1e9'
.meas tran t_hit_ns param='delay_hit*1e9'

* single-bit miss and vref when sae rises
.meas tran miss_at_sense_v find v(ml1) when v(sae)='vdd/2' rise=1 td=85n
.meas tran vref_at_sense_v find v(vref) when v(sae)='vdd/2' rise=1 td=85n
.meas tran full_at_sense_v find v(ml0) when v(sae)='vdd/2' rise=1 td=85n
.meas tran miss_at_sense_share param='miss_at_sense_v/vdd'
.meas tran vref_idle_v find v(vref) at=65n
.meas tran vref_kick_mv param='1000*(vref_idle_v-vref_at_sense_v)'
.meas tran vref_share param='vref_idle_v/vdd'
.end
