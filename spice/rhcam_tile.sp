.subckt rhcam_tile vdd vss wl0 wl1 wl2 wl3 bl0 bln0 bl1 bln1 bl2 bln2 bl3 bln3 sl0 sln0 sl1 sln1 sl2 sln2 sl3 sln3 ml0 ml1 ml2 ml3

* word 0
xw0b0 wl0 bl0 bln0 sl0 sln0 ml0 vdd vss rhcam_cell
xw0b1 wl0 bl1 bln1 sl1 sln1 ml0 vdd vss rhcam_cell
xw0b2 wl0 bl2 bln2 sl2 sln2 ml0 vdd vss rhcam_cell
xw0b3 wl0 bl3 bln3 sl3 sln3 ml0 vdd vss rhcam_cell

* word 1
xw1b0 wl1 bl0 bln0 sl0 sln0 ml1 vdd vss rhcam_cell
xw1b1 wl1 bl1 bln1 sl1 sln1 ml1 vdd vss rhcam_cell
xw1b2 wl1 bl2 bln2 sl2 sln2 ml1 vdd vss rhcam_cell
xw1b3 wl1 bl3 bln3 sl3 sln3 ml1 vdd vss rhcam_cell

* word 2
xw2b0 wl2 bl0 bln0 sl0 sln0 ml2 vdd vss rhcam_cell
xw2b1 wl2 bl1 bln1 sl1 sln1 ml2 vdd vss rhcam_cell
xw2b2 wl2 bl2 bln2 sl2 sln2 ml2 vdd vss rhcam_cell
xw2b3 wl2 bl3 bln3 sl3 sln3 ml2 vdd vss rhcam_cell

* word 3
xw3b0 wl3 bl0 bln0 sl0 sln0 ml3 vdd vss rhcam_cell
xw3b1 wl3 bl1 bln1 sl1 sln1 ml3 vdd vss rhcam_cell
xw3b2 wl3 bl2 bln2 sl2 sln2 ml3 vdd vss rhcam_cell
xw3b3 wl3 bl3 bln3 sl3 sln3 ml3 vdd vss rhcam_cell
.ends
