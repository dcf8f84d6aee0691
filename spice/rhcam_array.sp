.subckt rhcam_array vdd vss
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16
+ bl0 bln0 bl1 bln1 bl2 bln2 bl3 bln3 bl4 bln4 bl5 bln5 bl6 bln6 bl7 bln7 bl8 bln8 bl9 bln9 bl10 bln10 bl11 bln11 bl12 bln12 bl13 bln13 bl14 bln14 bl15 bln15
+ sl0 sln0 sl1 sln1 sl2 sln2 sl3 sln3 sl4 sln4 sl5 sln5 sl6 sln6 sl7 sln7 sl8 sln8 sl9 sln9 sl10 sln10 sl11 sln11 sl12 sln12 sl13 sln13 sl14 sln14 sl15 sln15
+ ml0 ml1 ml2 ml3 ml4 ml5 ml6 ml7 ml8 ml9 ml10 ml11 ml12 ml13 ml14 ml15 ml16 mlt

* words 4r to 4r+3, bits 4c to 4c+3 in tile xt{r}{c}
xt00 vdd vss wl0 wl1 wl2 wl3 bl0 bln0 bl1 bln1 bl2 bln2 bl3 bln3
+ sl0 sln0 sl1 sln1 sl2 sln2 sl3 sln3 ml0 ml1 ml2 ml3 rhcam_tile
xt01 vdd vss wl0 wl1 wl2 wl3 bl4 bln4 bl5 bln5 bl6 bln6 bl7 bln7
+ sl4 sln4 sl5 sln5 sl6 sln6 sl7 sln7 ml0 ml1 ml2 ml3 rhcam_tile
xt02 vdd vss wl0 wl1 wl2 wl3 bl8 bln8 bl9 bln9 bl10 bln10 bl11 bln11
+ sl8 sln8 sl9 sln9 sl10 sln10 sl11 sln11 ml0 ml1 ml2 ml3 rhcam_tile
xt03 vdd vss wl0 wl1 wl2 wl3 bl12 bln12 bl13 bln13 bl14 bln14 bl15 bln15
+ sl12 sln12 sl13 sln13 sl14 sln14 sl15 sln15 ml0 ml1 ml2 ml3 rhcam_tile
xt10 vdd vss wl4 wl5 wl6 wl7 bl0 bln0 bl1 bln1 bl2 bln2 bl3 bln3
+ sl0 sln0 sl1 sln1 sl2 sln2 sl3 sln3 ml4 ml5 ml6 ml7 rhcam_tile
xt11 vdd vss wl4 wl5 wl6 wl7 bl4 bln4 bl5 bln5 bl6 bln6 bl7 bln7
+ sl4 sln4 sl5 sln5 sl6 sln6 sl7 sln7 ml4 ml5 ml6 ml7 rhcam_tile
xt12 vdd vss wl4 wl5 wl6 wl7 bl8 bln8 bl9 bln9 bl10 bln10 bl11 bln11
+ sl8 sln8 sl9 sln9 sl10 sln10 sl11 sln11 ml4 ml5 ml6 ml7 rhcam_tile
xt13 vdd vss wl4 wl5 wl6 wl7 bl12 bln12 bl13 bln13 bl14 bln14 bl15 bln15
+ sl12 sln12 sl13 sln13 sl14 sln14 sl15 sln15 ml4 ml5 ml6 ml7 rhcam_tile
xt20 vdd vss wl8 wl9 wl10 wl11 bl0 bln0 bl1 bln1 bl2 bln2 bl3 bln3
+ sl0 sln0 sl1 sln1 sl2 sln2 sl3 sln3 ml8 ml9 ml10 ml11 rhcam_tile
xt21 vdd vss wl8 wl9 wl10 wl11 bl4 bln4 bl5 bln5 bl6 bln6 bl7 bln7
+ sl4 sln4 sl5 sln5 sl6 sln6 sl7 sln7 ml8 ml9 ml10 ml11 rhcam_tile
xt22 vdd vss wl8 wl9 wl10 wl11 bl8 bln8 bl9 bln9 bl10 bln10 bl11 bln11
+ sl8 sln8 sl9 sln9 sl10 sln10 sl11 sln11 ml8 ml9 ml10 ml11 rhcam_tile
xt23 vdd vss wl8 wl9 wl10 wl11 bl12 bln12 bl13 bln13 bl14 bln14 bl15 bln15
+ sl12 sln12 sl13 sln13 sl14 sln14 sl15 sln15 ml8 ml9 ml10 ml11 rhcam_tile
xt30 vdd vss wl12 wl13 wl14 wl15 bl0 bln0 bl1 bln1 bl2 bln2 bl3 bln3
+ sl0 sln0 sl1 sln1 sl2 sln2 sl3 sln3 ml12 ml13 ml14 ml15 rhcam_tile
xt31 vdd vss wl12 wl13 wl14 wl15 bl4 bln4 bl5 bln5 bl6 bln6 bl7 bln7
+ sl4 sln4 sl5 sln5 sl6 sln6 sl7 sln7 ml12 ml13 ml14 ml15 rhcam_tile
xt32 vdd vss wl12 wl13 wl14 wl15 bl8 bln8 bl9 bln9 bl10 bln10 bl11 bln11
+ sl8 sln8 sl9 sln9 sl10 sln10 sl11 sln11 ml12 ml13 ml14 ml15 rhcam_tile
xt33 vdd vss wl12 wl13 wl14 wl15 bl12 bln12 bl13 bln13 bl14 bln14 bl15 bln15
+ sl12 sln12 sl13 sln13 sl14 sln14 sl15 sln15 ml12 ml13 ml14 ml15 rhcam_tile

