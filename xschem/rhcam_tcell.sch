v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {timing row compare, data gates on miss} -20 110 0 0 0.3 0.3 {}
T {same as the word cell} 40 180 0 0 0.2 0.2 {}
T {same as the word cell} 340 180 0 0 0.2 0.2 {}
T {same as the word cell} 640 180 0 0 0.2 0.2 {}
T {same as the word cell} 940 180 0 0 0.2 0.2 {}
T {same as the word cell} 40 380 0 0 0.2 0.2 {}
T {same as the word cell} 340 380 0 0 0.2 0.2 {}
T {same as the word cell} 640 380 0 0 0.2 0.2 {}
T {same as the word cell} 940 380 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=sl}
C {devices/ipin.sym} -300 100 0 0 {name=p2 lab=sln}
C {devices/iopin.sym} -300 200 0 0 {name=p3 lab=ml}
C {devices/ipin.sym} -300 250 0 0 {name=p4 lab=miss}
C {devices/iopin.sym} -300 300 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 400 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Mcd L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l49 lab=ml}
C {devices/lab_pin.sym} -20 200 0 0 {name=l50 lab=miss}
C {devices/lab_pin.sym} 20 230 0 0 {name=l51 lab=cd}
C {devices/lab_pin.sym} 20 200 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=Mcdn L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l53 lab=ml}
C {devices/lab_pin.sym} 280 200 0 0 {name=l54 lab=miss}
C {devices/lab_pin.sym} 320 230 0 0 {name=l55 lab=cdn}
C {devices/lab_pin.sym} 320 200 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=Mcd1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l57 lab=ml}
C {devices/lab_pin.sym} 580 200 0 0 {name=l58 lab=miss}
C {devices/lab_pin.sym} 620 230 0 0 {name=l59 lab=cd1}
C {devices/lab_pin.sym} 620 200 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=Mcdn1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 0 {name=l61 lab=ml}
C {devices/lab_pin.sym} 880 200 0 0 {name=l62 lab=miss}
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
