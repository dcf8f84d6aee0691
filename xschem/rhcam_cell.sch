v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dice ring} -20 -520 0 0 0.3 0.3 {}
T {write access} -20 -90 0 0 0.3 0.3 {}
T {dual xor compare} -20 110 0 0 0.3 0.3 {}
T {near minimum for writes} 40 -420 0 0 0.2 0.2 {}
T {near minimum for writes} 340 -420 0 0 0.2 0.2 {}
T {near minimum for writes} 640 -420 0 0 0.2 0.2 {}
T {near minimum for writes} 940 -420 0 0 0.2 0.2 {}
T {wide for qcrit} 40 -220 0 0 0.2 0.2 {}
T {wide for qcrit} 340 -220 0 0 0.2 0.2 {}
T {wide for qcrit} 640 -220 0 0 0.2 0.2 {}
T {wide for qcrit} 940 -220 0 0 0.2 0.2 {}
T {long and weak for qcrit} 40 -20 0 0 0.2 0.2 {}
T {long and weak for qcrit} 340 -20 0 0 0.2 0.2 {}
T {long and weak for qcrit} 640 -20 0 0 0.2 0.2 {}
T {long and weak for qcrit} 940 -20 0 0 0.2 0.2 {}
T {1 um for miss matching} 40 180 0 0 0.2 0.2 {}
T {1 um for miss matching} 340 180 0 0 0.2 0.2 {}
T {1 um for miss matching} 640 180 0 0 0.2 0.2 {}
T {1 um for miss matching} 940 180 0 0 0.2 0.2 {}
T {area of 1/0.15, half its current} 40 380 0 0 0.2 0.2 {}
T {area of 1/0.15, half its current} 340 380 0 0 0.2 0.2 {}
T {area of 1/0.15, half its current} 640 380 0 0 0.2 0.2 {}
T {area of 1/0.15, half its current} 940 380 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=wl}
C {devices/iopin.sym} -300 -200 0 0 {name=p2 lab=bl}
C {devices/iopin.sym} -300 -100 0 0 {name=p3 lab=bln}
C {devices/ipin.sym} -300 0 0 0 {name=p4 lab=sl}
C {devices/ipin.sym} -300 100 0 0 {name=p5 lab=sln}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=ml}
C {devices/iopin.sym} -300 300 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 400 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=Mpd L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=dn1}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l3 lab=d}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=Mpdn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l6 lab=d}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l7 lab=dn}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=Mpd1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l10 lab=dn}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l11 lab=d1}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=Mpdn1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -430 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l14 lab=d1}
C {devices/lab_pin.sym} 920 -370 0 0 {name=l15 lab=dn1}
C {devices/lab_pin.sym} 920 -400 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=Mnd L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l17 lab=d}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l18 lab=dn}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=Mndn L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l21 lab=dn}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l22 lab=d1}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=Mnd1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l25 lab=d1}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l26 lab=dn1}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=Mndn1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 0 {name=l29 lab=dn1}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l30 lab=d}
C {devices/lab_pin.sym} 920 -170 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mad L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l33 lab=bl}
C {devices/lab_pin.sym} -20 0 0 0 {name=l34 lab=wl}
C {devices/lab_pin.sym} 20 30 0 0 {name=l35 lab=d}
C {devices/lab_pin.sym} 20 0 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Madn L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l37 lab=bln}
C {devices/lab_pin.sym} 280 0 0 0 {name=l38 lab=wl}
C {devices/lab_pin.sym} 320 30 0 0 {name=l39 lab=dn}
C {devices/lab_pin.sym} 320 0 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Mad1 L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l41 lab=bl}
C {devices/lab_pin.sym} 580 0 0 0 {name=l42 lab=wl}
C {devices/lab_pin.sym} 620 30 0 0 {name=l43 lab=d1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Madn1 L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l45 lab=bln}
C {devices/lab_pin.sym} 880 0 0 0 {name=l46 lab=wl}
C {devices/lab_pin.sym} 920 30 0 0 {name=l47 lab=dn1}
C {devices/lab_pin.sym} 920 0 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Mcd L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l49 lab=ml}
C {devices/lab_pin.sym} -20 200 0 0 {name=l50 lab=d}
C {devices/lab_pin.sym} 20 230 0 0 {name=l51 lab=cd}
C {devices/lab_pin.sym} 20 200 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=Mcdn L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l53 lab=ml}
C {devices/lab_pin.sym} 280 200 0 0 {name=l54 lab=dn}
C {devices/lab_pin.sym} 320 230 0 0 {name=l55 lab=cdn}
C {devices/lab_pin.sym} 320 200 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=Mcd1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l57 lab=ml}
C {devices/lab_pin.sym} 580 200 0 0 {name=l58 lab=d1}
C {devices/lab_pin.sym} 620 230 0 0 {name=l59 lab=cd1}
C {devices/lab_pin.sym} 620 200 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=Mcdn1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 0 {name=l61 lab=ml}
C {devices/lab_pin.sym} 880 200 0 0 {name=l62 lab=dn1}
C {devices/lab_pin.sym} 920 230 0 0 {name=l63 lab=cdn1}
C {devices/lab_pin.sym} 920 200 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Msd L=0.3 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l65 lab=cd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l66 lab=sln}
C {devices/lab_pin.sym} 20 430 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=Msdn L=0.3 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l69 lab=cdn}
C {devices/lab_pin.sym} 280 400 0 0 {name=l70 lab=sl}
C {devices/lab_pin.sym} 320 430 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 320 400 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=Msd1 L=0.3 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l73 lab=cd1}
C {devices/lab_pin.sym} 580 400 0 0 {name=l74 lab=sln}
C {devices/lab_pin.sym} 620 430 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 620 400 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=Msdn1 L=0.3 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 0 {name=l77 lab=cdn1}
C {devices/lab_pin.sym} 880 400 0 0 {name=l78 lab=sl}
C {devices/lab_pin.sym} 920 430 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 920 400 0 0 {name=l80 lab=vss}
