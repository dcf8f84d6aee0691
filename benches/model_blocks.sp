model parameters, block runs of the search path at one corner
.include {header}
.include {netlist}
.include {root}/spice/rhcam_timing.sp
.include {pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.options klu

* Each block has its own supply through a zero-volt source, so that its charge per cycle can be read.
vsupply vdd 0 pwl(0 0 2n {{vdd}})
vground vss 0 0
vdrivers vdd vdd_drivers 0
vword vdd vdd_word 0
vfull vdd vdd_full 0
vwide vdd vdd_wide 0
vtimingrow vdd vdd_timing 0
vstrobe vdd vdd_strobe 0
vlatches vdd vdd_latches 0
vladder vdd vdd_ladder 0
vwrite vdd vdd_write 0

* search and key from the logic's buffers, searches at 12 and 32 ns
vsearch searchsource 0 pwl(0 0 12n 0 12.1n {{vdd}} 22n {{vdd}} 22.1n 0 32n 0 32.1n {{vdd}} 42n {{vdd}} 42.1n 0)
xbuffersearch searchsource vss vss vdd vdd search sky130_fd_sc_hd__buf_2
cwire_search search vss 10f
{keys}

* search-line drivers
{drivers}

* Four rows are compare stacks with the data gates at the rails, as the DICE holds them. The word is a
* single-bit miss in column 7, the wide row misses in columns 0 to 7, the full row matches, and the timing row
* is the macro's own.
{rows}
xtiming vdd_timing vss {lines} mlt rhcam_timing
cwire_word mlword vss 20.4f
cwire_wide mlwide vss 20.4f
cwire_full mlfull vss 20.4f

* the other 15 rows on each search line, 2 compare gates a cell, and 18 rows of wiring at 2.75 fF
.subckt searchload line vss
xgates vss line vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.3 ad=4.35 as=4.35 pd=30.58 ps=30.58
cwire line vss 49.5f
.ends
{loads}

* precharge of the three rows, and the other 15 lines on pre_n
xprechargeword pre_n mlword vdd_word ml_precharge
xprechargefull pre_n mlfull vdd_full ml_precharge
xprechargewide pre_n mlwide vdd_wide ml_precharge
xprechargetiming pre_n mlt vdd_timing ml_precharge
xpreloads vdd_strobe pre_n vdd_strobe vdd_strobe sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
cwire_pre pre_n vss 22f

xstrobe search mlt pre_n sae vdd_strobe vss search_timing
cwire_sae sae vss 22f

* 17 latches on sae. Three read the rows, two read held lines 100 mV and 300 mV below a held reference for the
* resolution time, and 12 read vdd against the ladder.
xlatchword mlword vref sae matchword vdd_latches vss sense_latch
xlatchfull mlfull vref sae matchfull vdd_latches vss sense_latch
xlatchwide mlwide vref sae matchwide vdd_latches vss sense_latch
vheld heldreference 0 {held_reference}
vnear nearline 0 pwl(0 {near_high} 25n {near_high} 26n {near_low})
vfar farline 0 pwl(0 {far_high} 25n {far_high} 26n {far_low})
xlatchnear nearline heldreference sae matchnear vdd_latches vss sense_latch
xlatchfar farline heldreference sae matchfar vdd_latches vss sense_latch
{idle_latches}

* capture inputs of the logic
xcaptureword matchword vss vss vdd vdd capturedword sky130_fd_sc_hd__buf_2
xcapturefull matchfull vss vss vdd vdd capturedfull sky130_fd_sc_hd__buf_2
xcapturenear matchnear vss vss vdd vdd capturednear sky130_fd_sc_hd__buf_2
xcapturefar matchfar vss vss vdd vdd capturedfar sky130_fd_sc_hd__buf_2

* A write of 5555 by the 16 column drivers from 12 to 31 ns, on bitlines of 17 rows. Each bitline carries
* two access drains a row and 18 rows of wire, about 30 fF in all, an estimate.
vwen wensource 0 pwl(0 0 12n 0 12.1n {{vdd}} 31n {{vdd}} 31.1n 0)
xbufferwen wensource vss vss vdd vdd wen sky130_fd_sc_hd__buf_2
xbias vmid vdd_write vss bl_bias
cwire_vmid vmid vss 22f
{columns}

* ladder at the code of the delay bench, from the logic's buffers
vtrimhigh trimhigh 0 pwl(0 0 2n {{vdd}})
xbuffertrim0 vss vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbuffertrim1 vss vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuffertrim2 vss vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbuffertrim3 trimhigh vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xladder trim0 trim1 trim2 trim3 vref vdd_ladder vss ref_ladder
cwire_vref vref vss 22f

.save v(search) v(sl7) v(sln7) v(sl0) v(sln0) v(mlword) v(mlfull) v(mlt) v(sae) v(pre_n) v(vref)
.save v(matchword) v(matchfull) v(matchnear) v(matchfar)
.save i(vdrivers) i(vword) i(vwide) i(vwrite) i(vfull) i(vtimingrow) i(vstrobe) i(vlatches) i(vladder)
.tran 10p 46n uic

* second search: driver, rows, strobe and latches
.meas tran t_search when v(search)='vdd/2' rise=1 td=31n
.meas tran t_line when v({rising_line})='vdd/2' rise=1 td=31n
.meas tran t_line_low when v({rising_line})='0.2*vdd' rise=1 td=31n
.meas tran t_line_high when v({rising_line})='0.8*vdd' rise=1 td=31n
.meas tran t_word_high when v(mlword)='0.95*vdd' fall=1 td=31n
.meas tran t_word_half when v(mlword)='0.5*vdd' fall=1 td=31n
.meas tran t_timing_half when v(mlt)='0.5*vdd' fall=1 td=31n
.meas tran t_sae when v(sae)='vdd/2' rise=1 td=31n
.meas tran word_at_sense find v(mlword) when v(sae)='vdd/2' rise=1 td=31n
.meas tran full_at_sense find v(mlfull) when v(sae)='vdd/2' rise=1 td=31n
.meas tran vref_at_sense find v(vref) when v(sae)='vdd/2' rise=1 td=31n
.meas tran word_before find v(mlword) at=31.9n
.meas tran timing_before find v(mlt) at=31.9n
.meas tran word_low min v(mlword) from=32n to=42n
.meas tran timing_low min v(mlt) from=32n to=42n
.meas tran t_near when v(matchnear)='vdd/2' fall=1 td=32n
.meas tran t_far when v(matchfar)='vdd/2' fall=1 td=32n

* charge of one cycle, the recharge after the first search and the second search
.meas tran charge_drivers integ i(vdrivers) from=22n to=42n
.meas tran charge_word integ i(vword) from=22n to=42n
.meas tran charge_full integ i(vfull) from=22n to=42n
.meas tran charge_wide integ i(vwide) from=22n to=42n
.meas tran charge_write integ i(vwrite) from=11n to=41n
.meas tran idle_write avg i(vwrite) from=8n to=11n
.meas tran charge_timing integ i(vtimingrow) from=22n to=42n
.meas tran charge_strobe integ i(vstrobe) from=22n to=42n
.meas tran charge_latches integ i(vlatches) from=22n to=42n
.meas tran recharge_word integ i(vword) from=42n to=46n
.meas tran recharge_timing integ i(vtimingrow) from=42n to=46n
.end
