v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strobe from the timing row} 0 -700 0 0 0.3 0.3 {}
T {non-overlapped precharge} 0 100 0 0 0.3 0.3 {}
T {The timing row falls four times as fast as a single-bit miss, and the detector trips near half the supply. The strobe needs no search gate, because mlt is precharged whenever search is low.} 0 -750 0 0 0.2 0.2 {}
C {devices/ipin.sym} -500 -600 0 0 {name=p1 lab=search}
C {devices/ipin.sym} -500 -550 0 0 {name=p2 lab=mlt}
C {devices/opin.sym} -400 -500 0 0 {name=p3 lab=pre_n}
C {devices/opin.sym} -400 -450 0 0 {name=p4 lab=sae}
C {devices/iopin.sym} -400 -400 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -350 0 0 {name=p6 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} -200 -450 0 0 {name=MS1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {balanced, trips near vdd/2} -160 -430 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -180 -480 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -220 -450 0 0 {name=l2 lab=mlt}
C {devices/lab_pin.sym} -180 -420 0 0 {name=l3 lab=detect}
C {devices/lab_pin.sym} -180 -450 0 0 {name=l4 lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} -200 -300 0 0 {name=MS2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {balanced, trips near vdd/2} -160 -280 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -180 -330 0 0 {name=l5 lab=detect}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l6 lab=mlt}
C {devices/lab_pin.sym} -180 -270 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} -180 -300 0 0 {name=l8 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 100 -450 0 0 {name=MS3 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {stage effort near 3} 140 -430 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 120 -480 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 80 -450 0 0 {name=l10 lab=detect}
C {devices/lab_pin.sym} 120 -420 0 0 {name=l11 lab=strobe_n}
C {devices/lab_pin.sym} 120 -450 0 0 {name=l12 lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=MS4 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stage effort near 3} 140 -280 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 120 -330 0 0 {name=l13 lab=strobe_n}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l14 lab=detect}
C {devices/lab_pin.sym} 120 -270 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 120 -300 0 0 {name=l16 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 400 -450 0 0 {name=MS5 L=0.15 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives 17 latch tails and wire} 440 -430 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 -480 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 380 -450 0 0 {name=l18 lab=strobe_n}
C {devices/lab_pin.sym} 420 -420 0 0 {name=l19 lab=sae}
C {devices/lab_pin.sym} 420 -450 0 0 {name=l20 lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=MS6 L=0.15 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives 17 latch tails and wire} 440 -280 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l21 lab=sae}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l22 lab=strobe_n}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l24 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MD1 L=0.3 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {slow delay stage} 40 220 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 170 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l50 lab=search}
C {devices/lab_pin.sym} 20 230 0 0 {name=l51 lab=delayfirst}
C {devices/lab_pin.sym} 20 200 0 0 {name=l52 lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 0 350 0 0 {name=MD2 L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {slow delay stage} 40 370 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 320 0 0 {name=l53 lab=delayfirst}
C {devices/lab_pin.sym} -20 350 0 0 {name=l54 lab=search}
C {devices/lab_pin.sym} 20 380 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 20 350 0 0 {name=l56 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 250 200 0 0 {name=MD3 L=0.3 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {slow delay stage} 290 220 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 270 170 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 230 200 0 0 {name=l58 lab=delayfirst}
C {devices/lab_pin.sym} 270 230 0 0 {name=l59 lab=delaysecond}
C {devices/lab_pin.sym} 270 200 0 0 {name=l60 lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 250 350 0 0 {name=MD4 L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {slow delay stage} 290 370 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 270 320 0 0 {name=l61 lab=delaysecond}
C {devices/lab_pin.sym} 230 350 0 0 {name=l62 lab=delayfirst}
C {devices/lab_pin.sym} 270 380 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 270 350 0 0 {name=l64 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 500 200 0 0 {name=MD5 L=0.3 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {slow delay stage} 540 220 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 520 170 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 480 200 0 0 {name=l66 lab=delaysecond}
C {devices/lab_pin.sym} 520 230 0 0 {name=l67 lab=delaythird}
C {devices/lab_pin.sym} 520 200 0 0 {name=l68 lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 500 350 0 0 {name=MD6 L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {slow delay stage} 540 370 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 520 320 0 0 {name=l69 lab=delaythird}
C {devices/lab_pin.sym} 480 350 0 0 {name=l70 lab=delaysecond}
C {devices/lab_pin.sym} 520 380 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 520 350 0 0 {name=l72 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 750 200 0 0 {name=MD7 L=0.3 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {slow delay stage} 790 220 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 770 170 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 730 200 0 0 {name=l74 lab=delaythird}
C {devices/lab_pin.sym} 770 230 0 0 {name=l75 lab=delayed}
C {devices/lab_pin.sym} 770 200 0 0 {name=l76 lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 750 350 0 0 {name=MD8 L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {slow delay stage} 790 370 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 770 320 0 0 {name=l77 lab=delayed}
C {devices/lab_pin.sym} 730 350 0 0 {name=l78 lab=delaythird}
C {devices/lab_pin.sym} 770 380 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 770 350 0 0 {name=l80 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MN1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {series pair of the nor} 1040 220 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 980 200 0 0 {name=l82 lab=delayed}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l83 lab=norstack}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l84 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 1000 350 0 0 {name=MN2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {series pair of the nor} 1040 370 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l85 lab=norstack}
C {devices/lab_pin.sym} 980 350 0 0 {name=l86 lab=search}
C {devices/lab_pin.sym} 1020 380 0 0 {name=l87 lab=precharge}
C {devices/lab_pin.sym} 1020 350 0 0 {name=l88 lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MN3 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {ends precharge before sl rises} 1040 520 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l89 lab=precharge}
C {devices/lab_pin.sym} 980 500 0 0 {name=l90 lab=search}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l92 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 1000 650 0 0 {name=MN4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nor pull-down} 1040 670 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 620 0 0 {name=l93 lab=precharge}
C {devices/lab_pin.sym} 980 650 0 0 {name=l94 lab=delayed}
C {devices/lab_pin.sym} 1020 680 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1020 650 0 0 {name=l96 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1300 350 0 0 {name=MP1 L=0.15 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pre_n high before sl rises} 1340 370 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 320 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1280 350 0 0 {name=l98 lab=precharge}
C {devices/lab_pin.sym} 1320 380 0 0 {name=l99 lab=pre_n}
C {devices/lab_pin.sym} 1320 350 0 0 {name=l100 lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 1300 500 0 0 {name=MP2 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives 18 precharge gates and wire} 1340 520 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 470 0 0 {name=l101 lab=pre_n}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l102 lab=precharge}
C {devices/lab_pin.sym} 1320 530 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1320 500 0 0 {name=l104 lab=vss}
