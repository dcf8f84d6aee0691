margin sample, levels, latch offsets, trim and confirming searches in one run
.include {header}
.include {netlist}
.options klu

* The control script changes sources with alter and never resets, so that the run keeps one mismatch draw.

vsupply vdd 0 {{vdd}}
vground vss 0 0

* one search from 0.2 ns
vsearch searchsource 0 pwl(0 0 0.2n 0 0.3n {{vdd}})
xbuffer1 searchsource searchmid vdd vss inverter wn=0.65 wp=1
xbuffer2 searchmid search vdd vss inverter wn=1.3 wp=2
cwire_search search vss 10f
* bitlines held at vdd/2 by the equaliser
vmid vmidsource 0 {{vdd/2}}
rmid vmidsource vmid 500

* search lines from the drivers' edge and output resistance, since driver mismatch does not move the levels
{lines}
* The word and the replica are their compare stacks with the data gates at the rails, as the DICE holds them.
* Mismatch in the DICE does not move the match-line levels, and the stand-in keeps the sample within its CPU time.
{rows}
* timing row, forced miss in column 15
{timing}
xprechargetiming pre_n mlt vdd ml_precharge
xprechargereplica pre_n mlreplica vdd ml_precharge
xprechargeword pre_n mlword vdd ml_precharge
* wire estimates, 96 um of match line at 0.15 fF/um
cwire_mlt mlt vss 14.4f
cwire_mlreplica mlreplica vss 14.4f
cwire_mlword mlword vss 14.4f

xstrobe search mlt pre_n sae vdd vss search_timing

* The offset bisection opens rjoin and drives the latch inputs and strobe through rforce, so that it needs no search.
vforcereplica forcereplicasource 0 {{vdd}}
vforceword forcewordsource 0 {{vdd}}
vforcestrobe forcestrobesource 0 pwl(0 0 0.1n 0 0.2n {{vdd}})
rjoinreplica mlreplica inreplica 1
rjoinword mlword inword 1
rjoinstrobe sae saelatch 1
rforcereplica forcereplicasource inreplica 1e9
rforceword forcewordsource inword 1e9
rforcestrobe forcestrobesource saelatch 1e9
xlatchreplica inreplica vref saelatch matchreplica vdd vss sense_latch
xlatchword inword vref saelatch matchword vdd vss sense_latch
cmatchreplica matchreplica vss 5f
cmatchword matchword vss 5f

* compare gates of the 15 other words on each search line, 2 per cell
.subckt searchload line vss
xgates vss line vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
* wire estimate, 15 rows
cwire line vss 13f
.ends
{loads}
* the other 15 latches on sae, tail and reset gates
xsaetails vss sae vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xsaeresets vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
* the other 15 match lines on pre_n
xpreloads vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
cwire_pre pre_n vss 22f
cwire_sae sae vss 22f

* ladder, trim code from the logic through 300 ohm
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

* sr stages reset; the lines are precharged in the operating point
.ic v(xlatchreplica.held)=0 v(xlatchreplica.heldn)={{vdd}} v(xlatchword.held)=0 v(xlatchword.heldn)={{vdd}}

.control
set num_threads=1
save v(sae) v(mlreplica) v(mlword) v(vref) v(matchreplica) v(matchword) v(xlatchreplica.outl) v(xlatchreplica.outr) v(xlatchword.outl) v(xlatchword.outr)
{script}
.endc
.end
