.subckt pemtagcam vdd vss
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16
+ wen wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15
+ key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15 search trim0 trim1 trim2 trim3
+ match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 match16

* The core keeps each block's supply apart, so that the power bench can read it by block.
xcore vdd vdd vdd vdd vss
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16
+ wen wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15
+ key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15 search trim0 trim1 trim2 trim3
+ match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 match16 pemtagcam_core
.ends

.subckt pemtagcam_core vdd_array vdd_search vdd_sense vdd_reference vss
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16
+ wen wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15
+ key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15 search trim0 trim1 trim2 trim3
+ match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 match16

xarray vdd_array vss
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16
+ bl0 bln0 bl1 bln1 bl2 bln2 bl3 bln3 bl4 bln4 bl5 bln5 bl6 bln6 bl7 bln7 bl8 bln8 bl9 bln9 bl10 bln10 bl11 bln11 bl12 bln12 bl13 bln13 bl14 bln14 bl15 bln15
+ sl0 sln0 sl1 sln1 sl2 sln2 sl3 sln3 sl4 sln4 sl5 sln5 sl6 sln6 sl7 sln7 sl8 sln8 sl9 sln9 sl10 sln10 sl11 sln11 sl12 sln12 sl13 sln13 sl14 sln14 sl15 sln15
+ ml0 ml1 ml2 ml3 ml4 ml5 ml6 ml7 ml8 ml9 ml10 ml11 ml12 ml13 ml14 ml15 ml16 mlt rhcam_array

* bitline bias and write drivers
xbias vmid vdd_reference vss bl_bias
xwrite0 wen wdata0 bl0 bln0 vmid vdd_reference vss bl_eqwd
xwrite1 wen wdata1 bl1 bln1 vmid vdd_reference vss bl_eqwd
xwrite2 wen wdata2 bl2 bln2 vmid vdd_reference vss bl_eqwd
xwrite3 wen wdata3 bl3 bln3 vmid vdd_reference vss bl_eqwd
xwrite4 wen wdata4 bl4 bln4 vmid vdd_reference vss bl_eqwd
xwrite5 wen wdata5 bl5 bln5 vmid vdd_reference vss bl_eqwd
xwrite6 wen wdata6 bl6 bln6 vmid vdd_reference vss bl_eqwd
xwrite7 wen wdata7 bl7 bln7 vmid vdd_reference vss bl_eqwd
xwrite8 wen wdata8 bl8 bln8 vmid vdd_reference vss bl_eqwd
xwrite9 wen wdata9 bl9 bln9 vmid vdd_reference vss bl_eqwd
xwrite10 wen wdata10 bl10 bln10 vmid vdd_reference vss bl_eqwd
xwrite11 wen wdata11 bl11 bln11 vmid vdd_reference vss bl_eqwd
xwrite12 wen wdata12 bl12 bln12 vmid vdd_reference vss bl_eqwd
xwrite13 wen wdata13 bl13 bln13 vmid vdd_reference vss bl_eqwd
xwrite14 wen wdata14 bl14 bln14 vmid vdd_reference vss bl_eqwd
xwrite15 wen wdata15 bl15 bln15 vmid vdd_reference vss bl_eqwd

* search lines and strobe
xsearch0 key0 search sl0 sln0 vdd_search vss sl_driver
xsearch1 key1 search sl1 sln1 vdd_search vss sl_driver
xsearch2 key2 search sl2 sln2 vdd_search vss sl_driver
xsearch3 key3 search sl3 sln3 vdd_search vss sl_driver
xsearch4 key4 search sl4 sln4 vdd_search vss sl_driver
xsearch5 key5 search sl5 sln5 vdd_search vss sl_driver
xsearch6 key6 search sl6 sln6 vdd_search vss sl_driver
xsearch7 key7 search sl7 sln7 vdd_search vss sl_driver
xsearch8 key8 search sl8 sln8 vdd_search vss sl_driver
xsearch9 key9 search sl9 sln9 vdd_search vss sl_driver
xsearch10 key10 search sl10 sln10 vdd_search vss sl_driver
xsearch11 key11 search sl11 sln11 vdd_search vss sl_driver
xsearch12 key12 search sl12 sln12 vdd_search vss sl_driver
xsearch13 key13 search sl13 sln13 vdd_search vss sl_driver
xsearch14 key14 search sl14 sln14 vdd_search vss sl_driver
xsearch15 key15 search sl15 sln15 vdd_search vss sl_driver
xtiming search mlt pre_n sae vdd_sense vss search_timing

* match lines
xprecharge0 pre_n ml0 vdd_array ml_precharge
xprecharge1 pre_n ml1 vdd_array ml_precharge
xprecharge2 pre_n ml2 vdd_array ml_precharge
xprecharge3 pre_n ml3 vdd_array ml_precharge
xprecharge4 pre_n ml4 vdd_array ml_precharge
xprecharge5 pre_n ml5 vdd_array ml_precharge
xprecharge6 pre_n ml6 vdd_array ml_precharge
xprecharge7 pre_n ml7 vdd_array ml_precharge
xprecharge8 pre_n ml8 vdd_array ml_precharge
xprecharge9 pre_n ml9 vdd_array ml_precharge
xprecharge10 pre_n ml10 vdd_array ml_precharge
xprecharge11 pre_n ml11 vdd_array ml_precharge
xprecharge12 pre_n ml12 vdd_array ml_precharge
xprecharge13 pre_n ml13 vdd_array ml_precharge
xprecharge14 pre_n ml14 vdd_array ml_precharge
xprecharge15 pre_n ml15 vdd_array ml_precharge
xprecharge16 pre_n ml16 vdd_array ml_precharge
xprecharget pre_n mlt vdd_array ml_precharge
xsense0 ml0 vref sae match0 vdd_sense vss sense_latch
xsense1 ml1 vref sae match1 vdd_sense vss sense_latch
xsense2 ml2 vref sae match2 vdd_sense vss sense_latch
xsense3 ml3 vref sae match3 vdd_sense vss sense_latch
xsense4 ml4 vref sae match4 vdd_sense vss sense_latch
xsense5 ml5 vref sae match5 vdd_sense vss sense_latch
xsense6 ml6 vref sae match6 vdd_sense vss sense_latch
xsense7 ml7 vref sae match7 vdd_sense vss sense_latch
xsense8 ml8 vref sae match8 vdd_sense vss sense_latch
xsense9 ml9 vref sae match9 vdd_sense vss sense_latch
xsense10 ml10 vref sae match10 vdd_sense vss sense_latch
xsense11 ml11 vref sae match11 vdd_sense vss sense_latch
xsense12 ml12 vref sae match12 vdd_sense vss sense_latch
xsense13 ml13 vref sae match13 vdd_sense vss sense_latch
xsense14 ml14 vref sae match14 vdd_sense vss sense_latch
xsense15 ml15 vref sae match15 vdd_sense vss sense_latch
xsense16 ml16 vref sae match16 vdd_sense vss sense_latch

* reference
xladder trim0 trim1 trim2 trim3 vref vdd_reference vss ref_ladder

* wire estimates along the 18 rows, about 110 um at 0.2 fF/um
cwire_pre pre_n vss 22f
cwire_sae sae vss 22f
cwire_vref vref vss 22f
cwire_vmid vmid vss 22f
cwire_search search vss 10f
.ends
