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

* wire estimate, 24 um of word line across four cells at 0.15 fF/um
cwl0 wl0 vss 3.6f
cwl1 wl1 vss 3.6f
cwl2 wl2 vss 3.6f
cwl3 wl3 vss 3.6f

* wire estimate, 24 um of match line across four cells at 0.15 fF/um
cml0 ml0 vss 3.6f
cml1 ml1 vss 3.6f
cml2 ml2 vss 3.6f
cml3 ml3 vss 3.6f

* wire estimate, 20 um of bitline down four cells at 0.15 fF/um
cbl0 bl0 vss 3f
cbln0 bln0 vss 3f
cbl1 bl1 vss 3f
cbln1 bln1 vss 3f
cbl2 bl2 vss 3f
cbln2 bln2 vss 3f
cbl3 bl3 vss 3f
cbln3 bln3 vss 3f

* wire estimate, 20 um of search line down four cells at 0.15 fF/um
csl0 sl0 vss 3f
csln0 sln0 vss 3f
csl1 sl1 vss 3f
csln1 sln1 vss 3f
csl2 sl2 vss 3f
csln2 sln2 vss 3f
csl3 sl3 vss 3f
csln3 sln3 vss 3f
.ends
