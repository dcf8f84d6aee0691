v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divider, 480 kohm for under 5 uA at 1.95 V} -20 -160 0 0 0.3 0.3 {}
T {decoupling} 1580 -160 0 0 0.3 0.3 {}
T {one of four in series} 20 -20 0 0 0.2 0.2 {}
T {one of four in series} 220 -20 0 0 0.2 0.2 {}
T {one of four in series} 420 -20 0 0 0.2 0.2 {}
T {one of four in series} 620 -20 0 0 0.2 0.2 {}
T {one of four in series} 820 -20 0 0 0.2 0.2 {}
T {one of four in series} 1020 -20 0 0 0.2 0.2 {}
T {one of four in series} 1220 -20 0 0 0.2 0.2 {}
T {one of four in series} 1420 -20 0 0 0.2 0.2 {}
T {gate area for kickback} 1640 -20 0 0 0.2 0.2 {}
T {gate area for kickback} 1840 -20 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=vmid}
C {devices/iopin.sym} -300 0 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -300 100 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.35 L=64 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=top1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R2 W=0.35 L=64 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l4 lab=top1}
C {devices/lab_pin.sym} 200 30 0 0 {name=l5 lab=top2}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R3 W=0.35 L=64 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l7 lab=top2}
C {devices/lab_pin.sym} 400 30 0 0 {name=l8 lab=top3}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R4 W=0.35 L=64 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l10 lab=top3}
C {devices/lab_pin.sym} 600 30 0 0 {name=l11 lab=vmid}
C {devices/lab_pin.sym} 580 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R5 W=0.35 L=64 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=vmid}
C {devices/lab_pin.sym} 800 30 0 0 {name=l14 lab=bottom1}
C {devices/lab_pin.sym} 780 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=R6 W=0.35 L=64 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l16 lab=bottom1}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l17 lab=bottom2}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R7 W=0.35 L=64 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l19 lab=bottom2}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l20 lab=bottom3}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=R8 W=0.35 L=64 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l22 lab=bottom3}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=Mdecap1 L=4 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l26 lab=vmid}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=Mdecap2 L=4 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l30 lab=vmid}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l32 lab=vss}
