v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input inverters} -20 -520 0 0 0.3 0.3 {}
T {non-overlapping enables} 380 -520 0 0 0.3 0.3 {}
T {tri-state write drivers} 1980 -520 0 0 0.3 0.3 {}
T {equaliser} 2380 -520 0 0 0.3 0.3 {}
T {2:1 inverter} 40 -220 0 0 0.2 0.2 {}
T {minimum} 40 180 0 0 0.2 0.2 {}
T {2:1 inverter} 240 -220 0 0 0.2 0.2 {}
T {minimum} 240 180 0 0 0.2 0.2 {}
T {series pair of nor} 440 -420 0 0 0.2 0.2 {}
T {series pair of nor} 440 -220 0 0 0.2 0.2 {}
T {minimum} 440 180 0 0 0.2 0.2 {}
T {minimum} 640 180 0 0 0.2 0.2 {}
T {series pair of nor} 840 -420 0 0 0.2 0.2 {}
T {series pair of nor} 840 -220 0 0 0.2 0.2 {}
T {minimum} 840 180 0 0 0.2 0.2 {}
T {minimum} 1040 180 0 0 0.2 0.2 {}
T {delay and enable} 1240 -220 0 0 0.2 0.2 {}
T {minimum} 1240 180 0 0 0.2 0.2 {}
T {drives driver gates} 1440 -220 0 0 0.2 0.2 {}
T {drives driver gates} 1440 180 0 0 0.2 0.2 {}
T {delay and enable} 1640 -220 0 0 0.2 0.2 {}
T {minimum} 1640 180 0 0 0.2 0.2 {}
T {drives three gates} 1840 -220 0 0 0.2 0.2 {}
T {drives three gates} 1840 180 0 0 0.2 0.2 {}
T {holds bl high on 17 cells} 2040 -420 0 0 0.2 0.2 {}
T {holds bl high on 17 cells} 2040 -220 0 0 0.2 0.2 {}
T {holds bl low against access} 2040 180 0 0 0.2 0.2 {}
T {holds bl low against access} 2040 380 0 0 0.2 0.2 {}
T {holds bln high on 17 cells} 2240 -420 0 0 0.2 0.2 {}
T {holds bln high on 17 cells} 2240 -220 0 0 0.2 0.2 {}
T {holds bln low against access} 2240 180 0 0 0.2 0.2 {}
T {holds bln low against access} 2240 380 0 0 0.2 0.2 {}
T {mid rail at cold slow} 2440 -220 0 0 0.2 0.2 {}
T {mid rail at cold slow} 2440 180 0 0 0.2 0.2 {}
T {ties bl to vmid} 2640 -220 0 0 0.2 0.2 {}
T {ties bl to vmid} 2640 180 0 0 0.2 0.2 {}
T {ties bln to vmid} 2840 -220 0 0 0.2 0.2 {}
T {ties bln to vmid} 2840 180 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=wen}
C {devices/ipin.sym} -300 -200 0 0 {name=p2 lab=wdata}
C {devices/iopin.sym} -300 -100 0 0 {name=p3 lab=bl}
C {devices/iopin.sym} -300 0 0 0 {name=p4 lab=bln}
C {devices/iopin.sym} -300 100 0 0 {name=p5 lab=vmid}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 300 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=Mwenp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=wen}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=wen_n}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Mwenn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 lab=wen_n}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=wen}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=Mdatap L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l10 lab=wdata}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l11 lab=wdata_n}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=Mdatan L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l13 lab=wdata_n}
C {devices/lab_pin.sym} 180 200 0 0 {name=l14 lab=wdata}
C {devices/lab_pin.sym} 220 230 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 200 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=Mdrivep1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l18 lab=wen_n}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l19 lab=drive_x}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=Mdrivep2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l21 lab=drive_x}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l22 lab=equal}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l23 lab=drive_a}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=Mdriven1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l25 lab=drive_a}
C {devices/lab_pin.sym} 380 200 0 0 {name=l26 lab=wen_n}
C {devices/lab_pin.sym} 420 230 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 420 200 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=Mdriven2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l29 lab=drive_a}
C {devices/lab_pin.sym} 580 200 0 0 {name=l30 lab=equal}
C {devices/lab_pin.sym} 620 230 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=Mequalp1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l34 lab=wen}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l35 lab=equal_x}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=Mequalp2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l37 lab=equal_x}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l38 lab=drive}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l39 lab=equal_a}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=Mequaln1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l41 lab=equal_a}
C {devices/lab_pin.sym} 780 200 0 0 {name=l42 lab=wen}
C {devices/lab_pin.sym} 820 230 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 820 200 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=Mequaln2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l45 lab=equal_a}
C {devices/lab_pin.sym} 980 200 0 0 {name=l46 lab=drive}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=Mdrivenp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l50 lab=drive_a}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l51 lab=drive_n}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=Mdrivenn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l53 lab=drive_n}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l54 lab=drive_a}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=Mdrivep L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l58 lab=drive_n}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l59 lab=drive}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=Mdriven L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l61 lab=drive}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l62 lab=drive_n}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=Mequalnp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l66 lab=equal_a}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l67 lab=equal_n}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=Mequalnn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l69 lab=equal_n}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l70 lab=equal_a}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=Mequalp L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -230 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l74 lab=equal_n}
C {devices/lab_pin.sym} 1820 -170 0 0 {name=l75 lab=equal}
C {devices/lab_pin.sym} 1820 -200 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=Mequaln L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l77 lab=equal}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l78 lab=equal_n}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=Mblp1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -430 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l82 lab=wdata_n}
C {devices/lab_pin.sym} 2020 -370 0 0 {name=l83 lab=bl_up}
C {devices/lab_pin.sym} 2020 -400 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=Mblp2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -230 0 0 {name=l85 lab=bl_up}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l86 lab=drive_n}
C {devices/lab_pin.sym} 2020 -170 0 0 {name=l87 lab=bl}
C {devices/lab_pin.sym} 2020 -200 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=Mbln2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l89 lab=bl}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l90 lab=drive}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l91 lab=bl_down}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=Mbln1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l93 lab=bl_down}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l94 lab=wdata_n}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -400 0 0 {name=Mblnp1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -430 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 2180 -400 0 0 {name=l98 lab=wdata}
C {devices/lab_pin.sym} 2220 -370 0 0 {name=l99 lab=bln_up}
C {devices/lab_pin.sym} 2220 -400 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -200 0 0 {name=Mblnp2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -230 0 0 {name=l101 lab=bln_up}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l102 lab=drive_n}
C {devices/lab_pin.sym} 2220 -170 0 0 {name=l103 lab=bln}
C {devices/lab_pin.sym} 2220 -200 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=Mblnn2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 170 0 0 {name=l105 lab=bln}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l106 lab=drive}
C {devices/lab_pin.sym} 2220 230 0 0 {name=l107 lab=bln_down}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=Mblnn1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 370 0 0 {name=l109 lab=bln_down}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l110 lab=wdata}
C {devices/lab_pin.sym} 2220 430 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 2220 400 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -200 0 0 {name=Mshortp L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -230 0 0 {name=l113 lab=bl}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l114 lab=equal_n}
C {devices/lab_pin.sym} 2420 -170 0 0 {name=l115 lab=bln}
C {devices/lab_pin.sym} 2420 -200 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=Mshortn L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l117 lab=bl}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l118 lab=equal}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l119 lab=bln}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -200 0 0 {name=Mmidblp L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -230 0 0 {name=l121 lab=bl}
C {devices/lab_pin.sym} 2580 -200 0 0 {name=l122 lab=equal_n}
C {devices/lab_pin.sym} 2620 -170 0 0 {name=l123 lab=vmid}
C {devices/lab_pin.sym} 2620 -200 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 200 0 0 {name=Mmidbln L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 170 0 0 {name=l125 lab=bl}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l126 lab=equal}
C {devices/lab_pin.sym} 2620 230 0 0 {name=l127 lab=vmid}
C {devices/lab_pin.sym} 2620 200 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -200 0 0 {name=Mmidblnp L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -230 0 0 {name=l129 lab=bln}
C {devices/lab_pin.sym} 2780 -200 0 0 {name=l130 lab=equal_n}
C {devices/lab_pin.sym} 2820 -170 0 0 {name=l131 lab=vmid}
C {devices/lab_pin.sym} 2820 -200 0 0 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=Mmidblnn L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 170 0 0 {name=l133 lab=bln}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l134 lab=equal}
C {devices/lab_pin.sym} 2820 230 0 0 {name=l135 lab=vmid}
C {devices/lab_pin.sym} 2820 200 0 0 {name=l136 lab=vss}
