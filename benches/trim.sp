trim on transistors: the trim logic writes the replica word, steps the ladder code and searches the replica

.include $ROOT/spice/rhcam_timing.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.options klu bypass=1

* supply ramp, with every node starting from 0 V
vsupply vdd 0 pwl(0 0 20n {vdd})
vground vss 0 0

* match-line wiring of the replica, as in four extracted tiles
.param match_line_wire=20.4f

* replica word
xreplica0 wl16 bl0 bln0 sl0 sln0 ml16 vdd vss rhcam_cell
xreplica1 wl16 bl1 bln1 sl1 sln1 ml16 vdd vss rhcam_cell
xreplica2 wl16 bl2 bln2 sl2 sln2 ml16 vdd vss rhcam_cell
xreplica3 wl16 bl3 bln3 sl3 sln3 ml16 vdd vss rhcam_cell
xreplica4 wl16 bl4 bln4 sl4 sln4 ml16 vdd vss rhcam_cell
xreplica5 wl16 bl5 bln5 sl5 sln5 ml16 vdd vss rhcam_cell
xreplica6 wl16 bl6 bln6 sl6 sln6 ml16 vdd vss rhcam_cell
xreplica7 wl16 bl7 bln7 sl7 sln7 ml16 vdd vss rhcam_cell
xreplica8 wl16 bl8 bln8 sl8 sln8 ml16 vdd vss rhcam_cell
xreplica9 wl16 bl9 bln9 sl9 sln9 ml16 vdd vss rhcam_cell
xreplica10 wl16 bl10 bln10 sl10 sln10 ml16 vdd vss rhcam_cell
xreplica11 wl16 bl11 bln11 sl11 sln11 ml16 vdd vss rhcam_cell
xreplica12 wl16 bl12 bln12 sl12 sln12 ml16 vdd vss rhcam_cell
xreplica13 wl16 bl13 bln13 sl13 sln13 ml16 vdd vss rhcam_cell
xreplica14 wl16 bl14 bln14 sl14 sln14 ml16 vdd vss rhcam_cell
xreplica15 wl16 bl15 bln15 sl15 sln15 ml16 vdd vss rhcam_cell
* word-line wiring of the replica, as in four extracted tiles
cwire_wl16 wl16 vss 28.2f
cwire_ml16 ml16 vss {match_line_wire}

* timing row
xtiming vdd vss sl0 sln0 sl1 sln1 sl2 sln2 sl3 sln3 sl4 sln4 sl5 sln5 sl6 sln6 sl7 sln7 sl8 sln8 sl9 sln9 sl10 sln10 sl11 sln11 sl12 sln12 sl13 sln13 sl14 sln14 sl15 sln15
+ mlt rhcam_timing

* bitline bias and write drivers
xbias vmid vdd vss bl_bias
xwrite0 wen wdata0 bl0 bln0 vmid vdd vss bl_eqwd
xwrite1 wen wdata1 bl1 bln1 vmid vdd vss bl_eqwd
xwrite2 wen wdata2 bl2 bln2 vmid vdd vss bl_eqwd
xwrite3 wen wdata3 bl3 bln3 vmid vdd vss bl_eqwd
xwrite4 wen wdata4 bl4 bln4 vmid vdd vss bl_eqwd
xwrite5 wen wdata5 bl5 bln5 vmid vdd vss bl_eqwd
xwrite6 wen wdata6 bl6 bln6 vmid vdd vss bl_eqwd
xwrite7 wen wdata7 bl7 bln7 vmid vdd vss bl_eqwd
xwrite8 wen wdata8 bl8 bln8 vmid vdd vss bl_eqwd
xwrite9 wen wdata9 bl9 bln9 vmid vdd vss bl_eqwd
xwrite10 wen wdata10 bl10 bln10 vmid vdd vss bl_eqwd
xwrite11 wen wdata11 bl11 bln11 vmid vdd vss bl_eqwd
xwrite12 wen wdata12 bl12 bln12 vmid vdd vss bl_eqwd
xwrite13 wen wdata13 bl13 bln13 vmid vdd vss bl_eqwd
xwrite14 wen wdata14 bl14 bln14 vmid vdd vss bl_eqwd
xwrite15 wen wdata15 bl15 bln15 vmid vdd vss bl_eqwd

