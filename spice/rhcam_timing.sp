.subckt rhcam_timing vdd vss sl0 sln0 sl1 sln1 sl2 sln2 sl3 sln3 sl4 sln4 sl5 sln5 sl6 sln6 sl7 sln7
+ sl8 sln8 sl9 sln9 sl10 sln10 sl11 sln11 sl12 sln12 sl13 sln13 sl14 sln14 sl15 sln15 mlt

* Four forced columns open eight stacks on every search, so mlt falls four times as fast as a single-bit miss.
xm0 sl0 sln0 mlt vdd vdd vss rhcam_tcell
xm1 sl1 sln1 mlt vss vdd vss rhcam_tcell
xm2 sl2 sln2 mlt vss vdd vss rhcam_tcell
xm3 sl3 sln3 mlt vss vdd vss rhcam_tcell
xm4 sl4 sln4 mlt vss vdd vss rhcam_tcell
xm5 sl5 sln5 mlt vdd vdd vss rhcam_tcell
xm6 sl6 sln6 mlt vss vdd vss rhcam_tcell
xm7 sl7 sln7 mlt vss vdd vss rhcam_tcell
xm8 sl8 sln8 mlt vss vdd vss rhcam_tcell
xm9 sl9 sln9 mlt vss vdd vss rhcam_tcell
xm10 sl10 sln10 mlt vdd vdd vss rhcam_tcell
xm11 sl11 sln11 mlt vss vdd vss rhcam_tcell
xm12 sl12 sln12 mlt vss vdd vss rhcam_tcell
xm13 sl13 sln13 mlt vss vdd vss rhcam_tcell
xm14 sl14 sln14 mlt vss vdd vss rhcam_tcell
xm15 sl15 sln15 mlt vdd vdd vss rhcam_tcell

* match-line wiring of four extracted tiles
cwire_mlt mlt vss 20.4f
.ends
