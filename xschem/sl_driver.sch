v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {key inverter} -400 -700 0 0 0.3 0.3 {}
T {sl = key and search} 0 -700 0 0 0.3 0.3 {}
T {sln = not key and search} 0 100 0 0 0.3 0.3 {}
C {devices/ipin.sym} -700 -600 0 0 {name=p1 lab=key}
C {devices/ipin.sym} -700 -550 0 0 {name=p2 lab=search}
C {devices/opin.sym} -600 -500 0 0 {name=p3 lab=sl}
C {devices/opin.sym} -600 -450 0 0 {name=p4 lab=sln}
C {devices/iopin.sym} -600 -400 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -600 -350 0 0 {name=p6 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} -400 -550 0 0 {name=MK1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {small, one nand load} -360 -530 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -380 -580 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -420 -550 0 0 {name=l2 lab=key}
C {devices/lab_pin.sym} -380 -520 0 0 {name=l3 lab=keyn}
C {devices/lab_pin.sym} -380 -550 0 0 {name=l4 lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} -400 -400 0 0 {name=MK2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {small, one nand load} -360 -380 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -380 -430 0 0 {name=l5 lab=keyn}
C {devices/lab_pin.sym} -420 -400 0 0 {name=l6 lab=key}
C {devices/lab_pin.sym} -380 -370 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} -380 -400 0 0 {name=l8 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MA1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {nand, light load on search} 40 -580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l10 lab=key}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l11 lab=truenand}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l12 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 0 -450 0 0 {name=MA2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {nand, light load on search} 40 -430 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -480 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l14 lab=search}
C {devices/lab_pin.sym} 20 -420 0 0 {name=l15 lab=truenand}
C {devices/lab_pin.sym} 20 -450 0 0 {name=l16 lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MA3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series pair of the nand} 40 -280 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l17 lab=truenand}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l18 lab=key}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l19 lab=truestack}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l20 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MA4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series pair of the nand} 40 -130 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l21 lab=truestack}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l22 lab=search}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l24 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 300 -450 0 0 {name=MA5 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {taper, first stage} 340 -430 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 -480 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 280 -450 0 0 {name=l26 lab=truenand}
C {devices/lab_pin.sym} 320 -420 0 0 {name=l27 lab=truefirst}
C {devices/lab_pin.sym} 320 -450 0 0 {name=l28 lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=MA6 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {taper, first stage} 340 -280 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l29 lab=truefirst}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l30 lab=truenand}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l32 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 600 -450 0 0 {name=MA7 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {taper, between first and last stage} 640 -430 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 -480 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 580 -450 0 0 {name=l34 lab=truefirst}
C {devices/lab_pin.sym} 620 -420 0 0 {name=l35 lab=truesecond}
C {devices/lab_pin.sym} 620 -450 0 0 {name=l36 lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MA8 L=0.15 W=0.75 nf=1 mult=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {taper, between first and last stage} 640 -280 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l37 lab=truesecond}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l38 lab=truefirst}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l40 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 900 -450 0 0 {name=MA9 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives sl, sized for the sense instant row} 940 -430 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 920 -480 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 880 -450 0 0 {name=l42 lab=truesecond}
C {devices/lab_pin.sym} 920 -420 0 0 {name=l43 lab=sl}
C {devices/lab_pin.sym} 920 -450 0 0 {name=l44 lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=MA10 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives sl, sized for the sense instant row} 940 -280 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l45 lab=sl}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l46 lab=truesecond}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l48 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MB1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {nand, light load on search} 40 220 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 170 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l50 lab=keyn}
C {devices/lab_pin.sym} 20 230 0 0 {name=l51 lab=complementnand}
C {devices/lab_pin.sym} 20 200 0 0 {name=l52 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 0 350 0 0 {name=MB2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {nand, light load on search} 40 370 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 320 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} -20 350 0 0 {name=l54 lab=search}
C {devices/lab_pin.sym} 20 380 0 0 {name=l55 lab=complementnand}
C {devices/lab_pin.sym} 20 350 0 0 {name=l56 lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MB3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series pair of the nand} 40 520 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 470 0 0 {name=l57 lab=complementnand}
C {devices/lab_pin.sym} -20 500 0 0 {name=l58 lab=keyn}
C {devices/lab_pin.sym} 20 530 0 0 {name=l59 lab=complementstack}
C {devices/lab_pin.sym} 20 500 0 0 {name=l60 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 0 650 0 0 {name=MB4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series pair of the nand} 40 670 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 620 0 0 {name=l61 lab=complementstack}
C {devices/lab_pin.sym} -20 650 0 0 {name=l62 lab=search}
C {devices/lab_pin.sym} 20 680 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 20 650 0 0 {name=l64 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 300 350 0 0 {name=MB5 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {taper, first stage} 340 370 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 320 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 280 350 0 0 {name=l66 lab=complementnand}
C {devices/lab_pin.sym} 320 380 0 0 {name=l67 lab=complementfirst}
C {devices/lab_pin.sym} 320 350 0 0 {name=l68 lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MB6 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {taper, first stage} 340 520 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 470 0 0 {name=l69 lab=complementfirst}
C {devices/lab_pin.sym} 280 500 0 0 {name=l70 lab=complementnand}
C {devices/lab_pin.sym} 320 530 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 320 500 0 0 {name=l72 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 600 350 0 0 {name=MB7 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {taper, between first and last stage} 640 370 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 320 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 580 350 0 0 {name=l74 lab=complementfirst}
C {devices/lab_pin.sym} 620 380 0 0 {name=l75 lab=complementsecond}
C {devices/lab_pin.sym} 620 350 0 0 {name=l76 lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MB8 L=0.15 W=0.75 nf=1 mult=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {taper, between first and last stage} 640 520 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 470 0 0 {name=l77 lab=complementsecond}
C {devices/lab_pin.sym} 580 500 0 0 {name=l78 lab=complementfirst}
C {devices/lab_pin.sym} 620 530 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 620 500 0 0 {name=l80 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 900 350 0 0 {name=MB9 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives sln, sized for the sense instant row} 940 370 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 920 320 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 880 350 0 0 {name=l82 lab=complementsecond}
C {devices/lab_pin.sym} 920 380 0 0 {name=l83 lab=sln}
C {devices/lab_pin.sym} 920 350 0 0 {name=l84 lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MB10 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives sln, sized for the sense instant row} 940 520 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 920 470 0 0 {name=l85 lab=sln}
C {devices/lab_pin.sym} 880 500 0 0 {name=l86 lab=complementsecond}
C {devices/lab_pin.sym} 920 530 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 920 500 0 0 {name=l88 lab=vss}
