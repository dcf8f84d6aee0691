v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm} 0 -420 0 0 0.3 0.3 {}
T {sr hold} 1000 -420 0 0 0.3 0.3 {}
T {the inverters give outl and outr equal loads whatever the sr state holds} 1000 -470 0 0 0.2 0.2 {}
T {match is 1 when ml is above vref at the rising edge of sae} 0 -470 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=ml}
C {devices/ipin.sym} -400 -250 0 0 {name=p2 lab=vref}
C {devices/ipin.sym} -400 -200 0 0 {name=p3 lab=sae}
C {devices/opin.sym} -300 -150 0 0 {name=p4 lab=match}
C {devices/iopin.sym} -300 -100 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -50 0 0 {name=p6 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail, fast decision at low codes} 240 420 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 370 0 0 {name=l1 lab=tail}
C {devices/lab_pin.sym} 180 400 0 0 {name=l2 lab=sae}
C {devices/lab_pin.sym} 220 430 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 400 0 0 {name=l4 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 100 250 0 0 {name=M2 L=0.3 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {input pair, area of 2/0.5} 140 270 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 120 220 0 0 {name=l5 lab=left}
C {devices/lab_pin.sym} 80 250 0 0 {name=l6 lab=ml}
C {devices/lab_pin.sym} 120 280 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 120 250 0 0 {name=l8 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=M3 L=0.3 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matched to the ml device} 440 270 0 0 0.15 0.15 {}
T {The input pair is symmetric. A full match can read 1 at code 15, where vref is vdd, and the trim accepts a window that reaches code 15. Below about 0.75 V on vref at ss and -40 C neither input device conducts before the miss has fallen away, so the latch does not decide and the SR stage keeps the previous result.} 0 -520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 220 0 0 {name=l9 lab=right}
C {devices/lab_pin.sym} 380 250 0 0 {name=l10 lab=vref}
C {devices/lab_pin.sym} 420 280 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 420 250 0 0 {name=l12 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cross pair, regeneration} 140 120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 120 70 0 0 {name=l13 lab=outl}
C {devices/lab_pin.sym} 80 100 0 0 {name=l14 lab=outr}
C {devices/lab_pin.sym} 120 130 0 0 {name=l15 lab=left}
C {devices/lab_pin.sym} 120 100 0 0 {name=l16 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cross pair, regeneration} 440 120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 70 0 0 {name=l17 lab=outr}
C {devices/lab_pin.sym} 380 100 0 0 {name=l18 lab=outl}
C {devices/lab_pin.sym} 420 130 0 0 {name=l19 lab=right}
C {devices/lab_pin.sym} 420 100 0 0 {name=l20 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 100 -50 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cross pair, regeneration} 140 -30 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 120 -80 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 80 -50 0 0 {name=l22 lab=outr}
C {devices/lab_pin.sym} 120 -20 0 0 {name=l23 lab=outl}
C {devices/lab_pin.sym} 120 -50 0 0 {name=l24 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 400 -50 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cross pair, regeneration} 440 -30 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 -80 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l26 lab=outl}
C {devices/lab_pin.sym} 420 -20 0 0 {name=l27 lab=outr}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l28 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} -100 -50 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, light load on sae} -60 -30 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -80 -80 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} -120 -50 0 0 {name=l30 lab=sae}
C {devices/lab_pin.sym} -80 -20 0 0 {name=l31 lab=outl}
C {devices/lab_pin.sym} -80 -50 0 0 {name=l32 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 600 -50 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, light load on sae} 640 -30 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 -80 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l34 lab=sae}
C {devices/lab_pin.sym} 620 -20 0 0 {name=l35 lab=outr}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l36 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} -100 150 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, light load on sae} -60 170 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -80 120 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} -120 150 0 0 {name=l38 lab=sae}
C {devices/lab_pin.sym} -80 180 0 0 {name=l39 lab=left}
C {devices/lab_pin.sym} -80 150 0 0 {name=l40 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 600 150 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, light load on sae} 640 170 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 120 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 580 150 0 0 {name=l42 lab=sae}
C {devices/lab_pin.sym} 620 180 0 0 {name=l43 lab=right}
C {devices/lab_pin.sym} 620 150 0 0 {name=l44 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {small, light load on outl} 840 -280 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l46 lab=outl}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l47 lab=set}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l48 lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 800 -150 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, light load on outl} 840 -130 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 -180 0 0 {name=l49 lab=set}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l50 lab=outl}
C {devices/lab_pin.sym} 820 -120 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 820 -150 0 0 {name=l52 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {small, light load on outr} 840 20 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l54 lab=outr}
C {devices/lab_pin.sym} 820 30 0 0 {name=l55 lab=clear}
C {devices/lab_pin.sym} 820 0 0 0 {name=l56 lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, light load on outr} 840 170 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 120 0 0 {name=l57 lab=clear}
C {devices/lab_pin.sym} 780 150 0 0 {name=l58 lab=outr}
C {devices/lab_pin.sym} 820 180 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 820 150 0 0 {name=l60 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=M16 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {series pair, fast rise} 1140 -280 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1120 -330 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l62 lab=clear}
C {devices/lab_pin.sym} 1120 -270 0 0 {name=l63 lab=holdstack}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=l64 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 1100 -150 0 0 {name=M17 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {series pair, fast rise} 1140 -130 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1120 -180 0 0 {name=l65 lab=holdstack}
C {devices/lab_pin.sym} 1080 -150 0 0 {name=l66 lab=heldn}
C {devices/lab_pin.sym} 1120 -120 0 0 {name=l67 lab=held}
C {devices/lab_pin.sym} 1120 -150 0 0 {name=l68 lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clears held} 1140 20 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l69 lab=held}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l70 lab=clear}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l72 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 1100 150 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, holds only} 1140 170 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1120 120 0 0 {name=l73 lab=held}
C {devices/lab_pin.sym} 1080 150 0 0 {name=l74 lab=heldn}
C {devices/lab_pin.sym} 1120 180 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1120 150 0 0 {name=l76 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=M20 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {series pair, fast rise} 1440 -280 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l78 lab=set}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l79 lab=holdnstack}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l80 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 1400 -150 0 0 {name=M21 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {series pair, fast rise} 1440 -130 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 -180 0 0 {name=l81 lab=holdnstack}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l82 lab=held}
C {devices/lab_pin.sym} 1420 -120 0 0 {name=l83 lab=heldn}
C {devices/lab_pin.sym} 1420 -150 0 0 {name=l84 lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sets held} 1440 20 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l85 lab=heldn}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l86 lab=set}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l88 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 1400 150 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, holds only} 1440 170 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 120 0 0 {name=l89 lab=heldn}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l90 lab=held}
C {devices/lab_pin.sym} 1420 180 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l92 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1700 -300 0 0 {name=M24 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output buffer, logic load} 1740 -280 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1720 -330 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l94 lab=heldn}
C {devices/lab_pin.sym} 1720 -270 0 0 {name=l95 lab=match}
C {devices/lab_pin.sym} 1720 -300 0 0 {name=l96 lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 1700 -150 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {output buffer, logic load} 1740 -130 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1720 -180 0 0 {name=l97 lab=match}
C {devices/lab_pin.sym} 1680 -150 0 0 {name=l98 lab=heldn}
C {devices/lab_pin.sym} 1720 -120 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1720 -150 0 0 {name=l100 lab=vss}
