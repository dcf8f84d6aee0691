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

* wiring of the replica row as in four extracted tiles
cwire_wl16 wl16 vss 28.2f
cwire_ml16 ml16 vss 20.4f

* search lines across the replica and timing rows, 2.75 fF a row as in the extracted tile
cwire_sl0 sl0 vss 5.5f
cwire_sln0 sln0 vss 5.5f
cwire_sl1 sl1 vss 5.5f
cwire_sln1 sln1 vss 5.5f
cwire_sl2 sl2 vss 5.5f
cwire_sln2 sln2 vss 5.5f
cwire_sl3 sl3 vss 5.5f
cwire_sln3 sln3 vss 5.5f
cwire_sl4 sl4 vss 5.5f
cwire_sln4 sln4 vss 5.5f
cwire_sl5 sl5 vss 5.5f
cwire_sln5 sln5 vss 5.5f
cwire_sl6 sl6 vss 5.5f
cwire_sln6 sln6 vss 5.5f
cwire_sl7 sl7 vss 5.5f
cwire_sln7 sln7 vss 5.5f
cwire_sl8 sl8 vss 5.5f
cwire_sln8 sln8 vss 5.5f
cwire_sl9 sl9 vss 5.5f
cwire_sln9 sln9 vss 5.5f
cwire_sl10 sl10 vss 5.5f
cwire_sln10 sln10 vss 5.5f
cwire_sl11 sl11 vss 5.5f
cwire_sln11 sln11 vss 5.5f
cwire_sl12 sl12 vss 5.5f
cwire_sln12 sln12 vss 5.5f
cwire_sl13 sl13 vss 5.5f
cwire_sln13 sln13 vss 5.5f
cwire_sl14 sl14 vss 5.5f
cwire_sln14 sln14 vss 5.5f
cwire_sl15 sl15 vss 5.5f
cwire_sln15 sln15 vss 5.5f

* bitlines across the replica row, 2 fF a row as in the extracted tile
cwire_bl0 bl0 vss 2f
cwire_bln0 bln0 vss 2f
cwire_bl1 bl1 vss 2f
cwire_bln1 bln1 vss 2f
cwire_bl2 bl2 vss 2f
cwire_bln2 bln2 vss 2f
cwire_bl3 bl3 vss 2f
cwire_bln3 bln3 vss 2f
cwire_bl4 bl4 vss 2f
cwire_bln4 bln4 vss 2f
cwire_bl5 bl5 vss 2f
cwire_bln5 bln5 vss 2f
cwire_bl6 bl6 vss 2f
cwire_bln6 bln6 vss 2f
cwire_bl7 bl7 vss 2f
cwire_bln7 bln7 vss 2f
cwire_bl8 bl8 vss 2f
cwire_bln8 bln8 vss 2f
cwire_bl9 bl9 vss 2f
cwire_bln9 bln9 vss 2f
cwire_bl10 bl10 vss 2f
cwire_bln10 bln10 vss 2f
cwire_bl11 bl11 vss 2f
cwire_bln11 bln11 vss 2f
cwire_bl12 bl12 vss 2f
cwire_bln12 bln12 vss 2f
cwire_bl13 bl13 vss 2f
cwire_bln13 bln13 vss 2f
cwire_bl14 bl14 vss 2f
cwire_bln14 bln14 vss 2f
cwire_bl15 bl15 vss 2f
cwire_bln15 bln15 vss 2f
.ends
