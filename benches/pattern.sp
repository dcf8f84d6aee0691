pattern: write 16 words and the replica, then search hits, misses and single-bit misses

.include $ROOT/spice/rhcam_tile.sp
.include $ROOT/spice/rhcam_timing.sp
.include $ROOT/spice/rhcam_array.sp
.include $ROOT/spice/pemtagcam.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SPARSE refactors the matrix at nearly every step of this circuit, KLU does not
.options klu

* supply ramp, with every node starting from 0 V
vsupply vdd 0 pwl(0 0 20n {vdd})
vground vss 0 0

* macro
xmacro vdd vss wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wen wdata0
+ wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13
+ wdata14 wdata15 key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14
+ key15 search trim0 trim1 trim2 trim3 match0 match1 match2 match3 match4 match5 match6 match7
+ match8 match9 match10 match11 match12 match13 match14 match15 match16
+ pemtagcam

* host and controller in Icarus, clocked at 50 MHz inside
ahost [ host_match16 host_match15 host_match14 host_match13 host_match12 host_match11 host_match10
+ host_match9 host_match8 host_match7 host_match6 host_match5 host_match4 host_match3 host_match2
+ host_match1 host_match0
+ ] [ host_wl16 host_wl15 host_wl14 host_wl13 host_wl12 host_wl11 host_wl10 host_wl9 host_wl8
+ host_wl7 host_wl6 host_wl5 host_wl4 host_wl3 host_wl2 host_wl1 host_wl0 host_wen host_wdata15
+ host_wdata14 host_wdata13 host_wdata12 host_wdata11 host_wdata10 host_wdata9 host_wdata8
+ host_wdata7 host_wdata6 host_wdata5 host_wdata4 host_wdata3 host_wdata2 host_wdata1 host_wdata0
+ host_key15 host_key14 host_key13 host_key12 host_key11 host_key10 host_key9 host_key8 host_key7
+ host_key6 host_key5 host_key4 host_key3 host_key2 host_key1 host_key0 host_search host_trim3
+ host_trim2 host_trim1 host_trim0 host_valid host_hit host_index3 host_index2 host_index1
+ host_index0 ] host
.model host d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pattern_host.vvp"]