* search lines and strobe
xsearch0 key0 search sl0 sln0 vdd vss sl_driver
xsearch1 key1 search sl1 sln1 vdd vss sl_driver
xsearch2 key2 search sl2 sln2 vdd vss sl_driver
xsearch3 key3 search sl3 sln3 vdd vss sl_driver
xsearch4 key4 search sl4 sln4 vdd vss sl_driver
xsearch5 key5 search sl5 sln5 vdd vss sl_driver
xsearch6 key6 search sl6 sln6 vdd vss sl_driver
xsearch7 key7 search sl7 sln7 vdd vss sl_driver
xsearch8 key8 search sl8 sln8 vdd vss sl_driver
xsearch9 key9 search sl9 sln9 vdd vss sl_driver
xsearch10 key10 search sl10 sln10 vdd vss sl_driver
xsearch11 key11 search sl11 sln11 vdd vss sl_driver
xsearch12 key12 search sl12 sln12 vdd vss sl_driver
xsearch13 key13 search sl13 sln13 vdd vss sl_driver
xsearch14 key14 search sl14 sln14 vdd vss sl_driver
xsearch15 key15 search sl15 sln15 vdd vss sl_driver
xstrobe search mlt pre_n sae vdd vss search_timing

* match lines, latch and reference
xprecharge16 pre_n ml16 vdd ml_precharge
xprecharget pre_n mlt vdd ml_precharge
xsense16 ml16 vref sae match16 vdd vss sense_latch
xladder trim0 trim1 trim2 trim3 vref vdd vss ref_ladder

* wire estimates along the 18 rows, as in the macro
cwire_pre_n pre_n vss 22f
cwire_sae sae vss 22f
cwire_vref vref vss 22f
cwire_vmid vmid vss 22f
cwire_search search vss 10f

