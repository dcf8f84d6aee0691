v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -50 0 0 {name=p1 lab=pre_n}
C {devices/iopin.sym} 200 50 0 0 {name=p2 lab=ml}
C {devices/iopin.sym} 200 -100 0 0 {name=p3 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {charges 60 fF within 1 ns at ss} 40 20 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pre_n}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=ml}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