* logic outputs with real edges
adrive [ host_trim3 host_trim2 host_trim1 host_trim0 host_search host_key15 host_key14 host_key13
+ host_key12 host_key11 host_key10 host_key9 host_key8 host_key7 host_key6 host_key5 host_key4
+ host_key3 host_key2 host_key1 host_key0 host_wdata15 host_wdata14 host_wdata13 host_wdata12
+ host_wdata11 host_wdata10 host_wdata9 host_wdata8 host_wdata7 host_wdata6 host_wdata5 host_wdata4
+ host_wdata3 host_wdata2 host_wdata1 host_wdata0 host_wen host_wl16 host_wl15 host_wl14 host_wl13
+ host_wl12 host_wl11 host_wl10 host_wl9 host_wl8 host_wl7 host_wl6 host_wl5 host_wl4 host_wl3
+ host_wl2 host_wl1 host_wl0
+ ] [ logic_trim3 logic_trim2 logic_trim1 logic_trim0 logic_search logic_key15 logic_key14
+ logic_key13 logic_key12 logic_key11 logic_key10 logic_key9 logic_key8 logic_key7 logic_key6
+ logic_key5 logic_key4 logic_key3 logic_key2 logic_key1 logic_key0 logic_wdata15 logic_wdata14
+ logic_wdata13 logic_wdata12 logic_wdata11 logic_wdata10 logic_wdata9 logic_wdata8 logic_wdata7
+ logic_wdata6 logic_wdata5 logic_wdata4 logic_wdata3 logic_wdata2 logic_wdata1 logic_wdata0
+ logic_wen logic_wl16 logic_wl15 logic_wl14 logic_wl13 logic_wl12 logic_wl11 logic_wl10 logic_wl9
+ logic_wl8 logic_wl7 logic_wl6 logic_wl5 logic_wl4 logic_wl3 logic_wl2 logic_wl1 logic_wl0 ] edge
aresult [ host_index3 host_index2 host_index1 host_index0 host_hit host_valid
+ ] [ result_index3 result_index2 result_index1 result_index0 result_hit result_valid ] edge
.model edge dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* output buffers of the logic
xdrive_wl0 logic_wl0 vss vss vdd vdd wl0 sky130_fd_sc_hd__buf_2
xdrive_wl1 logic_wl1 vss vss vdd vdd wl1 sky130_fd_sc_hd__buf_2
xdrive_wl2 logic_wl2 vss vss vdd vdd wl2 sky130_fd_sc_hd__buf_2
xdrive_wl3 logic_wl3 vss vss vdd vdd wl3 sky130_fd_sc_hd__buf_2
xdrive_wl4 logic_wl4 vss vss vdd vdd wl4 sky130_fd_sc_hd__buf_2
xdrive_wl5 logic_wl5 vss vss vdd vdd wl5 sky130_fd_sc_hd__buf_2
xdrive_wl6 logic_wl6 vss vss vdd vdd wl6 sky130_fd_sc_hd__buf_2
xdrive_wl7 logic_wl7 vss vss vdd vdd wl7 sky130_fd_sc_hd__buf_2
xdrive_wl8 logic_wl8 vss vss vdd vdd wl8 sky130_fd_sc_hd__buf_2
xdrive_wl9 logic_wl9 vss vss vdd vdd wl9 sky130_fd_sc_hd__buf_2
xdrive_wl10 logic_wl10 vss vss vdd vdd wl10 sky130_fd_sc_hd__buf_2
xdrive_wl11 logic_wl11 vss vss vdd vdd wl11 sky130_fd_sc_hd__buf_2
xdrive_wl12 logic_wl12 vss vss vdd vdd wl12 sky130_fd_sc_hd__buf_2
xdrive_wl13 logic_wl13 vss vss vdd vdd wl13 sky130_fd_sc_hd__buf_2
xdrive_wl14 logic_wl14 vss vss vdd vdd wl14 sky130_fd_sc_hd__buf_2
xdrive_wl15 logic_wl15 vss vss vdd vdd wl15 sky130_fd_sc_hd__buf_2
xdrive_wl16 logic_wl16 vss vss vdd vdd wl16 sky130_fd_sc_hd__buf_2
xdrive_wen logic_wen vss vss vdd vdd wen sky130_fd_sc_hd__buf_2
xdrive_wdata0 logic_wdata0 vss vss vdd vdd wdata0 sky130_fd_sc_hd__buf_2
xdrive_wdata1 logic_wdata1 vss vss vdd vdd wdata1 sky130_fd_sc_hd__buf_2
xdrive_wdata2 logic_wdata2 vss vss vdd vdd wdata2 sky130_fd_sc_hd__buf_2
xdrive_wdata3 logic_wdata3 vss vss vdd vdd wdata3 sky130_fd_sc_hd__buf_2
xdrive_wdata4 logic_wdata4 vss vss vdd vdd wdata4 sky130_fd_sc_hd__buf_2
xdrive_wdata5 logic_wdata5 vss vss vdd vdd wdata5 sky130_fd_sc_hd__buf_2
xdrive_wdata6 logic_wdata6 vss vss vdd vdd wdata6 sky130_fd_sc_hd__buf_2
xdrive_wdata7 logic_wdata7 vss vss vdd vdd wdata7 sky130_fd_sc_hd__buf_2
xdrive_wdata8 logic_wdata8 vss vss vdd vdd wdata8 sky130_fd_sc_hd__buf_2
xdrive_wdata9 logic_wdata9 vss vss vdd vdd wdata9 sky130_fd_sc_hd__buf_2
xdrive_wdata10 logic_wdata10 vss vss vdd vdd wdata10 sky130_fd_sc_hd__buf_2
xdrive_wdata11 logic_wdata11 vss vss vdd vdd wdata11 sky130_fd_sc_hd__buf_2
xdrive_wdata12 logic_wdata12 vss vss vdd vdd wdata12 sky130_fd_sc_hd__buf_2
xdrive_wdata13 logic_wdata13 vss vss vdd vdd wdata13 sky130_fd_sc_hd__buf_2
xdrive_wdata14 logic_wdata14 vss vss vdd vdd wdata14 sky130_fd_sc_hd__buf_2
xdrive_wdata15 logic_wdata15 vss vss vdd vdd wdata15 sky130_fd_sc_hd__buf_2
xdrive_key0 logic_key0 vss vss vdd vdd key0 sky130_fd_sc_hd__buf_2
xdrive_key1 logic_key1 vss vss vdd vdd key1 sky130_fd_sc_hd__buf_2
xdrive_key2 logic_key2 vss vss vdd vdd key2 sky130_fd_sc_hd__buf_2
xdrive_key3 logic_key3 vss vss vdd vdd key3 sky130_fd_sc_hd__buf_2
xdrive_key4 logic_key4 vss vss vdd vdd key4 sky130_fd_sc_hd__buf_2
xdrive_key5 logic_key5 vss vss vdd vdd key5 sky130_fd_sc_hd__buf_2
xdrive_key6 logic_key6 vss vss vdd vdd key6 sky130_fd_sc_hd__buf_2
xdrive_key7 logic_key7 vss vss vdd vdd key7 sky130_fd_sc_hd__buf_2
xdrive_key8 logic_key8 vss vss vdd vdd key8 sky130_fd_sc_hd__buf_2
xdrive_key9 logic_key9 vss vss vdd vdd key9 sky130_fd_sc_hd__buf_2
xdrive_key10 logic_key10 vss vss vdd vdd key10 sky130_fd_sc_hd__buf_2
xdrive_key11 logic_key11 vss vss vdd vdd key11 sky130_fd_sc_hd__buf_2
xdrive_key12 logic_key12 vss vss vdd vdd key12 sky130_fd_sc_hd__buf_2
xdrive_key13 logic_key13 vss vss vdd vdd key13 sky130_fd_sc_hd__buf_2
xdrive_key14 logic_key14 vss vss vdd vdd key14 sky130_fd_sc_hd__buf_2
xdrive_key15 logic_key15 vss vss vdd vdd key15 sky130_fd_sc_hd__buf_2
xdrive_search logic_search vss vss vdd vdd search sky130_fd_sc_hd__buf_2
xdrive_trim0 logic_trim0 vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xdrive_trim1 logic_trim1 vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xdrive_trim2 logic_trim2 vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xdrive_trim3 logic_trim3 vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2