* The 16 words are a lumped load: two 0.5/0.3 compare gates a row on each search line and two 0.42/0.3 access
* drains a row on each bitline. Search lines carry 18 rows of wiring at 2.75 fF a row as in the extracted tile,
* bitlines an estimate of 0.75 fF a row. The words' lines stay low during the trim.
xload_sl0 vss sl0 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
cload_sl0 sl0 vss 49.5f
xload_sln0 vss sln0 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
cload_sln0 sln0 vss 49.5f
xload_bl0 bl0 vss vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.3 ad=3.9 as=3.9 pd=27.46 ps=27.46
cload_bl0 bl0 vss 12f
xload_bln0 bln0 vss vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.3 ad=3.9 as=3.9 pd=27.46 ps=27.46
cload_bln0 bln0 vss 12f
xload_sl1 vss sl1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
cload_sl1 sl1 vss 49.5f
xload_sln1 vss sln1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
cload_sln1 sln1 vss 49.5f
xload_bl1 bl1 vss vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.3 ad=3.9 as=3.9 pd=27.46 ps=27.46
cload_bl1 bl1 vss 12f
xload_bln1 bln1 vss vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.3 ad=3.9 as=3.9 pd=27.46 ps=27.46
cload_bln1 bln1 vss 12f
xload_sl2 vss sl2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
cload_sl2 sl2 vss 49.5f
xload_sln2 vss sln2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
cload_sln2 sln2 vss 49.5f
xload_bl2 bl2 vss vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.3 ad=3.9 as=3.9 pd=27.46 ps=27.46
cload_bl2 bl2 vss 12f
xload_bln2 bln2 vss vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.3 ad=3.9 as=3.9 pd=27.46 ps=27.46
cload_bln2 bln2 vss 12f
xload_sl3 vss sl3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
cload_sl3 sl3 vss 49.5f
xload_sln3 vss sln3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
cload_sln3 sln3 vss 49.5f
xload_bl3 bl3 vss vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.3 ad=3.9 as=3.9 pd=27.46 ps=27.46
cload_bl3 bl3 vss 12f
xload_bln3 bln3 vss vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.3 ad=3.9 as=3.9 pd=27.46 ps=27.46
cload_bln3 bln3 vss 12f
xload_sl4 vss sl4 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
cload_sl4 sl4 vss 49.5f
xload_sln4 vss sln4 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
cload_sln4 sln4 vss 49.5f
xload_bl4 bl4 vss vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.3 ad=3.9 as=3.9 pd=27.46 ps=27.46
cload_bl4 bl4 vss 12f
xload_bln4 bln4 vss vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.3 ad=3.9 as=3.9 pd=27.46 ps=27.46
cload_bln4 bln4 vss 12f
xload_sl5 vss sl5 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
cload_sl5 sl5 vss 49.5f
xload_sln5 vss sln5 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
cload_sln5 sln5 vss 49.5f
xload_bl5 bl5 vss vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.3 ad=3.9 as=3.9 pd=27.46 ps=27.46
cload_bl5 bl5 vss 12f
xload_bln5 bln5 vss vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.3 ad=3.9 as=3.9 pd=27.46 ps=27.46
cload_bln5 bln5 vss 12f
xload_sl6 vss sl6 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
cload_sl6 sl6 vss 49.5f
xload_sln6 vss sln6 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
cload_sln6 sln6 vss 49.5f
xload_bl6 bl6 vss vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.3 ad=3.9 as=3.9 pd=27.46 ps=27.46
cload_bl6 bl6 vss 12f
xload_bln6 bln6 vss vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.3 ad=3.9 as=3.9 pd=27.46 ps=27.46
cload_bln6 bln6 vss 12f
xload_sl7 vss sl7 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
cload_sl7 sl7 vss 49.5f
xload_sln7 vss sln7 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
cload_sln7 sln7 vss 49.5f
xload_bl7 bl7 vss vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.3 ad=3.9 as=3.9 pd=27.46 ps=27.46
cload_bl7 bl7 vss 12f
xload_bln7 bln7 vss vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.3 ad=3.9 as=3.9 pd=27.46 ps=27.46
cload_bln7 bln7 vss 12f
xload_sl8 vss sl8 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
cload_sl8 sl8 vss 49.5f
xload_sln8 vss sln8 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
cload_sln8 sln8 vss 49.5f
xload_bl8 bl8 vss vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.3 ad=3.9 as=3.9 pd=27.46 ps=27.46
cload_bl8 bl8 vss 12f
xload_bln8 bln8 vss vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.3 ad=3.9 as=3.9 pd=27.46 ps=27.46
cload_bln8 bln8 vss 12f
xload_sl9 vss sl9 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
cload_sl9 sl9 vss 49.5f
xload_sln9 vss sln9 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
cload_sln9 sln9 vss 49.5f
xload_bl9 bl9 vss vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.3 ad=3.9 as=3.9 pd=27.46 ps=27.46
cload_bl9 bl9 vss 12f
xload_bln9 bln9 vss vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.3 ad=3.9 as=3.9 pd=27.46 ps=27.46
cload_bln9 bln9 vss 12f
xload_sl10 vss sl10 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
cload_sl10 sl10 vss 49.5f
xload_sln10 vss sln10 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
cload_sln10 sln10 vss 49.5f
xload_bl10 bl10 vss vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.3 ad=3.9 as=3.9 pd=27.46 ps=27.46
cload_bl10 bl10 vss 12f
xload_bln10 bln10 vss vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.3 ad=3.9 as=3.9 pd=27.46 ps=27.46
cload_bln10 bln10 vss 12f
xload_sl11 vss sl11 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
cload_sl11 sl11 vss 49.5f
xload_sln11 vss sln11 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
cload_sln11 sln11 vss 49.5f
xload_bl11 bl11 vss vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.3 ad=3.9 as=3.9 pd=27.46 ps=27.46
cload_bl11 bl11 vss 12f
xload_bln11 bln11 vss vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.3 ad=3.9 as=3.9 pd=27.46 ps=27.46
cload_bln11 bln11 vss 12f
xload_sl12 vss sl12 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
cload_sl12 sl12 vss 49.5f
xload_sln12 vss sln12 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
cload_sln12 sln12 vss 49.5f
xload_bl12 bl12 vss vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.3 ad=3.9 as=3.9 pd=27.46 ps=27.46
cload_bl12 bl12 vss 12f
xload_bln12 bln12 vss vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.3 ad=3.9 as=3.9 pd=27.46 ps=27.46
cload_bln12 bln12 vss 12f
xload_sl13 vss sl13 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
cload_sl13 sl13 vss 49.5f
xload_sln13 vss sln13 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
cload_sln13 sln13 vss 49.5f
xload_bl13 bl13 vss vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.3 ad=3.9 as=3.9 pd=27.46 ps=27.46
cload_bl13 bl13 vss 12f
xload_bln13 bln13 vss vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.3 ad=3.9 as=3.9 pd=27.46 ps=27.46
cload_bln13 bln13 vss 12f
xload_sl14 vss sl14 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
cload_sl14 sl14 vss 49.5f
xload_sln14 vss sln14 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
cload_sln14 sln14 vss 49.5f
xload_bl14 bl14 vss vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.3 ad=3.9 as=3.9 pd=27.46 ps=27.46
cload_bl14 bl14 vss 12f
xload_bln14 bln14 vss vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.3 ad=3.9 as=3.9 pd=27.46 ps=27.46
cload_bln14 bln14 vss 12f
xload_sl15 vss sl15 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
cload_sl15 sl15 vss 49.5f
xload_sln15 vss sln15 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
cload_sln15 sln15 vss 49.5f
xload_bl15 bl15 vss vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.3 ad=3.9 as=3.9 pd=27.46 ps=27.46
cload_bl15 bl15 vss 12f
xload_bln15 bln15 vss vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.3 ad=3.9 as=3.9 pd=27.46 ps=27.46
cload_bln15 bln15 vss 12f
* precharge gates of the other 16 match lines, and tail, reset and reference gates of the other 16 latches
xload_pre vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload_tails vss sae vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
xload_resets vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=26.88 l=0.15 ad=7.8 as=7.8 pd=54.34 ps=54.34
xload_vref vss vref vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.3 ad=13.92 as=13.92 pd=96.58 ps=96.58

