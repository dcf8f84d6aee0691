margin sample, production trim at 1.8 V and 27 C, then levels, offsets and the held code at the corner
.include {header}
.include {netlist}
.include {root}/spice/rhcam_timing.sp
.options klu bypass=1

* The control script changes sources with alter and never resets, so that the run keeps one mismatch draw.

* match-line wiring of the word and the replica, as in four extracted tiles
.param match_line_wire=20.4f

vsupply vdd 0 {{vdd}}
vground vss 0 0

* search from the logic, through the output resistance of its buffer
vsearch searchsource 0 pwl(0 0 0.2n 0 0.3n {{vdd}})
rsearch searchsource search {search_ohms}
cwire_search search vss 10f

* key from the logic, through the output resistance of its buffer
{keys}

* search-line drivers
{drivers}

* The word and the replica are their compare stacks with the data gates at the rails, as the DICE holds them.
* Mismatch in the DICE does not move the match-line levels, and the stand-in keeps the sample within its CPU time.
{rows}
xtiming vdd vss {lines} mlt rhcam_timing
xprechargetiming pre_n mlt vdd ml_precharge
xprechargereplica pre_n mlreplica trialreplica ml_precharge
xprechargeword pre_n mlword trialword ml_precharge
cwire_mlreplica mlreplica vss {{match_line_wire}}
cwire_mlword mlword vss {{match_line_wire}}

xstrobe search mlt pre_n sae vdd vss search_timing

* Each latch sits on its own match line. The precharge device of each line is fed from its own source, at vdd
* for a search and at the trial level for the offset search, so that the line floats at the trial level from
* pre_n rising to sae and the latch decides on it with its own kickback.
vtrialreplica trialreplica 0 {{vdd}}
vtrialword trialword 0 {{vdd}}
xlatchreplica mlreplica vref sae matchreplica vdd vss sense_latch
xlatchword mlword vref sae matchword vdd vss sense_latch

* capture inputs of the logic and wire
xcapturereplica matchreplica capturedreplica vdd vss inverter wn=0.42 wp=0.63
xcaptureword matchword capturedword vdd vss inverter wn=0.42 wp=0.63
cmatchreplica matchreplica vss 5f
cmatchword matchword vss 5f

* compare gates of the other 15 rows on each search line, 2 per cell, and 18 rows of wiring at 2.75 fF a row as
* in the extracted tile
.subckt searchload line vss
xgates vss line vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.3 ad=4.35 as=4.35 pd=30.58 ps=30.58
cwire line vss 49.5f
.ends
{loads}

* the other 15 latches on sae and vref, tail, reset and reference gates
xsaetails vss sae vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xsaeresets vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
xvrefgates vss vref vss vss sky130_fd_pr__nfet_01v8 w=45 l=0.3 ad=13.05 as=13.05 pd=90.58 ps=90.58
* the other 15 match lines on pre_n
xpreloads vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
cwire_pre pre_n vss 22f
cwire_sae sae vss 22f

* ladder, trim code from the logic's register through 300 ohm
vtrim0 trimsource0 0 0
vtrim1 trimsource1 0 0
vtrim2 trimsource2 0 0
vtrim3 trimsource3 0 {{vdd}}
rtrim0 trimsource0 trim0 300
rtrim1 trimsource1 trim1 300
rtrim2 trimsource2 trim2 300
rtrim3 trimsource3 trim3 300
xladder trim0 trim1 trim2 trim3 vref vdd vss ref_ladder
cwire_vref vref vss 22f

.subckt inverter in out vdd vss wn=1 wp=2
xn out in vss vss sky130_fd_pr__nfet_01v8 w={{wn}} l=0.15 ad={{0.29*wn}} as={{0.29*wn}} pd={{2*(wn+0.29)}} ps={{2*(wn+0.29)}}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={{wp}} l=0.15 ad={{0.29*wp}} as={{0.29*wp}} pd={{2*(wp+0.29)}} ps={{2*(wp+0.29)}}
.ends

* sr stages reset, the lines are precharged in the operating point
.ic v(xlatchreplica.held)=0 v(xlatchreplica.heldn)={{vdd}} v(xlatchword.held)=0 v(xlatchword.heldn)={{vdd}}

.control
set num_threads=1
save v(sae) v(mlreplica) v(mlword) v(vref) v(matchreplica) v(matchword)
save v(xlatchreplica.outl) v(xlatchreplica.outr) v(xlatchword.outl) v(xlatchword.outr)
{script}
.endc
.end