* match inputs of the logic
xreceive_match0 match0 vss vss vdd vdd logic_match0 sky130_fd_sc_hd__buf_1
xreceive_match1 match1 vss vss vdd vdd logic_match1 sky130_fd_sc_hd__buf_1
xreceive_match2 match2 vss vss vdd vdd logic_match2 sky130_fd_sc_hd__buf_1
xreceive_match3 match3 vss vss vdd vdd logic_match3 sky130_fd_sc_hd__buf_1
xreceive_match4 match4 vss vss vdd vdd logic_match4 sky130_fd_sc_hd__buf_1
xreceive_match5 match5 vss vss vdd vdd logic_match5 sky130_fd_sc_hd__buf_1
xreceive_match6 match6 vss vss vdd vdd logic_match6 sky130_fd_sc_hd__buf_1
xreceive_match7 match7 vss vss vdd vdd logic_match7 sky130_fd_sc_hd__buf_1
xreceive_match8 match8 vss vss vdd vdd logic_match8 sky130_fd_sc_hd__buf_1
xreceive_match9 match9 vss vss vdd vdd logic_match9 sky130_fd_sc_hd__buf_1
xreceive_match10 match10 vss vss vdd vdd logic_match10 sky130_fd_sc_hd__buf_1
xreceive_match11 match11 vss vss vdd vdd logic_match11 sky130_fd_sc_hd__buf_1
xreceive_match12 match12 vss vss vdd vdd logic_match12 sky130_fd_sc_hd__buf_1
xreceive_match13 match13 vss vss vdd vdd logic_match13 sky130_fd_sc_hd__buf_1
xreceive_match14 match14 vss vss vdd vdd logic_match14 sky130_fd_sc_hd__buf_1
xreceive_match15 match15 vss vss vdd vdd logic_match15 sky130_fd_sc_hd__buf_1
xreceive_match16 match16 vss vss vdd vdd logic_match16 sky130_fd_sc_hd__buf_1
areceive [ logic_match16 logic_match15 logic_match14 logic_match13 logic_match12 logic_match11
+ logic_match10 logic_match9 logic_match8 logic_match7 logic_match6 logic_match5 logic_match4
+ logic_match3 logic_match2 logic_match1 logic_match0
+ ] [ host_match16 host_match15 host_match14 host_match13 host_match12 host_match11 host_match10
+ host_match9 host_match8 host_match7 host_match6 host_match5 host_match4 host_match3 host_match2
+ host_match1 host_match0 ] threshold
.model threshold adc_bridge in_low={vdd/2} in_high={vdd/2}