* trim and controller logic in Icarus, clocked at 50 MHz inside
ahost [ host_match16 ] [
+ host_wl16 host_wen host_wdata15 host_wdata14 host_wdata13 host_wdata12 host_wdata11 host_wdata10
+ host_wdata9 host_wdata8 host_wdata7 host_wdata6 host_wdata5 host_wdata4 host_wdata3 host_wdata2
+ host_wdata1 host_wdata0 host_key15 host_key14 host_key13 host_key12 host_key11 host_key10
+ host_key9 host_key8 host_key7 host_key6 host_key5 host_key4 host_key3 host_key2
+ host_key1 host_key0 host_search host_trim3 host_trim2 host_trim1 host_trim0 host_done
+ host_fail host_window_found host_window_low3 host_window_low2 host_window_low1 host_window_low0 host_window_high3 host_window_high2
+ host_window_high1 host_window_high0
+ ] host
.model host d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_host.vvp"]

* logic outputs with real edges
adrive [
+ host_wl16 host_wen host_wdata15 host_wdata14 host_wdata13 host_wdata12 host_wdata11 host_wdata10
+ host_wdata9 host_wdata8 host_wdata7 host_wdata6 host_wdata5 host_wdata4 host_wdata3 host_wdata2
+ host_wdata1 host_wdata0 host_key15 host_key14 host_key13 host_key12 host_key11 host_key10
+ host_key9 host_key8 host_key7 host_key6 host_key5 host_key4 host_key3 host_key2
+ host_key1 host_key0 host_search host_trim3 host_trim2 host_trim1 host_trim0 host_done
+ host_fail host_window_found host_window_low3 host_window_low2 host_window_low1 host_window_low0 host_window_high3 host_window_high2
+ host_window_high1 host_window_high0
+ ] [
+ logic_wl16 logic_wen logic_wdata15 logic_wdata14 logic_wdata13 logic_wdata12 logic_wdata11 logic_wdata10
+ logic_wdata9 logic_wdata8 logic_wdata7 logic_wdata6 logic_wdata5 logic_wdata4 logic_wdata3 logic_wdata2
+ logic_wdata1 logic_wdata0 logic_key15 logic_key14 logic_key13 logic_key12 logic_key11 logic_key10
+ logic_key9 logic_key8 logic_key7 logic_key6 logic_key5 logic_key4 logic_key3 logic_key2
+ logic_key1 logic_key0 logic_search logic_trim3 logic_trim2 logic_trim1 logic_trim0
+ status_done status_fail status_window_found status_window_low3 status_window_low2 status_window_low1 status_window_low0 status_window_high3
+ status_window_high2 status_window_high1 status_window_high0
+ ] edge
.model edge dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* output buffers of the logic
xdrive_wl16 logic_wl16 vss vss vdd vdd wl16 sky130_fd_sc_hd__buf_2
xdrive_wen logic_wen vss vss vdd vdd wen sky130_fd_sc_hd__buf_2
xdrive_wdata15 logic_wdata15 vss vss vdd vdd wdata15 sky130_fd_sc_hd__buf_2
xdrive_wdata14 logic_wdata14 vss vss vdd vdd wdata14 sky130_fd_sc_hd__buf_2
xdrive_wdata13 logic_wdata13 vss vss vdd vdd wdata13 sky130_fd_sc_hd__buf_2
xdrive_wdata12 logic_wdata12 vss vss vdd vdd wdata12 sky130_fd_sc_hd__buf_2
xdrive_wdata11 logic_wdata11 vss vss vdd vdd wdata11 sky130_fd_sc_hd__buf_2
xdrive_wdata10 logic_wdata10 vss vss vdd vdd wdata10 sky130_fd_sc_hd__buf_2
xdrive_wdata9 logic_wdata9 vss vss vdd vdd wdata9 sky130_fd_sc_hd__buf_2
xdrive_wdata8 logic_wdata8 vss vss vdd vdd wdata8 sky130_fd_sc_hd__buf_2
xdrive_wdata7 logic_wdata7 vss vss vdd vdd wdata7 sky130_fd_sc_hd__buf_2
xdrive_wdata6 logic_wdata6 vss vss vdd vdd wdata6 sky130_fd_sc_hd__buf_2
xdrive_wdata5 logic_wdata5 vss vss vdd vdd wdata5 sky130_fd_sc_hd__buf_2
xdrive_wdata4 logic_wdata4 vss vss vdd vdd wdata4 sky130_fd_sc_hd__buf_2
xdrive_wdata3 logic_wdata3 vss vss vdd vdd wdata3 sky130_fd_sc_hd__buf_2
xdrive_wdata2 logic_wdata2 vss vss vdd vdd wdata2 sky130_fd_sc_hd__buf_2
xdrive_wdata1 logic_wdata1 vss vss vdd vdd wdata1 sky130_fd_sc_hd__buf_2
xdrive_wdata0 logic_wdata0 vss vss vdd vdd wdata0 sky130_fd_sc_hd__buf_2
xdrive_key15 logic_key15 vss vss vdd vdd key15 sky130_fd_sc_hd__buf_2
xdrive_key14 logic_key14 vss vss vdd vdd key14 sky130_fd_sc_hd__buf_2
xdrive_key13 logic_key13 vss vss vdd vdd key13 sky130_fd_sc_hd__buf_2
xdrive_key12 logic_key12 vss vss vdd vdd key12 sky130_fd_sc_hd__buf_2
xdrive_key11 logic_key11 vss vss vdd vdd key11 sky130_fd_sc_hd__buf_2
xdrive_key10 logic_key10 vss vss vdd vdd key10 sky130_fd_sc_hd__buf_2
xdrive_key9 logic_key9 vss vss vdd vdd key9 sky130_fd_sc_hd__buf_2
xdrive_key8 logic_key8 vss vss vdd vdd key8 sky130_fd_sc_hd__buf_2
xdrive_key7 logic_key7 vss vss vdd vdd key7 sky130_fd_sc_hd__buf_2
xdrive_key6 logic_key6 vss vss vdd vdd key6 sky130_fd_sc_hd__buf_2
xdrive_key5 logic_key5 vss vss vdd vdd key5 sky130_fd_sc_hd__buf_2
xdrive_key4 logic_key4 vss vss vdd vdd key4 sky130_fd_sc_hd__buf_2
xdrive_key3 logic_key3 vss vss vdd vdd key3 sky130_fd_sc_hd__buf_2
xdrive_key2 logic_key2 vss vss vdd vdd key2 sky130_fd_sc_hd__buf_2
xdrive_key1 logic_key1 vss vss vdd vdd key1 sky130_fd_sc_hd__buf_2
xdrive_key0 logic_key0 vss vss vdd vdd key0 sky130_fd_sc_hd__buf_2
xdrive_search logic_search vss vss vdd vdd search sky130_fd_sc_hd__buf_2
xdrive_trim3 logic_trim3 vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xdrive_trim2 logic_trim2 vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xdrive_trim1 logic_trim1 vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xdrive_trim0 logic_trim0 vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2

* match input of the logic
xreceive_match16 match16 vss vss vdd vdd logic_match16 sky130_fd_sc_hd__buf_1
areceive [ logic_match16 ] [ host_match16 ] threshold
.model threshold adc_bridge in_low={vdd/2} in_high={vdd/2}

.control
save vdd sae ml16 vref search key5 match16 mlt
save trim0 trim1 trim2 trim3
save status_done status_fail status_window_found status_window_low3 status_window_low2 status_window_low1 status_window_low0 status_window_high3 status_window_high2 status_window_high1 status_window_high0
* The truncation error stays at the strict setting that XSPICE brings. A looser one moves sae by tens of
* picoseconds, and a single-bit miss falls about 3 mV/ps at sense.
tran 0.1n 7280n 0 1n uic
set wr_singlescale
set wr_vecnames
wrdata trim.txt vdd sae ml16 vref search key5 match16 trim0 trim1 trim2 trim3 status_done status_fail status_window_found status_window_low3 status_window_low2 status_window_low1 status_window_low0 status_window_high3 status_window_high2 status_window_high1 status_window_high0
.endc

.end