* replica word
xr0 wl16 bl0 bln0 sl0 sln0 ml16 vdd vss rhcam_cell
xr1 wl16 bl1 bln1 sl1 sln1 ml16 vdd vss rhcam_cell
xr2 wl16 bl2 bln2 sl2 sln2 ml16 vdd vss rhcam_cell
xr3 wl16 bl3 bln3 sl3 sln3 ml16 vdd vss rhcam_cell
xr4 wl16 bl4 bln4 sl4 sln4 ml16 vdd vss rhcam_cell
xr5 wl16 bl5 bln5 sl5 sln5 ml16 vdd vss rhcam_cell
xr6 wl16 bl6 bln6 sl6 sln6 ml16 vdd vss rhcam_cell
xr7 wl16 bl7 bln7 sl7 sln7 ml16 vdd vss rhcam_cell
xr8 wl16 bl8 bln8 sl8 sln8 ml16 vdd vss rhcam_cell
xr9 wl16 bl9 bln9 sl9 sln9 ml16 vdd vss rhcam_cell
xr10 wl16 bl10 bln10 sl10 sln10 ml16 vdd vss rhcam_cell
xr11 wl16 bl11 bln11 sl11 sln11 ml16 vdd vss rhcam_cell
xr12 wl16 bl12 bln12 sl12 sln12 ml16 vdd vss rhcam_cell
xr13 wl16 bl13 bln13 sl13 sln13 ml16 vdd vss rhcam_cell
xr14 wl16 bl14 bln14 sl14 sln14 ml16 vdd vss rhcam_cell
xr15 wl16 bl15 bln15 sl15 sln15 ml16 vdd vss rhcam_cell

* timing row
xtiming vdd vss sl0 sln0 sl1 sln1 sl2 sln2 sl3 sln3 sl4 sln4 sl5 sln5 sl6 sln6 sl7 sln7
+ sl8 sln8 sl9 sln9 sl10 sln10 sl11 sln11 sl12 sln12 sl13 sln13 sl14 sln14 sl15 sln15 mlt rhcam_timing

* wire estimates of the replica row, as in four tiles
cwire_wl16 wl16 vss 14.4f
cwire_ml16 ml16 vss 14.4f
.ends