.control
save xmacro.xcore.xarray.xt00.xw0b0_d xmacro.xcore.xarray.xt00.xw0b0_dn xmacro.xcore.xarray.xt00.xw0b0_d1 xmacro.xcore.xarray.xt00.xw0b0_dn1
save xmacro.xcore.xarray.xt00.xw0b1_d xmacro.xcore.xarray.xt00.xw0b1_dn xmacro.xcore.vref xmacro.xcore.ml0
save vdd wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10
save wl11 wl12 wl13 wl14 wl15 wl16 wen wdata0 wdata1 wdata2 wdata3 wdata4
save wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 key0
save key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12
save key13 key14 key15 search trim0 trim1 trim2 trim3 match0 match1 match2 match3
save match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15
save match16 result_index3 result_index2 result_index1 result_index0 result_hit result_valid
* ngspice drops trtol to 1 for any XSPICE device; the digital bridges need no such step, so the analog default of 7 is restored
set xtrtol=7
tran 1n 1.28u uic

* inner levels of word 0 (bits 0 and 1 hold 0 and 1), vref and a match line during the searches. The
* names are those of the extracted tile, which names its inner nodes xw0b0_d and so on.
meas tran word0_bit0_d find v(xmacro.xcore.xarray.xt00.xw0b0_d) at=1.2u
meas tran word0_bit0_dn find v(xmacro.xcore.xarray.xt00.xw0b0_dn) at=1.2u
meas tran word0_bit0_d1 find v(xmacro.xcore.xarray.xt00.xw0b0_d1) at=1.2u
meas tran word0_bit0_dn1 find v(xmacro.xcore.xarray.xt00.xw0b0_dn1) at=1.2u
meas tran word0_bit1_d find v(xmacro.xcore.xarray.xt00.xw0b1_d) at=1.2u
meas tran word0_bit1_dn find v(xmacro.xcore.xarray.xt00.xw0b1_dn) at=1.2u
meas tran vref_low min v(xmacro.xcore.vref) from=1.0u to=1.2u
meas tran vref_high max v(xmacro.xcore.vref) from=1.0u to=1.2u
meas tran ml0_low min v(xmacro.xcore.ml0) from=1.0u to=1.2u
meas tran ml0_high max v(xmacro.xcore.ml0) from=1.0u to=1.2u
set wr_singlescale
set wr_vecnames
wrdata pattern.txt vdd wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wen wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15 search trim0 trim1 trim2 trim3 match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 match16 result_index3 result_index2 result_index1 result_index0 result_hit result_valid
.endc

.end
