v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sliding ladder window} 0 -200 0 0 0.3 0.3 {}
T {Code c joins vdd to node u(c) and vss to node b(c+4), so vref = (c + 4) / 19 of the supply with 19 segments carrying current. Code 15 joins vdd to vref and leaves the bottom open, so tap 15 is vdd with no ladder current.} 0 -260 0 0 0.2 0.2 {}
T {Every switch sits at a rail. A transmission gate from a mid-scale tap onto vref is near off at ss, -40 C and 1.6 V, where the tap is above the nfet threshold and below the pfet threshold.} 0 -320 0 0 0.2 0.2 {}
T {vdd tree} 0 -760 0 0 0.3 0.3 {}
T {vss tree} 0 460 0 0 0.3 0.3 {}
T {trim inverters} 0 -1360 0 0 0.3 0.3 {}
T {vref decoupling} 0 1060 0 0 0.3 0.3 {}
T {MIM capacitors hold their value at every tap. MOS gate capacitance fell to a fraction near threshold at the low taps at ss and -40 C.} 0 1000 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=trim0}
C {devices/ipin.sym} -400 -250 0 0 {name=p2 lab=trim1}
C {devices/ipin.sym} -400 -200 0 0 {name=p3 lab=trim2}
C {devices/ipin.sym} -400 -150 0 0 {name=p4 lab=trim3}
C {devices/opin.sym} -300 -100 0 0 {name=p5 lab=vref}
C {devices/iopin.sym} -300 -50 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 0 0 0 {name=p7 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RU0 W=1.41 L=15 model=res_high_po spiceprefix=X mult=1}
T {3.8 kohm, half the current, settles in the 16-cycle hold} 10 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=u0}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=u1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=RU1 W=1.41 L=15 model=res_high_po spiceprefix=X mult=1}
T {3.8 kohm, half the current, settles in the 16-cycle hold} 210 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l4 lab=u1}
C {devices/lab_pin.sym} 200 30 0 0 {name=l5 lab=u2}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RU2 W=1.41 L=15 model=res_high_po spiceprefix=X mult=1}
T {3.8 kohm, half the current, settles in the 16-cycle hold} 410 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l7 lab=u2}
C {devices/lab_pin.sym} 400 30 0 0 {name=l8 lab=u3}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=RU3 W=1.41 L=15 model=res_high_po spiceprefix=X mult=1}
T {3.8 kohm, half the current, settles in the 16-cycle hold} 610 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l10 lab=u3}
C {devices/lab_pin.sym} 600 30 0 0 {name=l11 lab=u4}
C {devices/lab_pin.sym} 580 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RU4 W=1.41 L=15 model=res_high_po spiceprefix=X mult=1}
T {3.8 kohm, half the current, settles in the 16-cycle hold} 810 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=u4}
C {devices/lab_pin.sym} 800 30 0 0 {name=l14 lab=u5}
C {devices/lab_pin.sym} 780 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=RU5 W=1.41 L=15 model=res_high_po spiceprefix=X mult=1}
T {3.8 kohm, half the current, settles in the 16-cycle hold} 1010 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l16 lab=u5}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l17 lab=u6}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RU6 W=1.41 L=15 model=res_high_po spiceprefix=X mult=1}
T {3.8 kohm, half the current, settles in the 16-cycle hold} 1210 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l19 lab=u6}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l20 lab=u7}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=RU7 W=1.41 L=15 model=res_high_po spiceprefix=X mult=1}
T {3.8 kohm, half the current, settles in the 16-cycle hold} 1410 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l22 lab=u7}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l23 lab=u8}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=RU8 W=1.41 L=15 model=res_high_po spiceprefix=X mult=1}
T {3.8 kohm, half the current, settles in the 16-cycle hold} 1610 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l25 lab=u8}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l26 lab=u9}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=RU9 W=1.41 L=15 model=res_high_po spiceprefix=X mult=1}
T {3.8 kohm, half the current, settles in the 16-cycle hold} 1810 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l28 lab=u9}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l29 lab=u10}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=RU10 W=1.41 L=15 model=res_high_po spiceprefix=X mult=1}
T {3.8 kohm, half the current, settles in the 16-cycle hold} 2010 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l31 lab=u10}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l32 lab=u11}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 0 0 0 {name=RU11 W=1.41 L=15 model=res_high_po spiceprefix=X mult=1}
T {3.8 kohm, half the current, settles in the 16-cycle hold} 2210 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l34 lab=u11}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l35 lab=u12}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 0 0 0 {name=RU12 W=1.41 L=15 model=res_high_po spiceprefix=X mult=1}
T {3.8 kohm, half the current, settles in the 16-cycle hold} 2410 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l37 lab=u12}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l38 lab=u13}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2600 0 0 0 {name=RU13 W=1.41 L=15 model=res_high_po spiceprefix=X mult=1}
T {3.8 kohm, half the current, settles in the 16-cycle hold} 2610 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2600 -30 0 0 {name=l40 lab=u13}
C {devices/lab_pin.sym} 2600 30 0 0 {name=l41 lab=u14}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2800 0 0 0 {name=RU14 W=1.41 L=15 model=res_high_po spiceprefix=X mult=1}
T {3.8 kohm, half the current, settles in the 16-cycle hold} 2810 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2800 -30 0 0 {name=l43 lab=u14}
C {devices/lab_pin.sym} 2800 30 0 0 {name=l44 lab=vref}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 0 0 0 {name=RD1 W=1.41 L=15 model=res_high_po spiceprefix=X mult=1}
T {3.8 kohm, half the current, settles in the 16-cycle hold} 3010 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3000 -30 0 0 {name=l46 lab=vref}
C {devices/lab_pin.sym} 3000 30 0 0 {name=l47 lab=b1}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3200 0 0 0 {name=RD2 W=1.41 L=15 model=res_high_po spiceprefix=X mult=1}
T {3.8 kohm, half the current, settles in the 16-cycle hold} 3210 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3200 -30 0 0 {name=l49 lab=b1}
C {devices/lab_pin.sym} 3200 30 0 0 {name=l50 lab=b2}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3400 0 0 0 {name=RD3 W=1.41 L=15 model=res_high_po spiceprefix=X mult=1}
T {3.8 kohm, half the current, settles in the 16-cycle hold} 3410 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3400 -30 0 0 {name=l52 lab=b2}
C {devices/lab_pin.sym} 3400 30 0 0 {name=l53 lab=b3}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3600 0 0 0 {name=RD4 W=1.41 L=15 model=res_high_po spiceprefix=X mult=1}
T {3.8 kohm, half the current, settles in the 16-cycle hold} 3610 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3600 -30 0 0 {name=l55 lab=b3}
C {devices/lab_pin.sym} 3600 30 0 0 {name=l56 lab=b4}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3800 0 0 0 {name=RD5 W=1.41 L=15 model=res_high_po spiceprefix=X mult=1}
T {3.8 kohm, half the current, settles in the 16-cycle hold} 3810 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3800 -30 0 0 {name=l58 lab=b4}
C {devices/lab_pin.sym} 3800 30 0 0 {name=l59 lab=b5}
C {devices/lab_pin.sym} 3780 0 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4000 0 0 0 {name=RD6 W=1.41 L=15 model=res_high_po spiceprefix=X mult=1}
T {3.8 kohm, half the current, settles in the 16-cycle hold} 4010 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4000 -30 0 0 {name=l61 lab=b5}
C {devices/lab_pin.sym} 4000 30 0 0 {name=l62 lab=b6}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4200 0 0 0 {name=RD7 W=1.41 L=15 model=res_high_po spiceprefix=X mult=1}
T {3.8 kohm, half the current, settles in the 16-cycle hold} 4210 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4200 -30 0 0 {name=l64 lab=b6}
C {devices/lab_pin.sym} 4200 30 0 0 {name=l65 lab=b7}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4400 0 0 0 {name=RD8 W=1.41 L=15 model=res_high_po spiceprefix=X mult=1}
T {3.8 kohm, half the current, settles in the 16-cycle hold} 4410 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4400 -30 0 0 {name=l67 lab=b7}
C {devices/lab_pin.sym} 4400 30 0 0 {name=l68 lab=b8}
C {devices/lab_pin.sym} 4380 0 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4600 0 0 0 {name=RD9 W=1.41 L=15 model=res_high_po spiceprefix=X mult=1}
T {3.8 kohm, half the current, settles in the 16-cycle hold} 4610 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4600 -30 0 0 {name=l70 lab=b8}
C {devices/lab_pin.sym} 4600 30 0 0 {name=l71 lab=b9}
C {devices/lab_pin.sym} 4580 0 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4800 0 0 0 {name=RD10 W=1.41 L=15 model=res_high_po spiceprefix=X mult=1}
T {3.8 kohm, half the current, settles in the 16-cycle hold} 4810 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4800 -30 0 0 {name=l73 lab=b9}
C {devices/lab_pin.sym} 4800 30 0 0 {name=l74 lab=b10}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5000 0 0 0 {name=RD11 W=1.41 L=15 model=res_high_po spiceprefix=X mult=1}
T {3.8 kohm, half the current, settles in the 16-cycle hold} 5010 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 5000 -30 0 0 {name=l76 lab=b10}
C {devices/lab_pin.sym} 5000 30 0 0 {name=l77 lab=b11}
C {devices/lab_pin.sym} 4980 0 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5200 0 0 0 {name=RD12 W=1.41 L=15 model=res_high_po spiceprefix=X mult=1}
T {3.8 kohm, half the current, settles in the 16-cycle hold} 5210 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 5200 -30 0 0 {name=l79 lab=b11}
C {devices/lab_pin.sym} 5200 30 0 0 {name=l80 lab=b12}
C {devices/lab_pin.sym} 5180 0 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5400 0 0 0 {name=RD13 W=1.41 L=15 model=res_high_po spiceprefix=X mult=1}
T {3.8 kohm, half the current, settles in the 16-cycle hold} 5410 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 5400 -30 0 0 {name=l82 lab=b12}
C {devices/lab_pin.sym} 5400 30 0 0 {name=l83 lab=b13}
C {devices/lab_pin.sym} 5380 0 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5600 0 0 0 {name=RD14 W=1.41 L=15 model=res_high_po spiceprefix=X mult=1}
T {3.8 kohm, half the current, settles in the 16-cycle hold} 5610 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 5600 -30 0 0 {name=l85 lab=b13}
C {devices/lab_pin.sym} 5600 30 0 0 {name=l86 lab=b14}
C {devices/lab_pin.sym} 5580 0 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5800 0 0 0 {name=RD15 W=1.41 L=15 model=res_high_po spiceprefix=X mult=1}
T {3.8 kohm, half the current, settles in the 16-cycle hold} 5810 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 5800 -30 0 0 {name=l88 lab=b14}
C {devices/lab_pin.sym} 5800 30 0 0 {name=l89 lab=b15}
C {devices/lab_pin.sym} 5780 0 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 6000 0 0 0 {name=RD16 W=1.41 L=15 model=res_high_po spiceprefix=X mult=1}
T {3.8 kohm, half the current, settles in the 16-cycle hold} 6010 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 6000 -30 0 0 {name=l91 lab=b15}
C {devices/lab_pin.sym} 6000 30 0 0 {name=l92 lab=b16}
C {devices/lab_pin.sym} 5980 0 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 6200 0 0 0 {name=RD17 W=1.41 L=15 model=res_high_po spiceprefix=X mult=1}
T {3.8 kohm, half the current, settles in the 16-cycle hold} 6210 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 6200 -30 0 0 {name=l94 lab=b16}
C {devices/lab_pin.sym} 6200 30 0 0 {name=l95 lab=b17}
C {devices/lab_pin.sym} 6180 0 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 6400 0 0 0 {name=RD18 W=1.41 L=15 model=res_high_po spiceprefix=X mult=1}
T {3.8 kohm, half the current, settles in the 16-cycle hold} 6410 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 6400 -30 0 0 {name=l97 lab=b17}
C {devices/lab_pin.sym} 6400 30 0 0 {name=l98 lab=b18}
C {devices/lab_pin.sym} 6380 0 0 0 {name=l99 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MPA0 L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 40 -580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l100 lab=vdd}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l101 lab=trim3}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l102 lab=pa0}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l103 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=MPA1 L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 240 -580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 -630 0 0 {name=l104 lab=vdd}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l105 lab=trim3n}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l106 lab=pa1}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l107 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=MPB0 L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 440 -580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 -630 0 0 {name=l108 lab=pa0}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l109 lab=trim2}
C {devices/lab_pin.sym} 420 -570 0 0 {name=l110 lab=pb0}
C {devices/lab_pin.sym} 420 -600 0 0 {name=l111 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=MPB1 L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 640 -580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l112 lab=pa0}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l113 lab=trim2n}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l114 lab=pb1}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l115 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=MPB2 L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 840 -580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 -630 0 0 {name=l116 lab=pa1}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l117 lab=trim2}
C {devices/lab_pin.sym} 820 -570 0 0 {name=l118 lab=pb2}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l119 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -600 0 0 {name=MPB3 L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 1040 -580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 -630 0 0 {name=l120 lab=pa1}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l121 lab=trim2n}
C {devices/lab_pin.sym} 1020 -570 0 0 {name=l122 lab=pb3}
C {devices/lab_pin.sym} 1020 -600 0 0 {name=l123 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=MPC0 L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 1240 -580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l124 lab=pb0}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l125 lab=trim1}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l126 lab=pc0}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l127 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -600 0 0 {name=MPC1 L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 1440 -580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 -630 0 0 {name=l128 lab=pb0}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l129 lab=trim1n}
C {devices/lab_pin.sym} 1420 -570 0 0 {name=l130 lab=pc1}
C {devices/lab_pin.sym} 1420 -600 0 0 {name=l131 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -600 0 0 {name=MPC2 L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 1640 -580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 -630 0 0 {name=l132 lab=pb1}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l133 lab=trim1}
C {devices/lab_pin.sym} 1620 -570 0 0 {name=l134 lab=pc2}
C {devices/lab_pin.sym} 1620 -600 0 0 {name=l135 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -600 0 0 {name=MPC3 L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 1840 -580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1820 -630 0 0 {name=l136 lab=pb1}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l137 lab=trim1n}
C {devices/lab_pin.sym} 1820 -570 0 0 {name=l138 lab=pc3}
C {devices/lab_pin.sym} 1820 -600 0 0 {name=l139 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -600 0 0 {name=MPC4 L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 2040 -580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 -630 0 0 {name=l140 lab=pb2}
C {devices/lab_pin.sym} 1980 -600 0 0 {name=l141 lab=trim1}
C {devices/lab_pin.sym} 2020 -570 0 0 {name=l142 lab=pc4}
C {devices/lab_pin.sym} 2020 -600 0 0 {name=l143 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -600 0 0 {name=MPC5 L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 2240 -580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2220 -630 0 0 {name=l144 lab=pb2}
C {devices/lab_pin.sym} 2180 -600 0 0 {name=l145 lab=trim1n}
C {devices/lab_pin.sym} 2220 -570 0 0 {name=l146 lab=pc5}
C {devices/lab_pin.sym} 2220 -600 0 0 {name=l147 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -600 0 0 {name=MPC6 L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 2440 -580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2420 -630 0 0 {name=l148 lab=pb3}
C {devices/lab_pin.sym} 2380 -600 0 0 {name=l149 lab=trim1}
C {devices/lab_pin.sym} 2420 -570 0 0 {name=l150 lab=pc6}
C {devices/lab_pin.sym} 2420 -600 0 0 {name=l151 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -600 0 0 {name=MPC7 L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 2640 -580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2620 -630 0 0 {name=l152 lab=pb3}
C {devices/lab_pin.sym} 2580 -600 0 0 {name=l153 lab=trim1n}
C {devices/lab_pin.sym} 2620 -570 0 0 {name=l154 lab=pc7}
C {devices/lab_pin.sym} 2620 -600 0 0 {name=l155 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -600 0 0 {name=MPD0 L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 2840 -580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2820 -630 0 0 {name=l156 lab=pc0}
C {devices/lab_pin.sym} 2780 -600 0 0 {name=l157 lab=trim0}
C {devices/lab_pin.sym} 2820 -570 0 0 {name=l158 lab=u0}
C {devices/lab_pin.sym} 2820 -600 0 0 {name=l159 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -600 0 0 {name=MPD1 L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 3040 -580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3020 -630 0 0 {name=l160 lab=pc0}
C {devices/lab_pin.sym} 2980 -600 0 0 {name=l161 lab=trim0n}
C {devices/lab_pin.sym} 3020 -570 0 0 {name=l162 lab=u1}
C {devices/lab_pin.sym} 3020 -600 0 0 {name=l163 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -600 0 0 {name=MPD2 L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 3240 -580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3220 -630 0 0 {name=l164 lab=pc1}
C {devices/lab_pin.sym} 3180 -600 0 0 {name=l165 lab=trim0}
C {devices/lab_pin.sym} 3220 -570 0 0 {name=l166 lab=u2}
C {devices/lab_pin.sym} 3220 -600 0 0 {name=l167 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -600 0 0 {name=MPD3 L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 3440 -580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3420 -630 0 0 {name=l168 lab=pc1}
C {devices/lab_pin.sym} 3380 -600 0 0 {name=l169 lab=trim0n}
C {devices/lab_pin.sym} 3420 -570 0 0 {name=l170 lab=u3}
C {devices/lab_pin.sym} 3420 -600 0 0 {name=l171 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -600 0 0 {name=MPD4 L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 3640 -580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3620 -630 0 0 {name=l172 lab=pc2}
C {devices/lab_pin.sym} 3580 -600 0 0 {name=l173 lab=trim0}
C {devices/lab_pin.sym} 3620 -570 0 0 {name=l174 lab=u4}
C {devices/lab_pin.sym} 3620 -600 0 0 {name=l175 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -600 0 0 {name=MPD5 L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 3840 -580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3820 -630 0 0 {name=l176 lab=pc2}
C {devices/lab_pin.sym} 3780 -600 0 0 {name=l177 lab=trim0n}
C {devices/lab_pin.sym} 3820 -570 0 0 {name=l178 lab=u5}
C {devices/lab_pin.sym} 3820 -600 0 0 {name=l179 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -600 0 0 {name=MPD6 L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 4040 -580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4020 -630 0 0 {name=l180 lab=pc3}
C {devices/lab_pin.sym} 3980 -600 0 0 {name=l181 lab=trim0}
C {devices/lab_pin.sym} 4020 -570 0 0 {name=l182 lab=u6}
C {devices/lab_pin.sym} 4020 -600 0 0 {name=l183 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -600 0 0 {name=MPD7 L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 4240 -580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4220 -630 0 0 {name=l184 lab=pc3}
C {devices/lab_pin.sym} 4180 -600 0 0 {name=l185 lab=trim0n}
C {devices/lab_pin.sym} 4220 -570 0 0 {name=l186 lab=u7}
C {devices/lab_pin.sym} 4220 -600 0 0 {name=l187 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -600 0 0 {name=MPD8 L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 4440 -580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4420 -630 0 0 {name=l188 lab=pc4}
C {devices/lab_pin.sym} 4380 -600 0 0 {name=l189 lab=trim0}
C {devices/lab_pin.sym} 4420 -570 0 0 {name=l190 lab=u8}
C {devices/lab_pin.sym} 4420 -600 0 0 {name=l191 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -600 0 0 {name=MPD9 L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 4640 -580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4620 -630 0 0 {name=l192 lab=pc4}
C {devices/lab_pin.sym} 4580 -600 0 0 {name=l193 lab=trim0n}
C {devices/lab_pin.sym} 4620 -570 0 0 {name=l194 lab=u9}
C {devices/lab_pin.sym} 4620 -600 0 0 {name=l195 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -600 0 0 {name=MPD10 L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 4840 -580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4820 -630 0 0 {name=l196 lab=pc5}
C {devices/lab_pin.sym} 4780 -600 0 0 {name=l197 lab=trim0}
C {devices/lab_pin.sym} 4820 -570 0 0 {name=l198 lab=u10}
C {devices/lab_pin.sym} 4820 -600 0 0 {name=l199 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5000 -600 0 0 {name=MPD11 L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 5040 -580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 5020 -630 0 0 {name=l200 lab=pc5}
C {devices/lab_pin.sym} 4980 -600 0 0 {name=l201 lab=trim0n}
C {devices/lab_pin.sym} 5020 -570 0 0 {name=l202 lab=u11}
C {devices/lab_pin.sym} 5020 -600 0 0 {name=l203 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5200 -600 0 0 {name=MPD12 L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 5240 -580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 5220 -630 0 0 {name=l204 lab=pc6}
C {devices/lab_pin.sym} 5180 -600 0 0 {name=l205 lab=trim0}
C {devices/lab_pin.sym} 5220 -570 0 0 {name=l206 lab=u12}
C {devices/lab_pin.sym} 5220 -600 0 0 {name=l207 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -600 0 0 {name=MPD13 L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 5440 -580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 5420 -630 0 0 {name=l208 lab=pc6}
C {devices/lab_pin.sym} 5380 -600 0 0 {name=l209 lab=trim0n}
C {devices/lab_pin.sym} 5420 -570 0 0 {name=l210 lab=u13}
C {devices/lab_pin.sym} 5420 -600 0 0 {name=l211 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5600 -600 0 0 {name=MPD14 L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 5640 -580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 5620 -630 0 0 {name=l212 lab=pc7}
C {devices/lab_pin.sym} 5580 -600 0 0 {name=l213 lab=trim0}
C {devices/lab_pin.sym} 5620 -570 0 0 {name=l214 lab=u14}
C {devices/lab_pin.sym} 5620 -600 0 0 {name=l215 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5800 -600 0 0 {name=MPD15 L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 5840 -580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 5820 -630 0 0 {name=l216 lab=pc7}
C {devices/lab_pin.sym} 5780 -600 0 0 {name=l217 lab=trim0n}
C {devices/lab_pin.sym} 5820 -570 0 0 {name=l218 lab=vref}
C {devices/lab_pin.sym} 5820 -600 0 0 {name=l219 lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNA0 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 40 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 570 0 0 {name=l220 lab=na0}
C {devices/lab_pin.sym} -20 600 0 0 {name=l221 lab=trim3n}
C {devices/lab_pin.sym} 20 630 0 0 {name=l222 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l223 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MNA1 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 240 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 570 0 0 {name=l224 lab=na1}
C {devices/lab_pin.sym} 180 600 0 0 {name=l225 lab=trim3}
C {devices/lab_pin.sym} 220 630 0 0 {name=l226 lab=vss}
C {devices/lab_pin.sym} 220 600 0 0 {name=l227 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MNB0 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 440 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 570 0 0 {name=l228 lab=nb0}
C {devices/lab_pin.sym} 380 600 0 0 {name=l229 lab=trim2n}
C {devices/lab_pin.sym} 420 630 0 0 {name=l230 lab=na0}
C {devices/lab_pin.sym} 420 600 0 0 {name=l231 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MNB1 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 640 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 570 0 0 {name=l232 lab=nb1}
C {devices/lab_pin.sym} 580 600 0 0 {name=l233 lab=trim2}
C {devices/lab_pin.sym} 620 630 0 0 {name=l234 lab=na0}
C {devices/lab_pin.sym} 620 600 0 0 {name=l235 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MNB2 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 840 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 570 0 0 {name=l236 lab=nb2}
C {devices/lab_pin.sym} 780 600 0 0 {name=l237 lab=trim2n}
C {devices/lab_pin.sym} 820 630 0 0 {name=l238 lab=na1}
C {devices/lab_pin.sym} 820 600 0 0 {name=l239 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MNB3 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 1040 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l240 lab=nb3}
C {devices/lab_pin.sym} 980 600 0 0 {name=l241 lab=trim2}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l242 lab=na1}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l243 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MNC0 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 1240 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l244 lab=nc0}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l245 lab=trim1n}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l246 lab=nb0}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l247 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MNC1 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 1440 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l248 lab=nc1}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l249 lab=trim1}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l250 lab=nb0}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l251 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MNC2 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 1640 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l252 lab=nc2}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l253 lab=trim1n}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l254 lab=nb1}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l255 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MNC3 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 1840 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l256 lab=nc3}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l257 lab=trim1}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l258 lab=nb1}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l259 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MNC4 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 2040 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l260 lab=nc4}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l261 lab=trim1n}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l262 lab=nb2}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l263 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 600 0 0 {name=MNC5 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 2240 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2220 570 0 0 {name=l264 lab=nc5}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l265 lab=trim1}
C {devices/lab_pin.sym} 2220 630 0 0 {name=l266 lab=nb2}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l267 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MNC6 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 2440 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l268 lab=nc6}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l269 lab=trim1n}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l270 lab=nb3}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l271 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 600 0 0 {name=MNC7 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 2640 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2620 570 0 0 {name=l272 lab=nc7}
C {devices/lab_pin.sym} 2580 600 0 0 {name=l273 lab=trim1}
C {devices/lab_pin.sym} 2620 630 0 0 {name=l274 lab=nb3}
C {devices/lab_pin.sym} 2620 600 0 0 {name=l275 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=MND0 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 2840 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2820 570 0 0 {name=l276 lab=b4}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l277 lab=trim0n}
C {devices/lab_pin.sym} 2820 630 0 0 {name=l278 lab=nc0}
C {devices/lab_pin.sym} 2820 600 0 0 {name=l279 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 600 0 0 {name=MND1 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 3040 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3020 570 0 0 {name=l280 lab=b5}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l281 lab=trim0}
C {devices/lab_pin.sym} 3020 630 0 0 {name=l282 lab=nc0}
C {devices/lab_pin.sym} 3020 600 0 0 {name=l283 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 600 0 0 {name=MND2 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 3240 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3220 570 0 0 {name=l284 lab=b6}
C {devices/lab_pin.sym} 3180 600 0 0 {name=l285 lab=trim0n}
C {devices/lab_pin.sym} 3220 630 0 0 {name=l286 lab=nc1}
C {devices/lab_pin.sym} 3220 600 0 0 {name=l287 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3400 600 0 0 {name=MND3 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 3440 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3420 570 0 0 {name=l288 lab=b7}
C {devices/lab_pin.sym} 3380 600 0 0 {name=l289 lab=trim0}
C {devices/lab_pin.sym} 3420 630 0 0 {name=l290 lab=nc1}
C {devices/lab_pin.sym} 3420 600 0 0 {name=l291 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 600 0 0 {name=MND4 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 3640 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3620 570 0 0 {name=l292 lab=b8}
C {devices/lab_pin.sym} 3580 600 0 0 {name=l293 lab=trim0n}
C {devices/lab_pin.sym} 3620 630 0 0 {name=l294 lab=nc2}
C {devices/lab_pin.sym} 3620 600 0 0 {name=l295 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3800 600 0 0 {name=MND5 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 3840 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3820 570 0 0 {name=l296 lab=b9}
C {devices/lab_pin.sym} 3780 600 0 0 {name=l297 lab=trim0}
C {devices/lab_pin.sym} 3820 630 0 0 {name=l298 lab=nc2}
C {devices/lab_pin.sym} 3820 600 0 0 {name=l299 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4000 600 0 0 {name=MND6 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 4040 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4020 570 0 0 {name=l300 lab=b10}
C {devices/lab_pin.sym} 3980 600 0 0 {name=l301 lab=trim0n}
C {devices/lab_pin.sym} 4020 630 0 0 {name=l302 lab=nc3}
C {devices/lab_pin.sym} 4020 600 0 0 {name=l303 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4200 600 0 0 {name=MND7 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 4240 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4220 570 0 0 {name=l304 lab=b11}
C {devices/lab_pin.sym} 4180 600 0 0 {name=l305 lab=trim0}
C {devices/lab_pin.sym} 4220 630 0 0 {name=l306 lab=nc3}
C {devices/lab_pin.sym} 4220 600 0 0 {name=l307 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4400 600 0 0 {name=MND8 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 4440 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4420 570 0 0 {name=l308 lab=b12}
C {devices/lab_pin.sym} 4380 600 0 0 {name=l309 lab=trim0n}
C {devices/lab_pin.sym} 4420 630 0 0 {name=l310 lab=nc4}
C {devices/lab_pin.sym} 4420 600 0 0 {name=l311 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4600 600 0 0 {name=MND9 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 4640 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4620 570 0 0 {name=l312 lab=b13}
C {devices/lab_pin.sym} 4580 600 0 0 {name=l313 lab=trim0}
C {devices/lab_pin.sym} 4620 630 0 0 {name=l314 lab=nc4}
C {devices/lab_pin.sym} 4620 600 0 0 {name=l315 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4800 600 0 0 {name=MND10 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 4840 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4820 570 0 0 {name=l316 lab=b14}
C {devices/lab_pin.sym} 4780 600 0 0 {name=l317 lab=trim0n}
C {devices/lab_pin.sym} 4820 630 0 0 {name=l318 lab=nc5}
C {devices/lab_pin.sym} 4820 600 0 0 {name=l319 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5000 600 0 0 {name=MND11 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 5040 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 5020 570 0 0 {name=l320 lab=b15}
C {devices/lab_pin.sym} 4980 600 0 0 {name=l321 lab=trim0}
C {devices/lab_pin.sym} 5020 630 0 0 {name=l322 lab=nc5}
C {devices/lab_pin.sym} 5020 600 0 0 {name=l323 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5200 600 0 0 {name=MND12 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 5240 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 5220 570 0 0 {name=l324 lab=b16}
C {devices/lab_pin.sym} 5180 600 0 0 {name=l325 lab=trim0n}
C {devices/lab_pin.sym} 5220 630 0 0 {name=l326 lab=nc6}
C {devices/lab_pin.sym} 5220 600 0 0 {name=l327 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5400 600 0 0 {name=MND13 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 5440 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 5420 570 0 0 {name=l328 lab=b17}
C {devices/lab_pin.sym} 5380 600 0 0 {name=l329 lab=trim0}
C {devices/lab_pin.sym} 5420 630 0 0 {name=l330 lab=nc6}
C {devices/lab_pin.sym} 5420 600 0 0 {name=l331 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5600 600 0 0 {name=MND14 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {four in series, top step near equal} 5640 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 5620 570 0 0 {name=l332 lab=b18}
C {devices/lab_pin.sym} 5580 600 0 0 {name=l333 lab=trim0n}
C {devices/lab_pin.sym} 5620 630 0 0 {name=l334 lab=nc7}
C {devices/lab_pin.sym} 5620 600 0 0 {name=l335 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 0 -1200 0 0 {name=MI0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {static, small} 40 -1180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -1230 0 0 {name=l336 lab=vdd}
C {devices/lab_pin.sym} -20 -1200 0 0 {name=l337 lab=trim0}
C {devices/lab_pin.sym} 20 -1170 0 0 {name=l338 lab=trim0n}
C {devices/lab_pin.sym} 20 -1200 0 0 {name=l339 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1000 0 0 {name=MI1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {static, small} 40 -980 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -1030 0 0 {name=l340 lab=trim0n}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l341 lab=trim0}
C {devices/lab_pin.sym} 20 -970 0 0 {name=l342 lab=vss}
C {devices/lab_pin.sym} 20 -1000 0 0 {name=l343 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1200 0 0 {name=MI2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {static, small} 240 -1180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 -1230 0 0 {name=l344 lab=vdd}
C {devices/lab_pin.sym} 180 -1200 0 0 {name=l345 lab=trim1}
C {devices/lab_pin.sym} 220 -1170 0 0 {name=l346 lab=trim1n}
C {devices/lab_pin.sym} 220 -1200 0 0 {name=l347 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1000 0 0 {name=MI3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {static, small} 240 -980 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 -1030 0 0 {name=l348 lab=trim1n}
C {devices/lab_pin.sym} 180 -1000 0 0 {name=l349 lab=trim1}
C {devices/lab_pin.sym} 220 -970 0 0 {name=l350 lab=vss}
C {devices/lab_pin.sym} 220 -1000 0 0 {name=l351 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -1200 0 0 {name=MI4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {static, small} 440 -1180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 -1230 0 0 {name=l352 lab=vdd}
C {devices/lab_pin.sym} 380 -1200 0 0 {name=l353 lab=trim2}
C {devices/lab_pin.sym} 420 -1170 0 0 {name=l354 lab=trim2n}
C {devices/lab_pin.sym} 420 -1200 0 0 {name=l355 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -1000 0 0 {name=MI5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {static, small} 440 -980 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 -1030 0 0 {name=l356 lab=trim2n}
C {devices/lab_pin.sym} 380 -1000 0 0 {name=l357 lab=trim2}
C {devices/lab_pin.sym} 420 -970 0 0 {name=l358 lab=vss}
C {devices/lab_pin.sym} 420 -1000 0 0 {name=l359 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -1200 0 0 {name=MI6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {static, small} 640 -1180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 -1230 0 0 {name=l360 lab=vdd}
C {devices/lab_pin.sym} 580 -1200 0 0 {name=l361 lab=trim3}
C {devices/lab_pin.sym} 620 -1170 0 0 {name=l362 lab=trim3n}
C {devices/lab_pin.sym} 620 -1200 0 0 {name=l363 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1000 0 0 {name=MI7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {static, small} 640 -980 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 -1030 0 0 {name=l364 lab=trim3n}
C {devices/lab_pin.sym} 580 -1000 0 0 {name=l365 lab=trim3}
C {devices/lab_pin.sym} 620 -970 0 0 {name=l366 lab=vss}
C {devices/lab_pin.sym} 620 -1000 0 0 {name=l367 lab=vss}

C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=C1 model=cap_mim_m3_1 W=22.25 L=22.25 MF=1 spiceprefix=X}
T {five give 5.0 pF against kickback} 40 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 1170 0 0 {name=lc0 lab=vref}
C {devices/lab_pin.sym} 0 1230 0 0 {name=lc1 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1200 0 0 {name=C2 model=cap_mim_m3_1 W=22.25 L=22.25 MF=1 spiceprefix=X}
T {five give 5.0 pF against kickback} 340 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 300 1170 0 0 {name=lc2 lab=vref}
C {devices/lab_pin.sym} 300 1230 0 0 {name=lc3 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1200 0 0 {name=C3 model=cap_mim_m3_1 W=22.25 L=22.25 MF=1 spiceprefix=X}
T {five give 5.0 pF against kickback} 640 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 600 1170 0 0 {name=lc4 lab=vref}
C {devices/lab_pin.sym} 600 1230 0 0 {name=lc5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1200 0 0 {name=C4 model=cap_mim_m3_1 W=22.25 L=22.25 MF=1 spiceprefix=X}
T {five give 5.0 pF against kickback} 940 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 900 1170 0 0 {name=lc6 lab=vref}
C {devices/lab_pin.sym} 900 1230 0 0 {name=lc7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1200 0 0 {name=C5 model=cap_mim_m3_1 W=22.25 L=22.25 MF=1 spiceprefix=X}
T {five give 5.0 pF against kickback} 1240 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=lc8 lab=vref}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=lc9 lab=vss}
