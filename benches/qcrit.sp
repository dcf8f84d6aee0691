qcrit, critical charge with the word line high and the bitlines held three ways

.include $ROOT/spice/rhcam_tile.sp
.include $ROOT/build/xschem/bl_eqwd.spice
.include $ROOT/build/xschem/bl_bias.spice
.include $ROOT/build/xschem/sl_driver.spice
.include $ROOT/build/xschem/ml_precharge.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* KLU takes a third of the time of the default solver on three tiles, and bypass, which skips the devices whose
* terminals have not moved, about half of what is left
.options klu bypass=1

vsupply vdd 0 {vdd}
vground vss 0 0
vwordline wordline_in 0 pwl(0 0 100p 0 200p {vdd})

* Three tiles, each with its own word-line buffers, search-line drivers and precharge, so that a strike in one
* cannot reach another. Word 0 of each rises at 0.1 ns through the logic's buffer, the other words stay off.
rwordline_held wordline_in wordline_held_a 200
xwordline_held wordline_held_a vss vss vdd vdd wl_held sky130_fd_sc_hd__buf_2
rwordline_held1 vss wordline_held1_a 200
xwordline_held1 wordline_held1_a vss vss vdd vdd wl_held1 sky130_fd_sc_hd__buf_2
rwordline_held2 vss wordline_held2_a 200
xwordline_held2 wordline_held2_a vss vss vdd vdd wl_held2 sky130_fd_sc_hd__buf_2
rwordline_held3 vss wordline_held3_a 200
xwordline_held3 wordline_held3_a vss vss vdd vdd wl_held3 sky130_fd_sc_hd__buf_2
rwordline_equalised wordline_in wordline_equalised_a 200
xwordline_equalised wordline_equalised_a vss vss vdd vdd wl_equalised sky130_fd_sc_hd__buf_2
rwordline_equalised1 vss wordline_equalised1_a 200
xwordline_equalised1 wordline_equalised1_a vss vss vdd vdd wl_equalised1 sky130_fd_sc_hd__buf_2
rwordline_equalised2 vss wordline_equalised2_a 200
xwordline_equalised2 wordline_equalised2_a vss vss vdd vdd wl_equalised2 sky130_fd_sc_hd__buf_2
rwordline_equalised3 vss wordline_equalised3_a 200
xwordline_equalised3 wordline_equalised3_a vss vss vdd vdd wl_equalised3 sky130_fd_sc_hd__buf_2
rwordline_floating wordline_in wordline_floating_a 200
xwordline_floating wordline_floating_a vss vss vdd vdd wl_floating sky130_fd_sc_hd__buf_2
rwordline_floating1 vss wordline_floating1_a 200
xwordline_floating1 wordline_floating1_a vss vss vdd vdd wl_floating1 sky130_fd_sc_hd__buf_2
rwordline_floating2 vss wordline_floating2_a 200
xwordline_floating2 wordline_floating2_a vss vss vdd vdd wl_floating2 sky130_fd_sc_hd__buf_2
rwordline_floating3 vss wordline_floating3_a 200
xwordline_floating3 wordline_floating3_a vss vss vdd vdd wl_floating3 sky130_fd_sc_hd__buf_2

* search low, so both search lines of every column are low
rsearch_held vss search_held_a 200
xsearch_held search_held_a vss vss vdd vdd search_held sky130_fd_sc_hd__buf_2
rkey_held vss key_held 200
xdriver_held0 key_held search_held sl_held0 sln_held0 vdd vss sl_driver
xdriver_held1 key_held search_held sl_held1 sln_held1 vdd vss sl_driver
xdriver_held2 key_held search_held sl_held2 sln_held2 vdd vss sl_driver
xdriver_held3 key_held search_held sl_held3 sln_held3 vdd vss sl_driver
rsearch_equalised vss search_equalised_a 200
xsearch_equalised search_equalised_a vss vss vdd vdd search_equalised sky130_fd_sc_hd__buf_2
rkey_equalised vss key_equalised 200
xdriver_equalised0 key_equalised search_equalised sl_equalised0 sln_equalised0 vdd vss sl_driver
xdriver_equalised1 key_equalised search_equalised sl_equalised1 sln_equalised1 vdd vss sl_driver
xdriver_equalised2 key_equalised search_equalised sl_equalised2 sln_equalised2 vdd vss sl_driver
xdriver_equalised3 key_equalised search_equalised sl_equalised3 sln_equalised3 vdd vss sl_driver
rsearch_floating vss search_floating_a 200
xsearch_floating search_floating_a vss vss vdd vdd search_floating sky130_fd_sc_hd__buf_2
rkey_floating vss key_floating 200
xdriver_floating0 key_floating search_floating sl_floating0 sln_floating0 vdd vss sl_driver
xdriver_floating1 key_floating search_floating sl_floating1 sln_floating1 vdd vss sl_driver
xdriver_floating2 key_floating search_floating sl_floating2 sln_floating2 vdd vss sl_driver
xdriver_floating3 key_floating search_floating sl_floating3 sln_floating3 vdd vss sl_driver
* the other rows and the timing row on each search line, 6 fF a row
cload_sl_held0 sl_held0 vss 84f
cload_sln_held0 sln_held0 vss 84f
cload_sl_held1 sl_held1 vss 84f
cload_sln_held1 sln_held1 vss 84f
cload_sl_held2 sl_held2 vss 84f
cload_sln_held2 sln_held2 vss 84f
cload_sl_held3 sl_held3 vss 84f
cload_sln_held3 sln_held3 vss 84f
cload_sl_equalised0 sl_equalised0 vss 84f
cload_sln_equalised0 sln_equalised0 vss 84f
cload_sl_equalised1 sl_equalised1 vss 84f
cload_sln_equalised1 sln_equalised1 vss 84f
cload_sl_equalised2 sl_equalised2 vss 84f
cload_sln_equalised2 sln_equalised2 vss 84f
cload_sl_equalised3 sl_equalised3 vss 84f
cload_sln_equalised3 sln_equalised3 vss 84f
cload_sl_floating0 sl_floating0 vss 84f
cload_sln_floating0 sln_floating0 vss 84f
cload_sl_floating1 sl_floating1 vss 84f
cload_sln_floating1 sln_floating1 vss 84f
cload_sl_floating2 sl_floating2 vss 84f
cload_sln_floating2 sln_floating2 vss 84f
cload_sl_floating3 sl_floating3 vss 84f
cload_sln_floating3 sln_floating3 vss 84f

* match lines precharged, pre_n low through the logic's buffer
rprecharge_held vss precharge_held_a 200
xprecharge_held precharge_held_a vss vss vdd vdd pre_n_held sky130_fd_sc_hd__buf_2
xprecharge_held0 pre_n_held ml_held0 vdd ml_precharge
xprecharge_held1 pre_n_held ml_held1 vdd ml_precharge
xprecharge_held2 pre_n_held ml_held2 vdd ml_precharge
xprecharge_held3 pre_n_held ml_held3 vdd ml_precharge
rprecharge_equalised vss precharge_equalised_a 200
xprecharge_equalised precharge_equalised_a vss vss vdd vdd pre_n_equalised sky130_fd_sc_hd__buf_2
xprecharge_equalised0 pre_n_equalised ml_equalised0 vdd ml_precharge
xprecharge_equalised1 pre_n_equalised ml_equalised1 vdd ml_precharge
xprecharge_equalised2 pre_n_equalised ml_equalised2 vdd ml_precharge
xprecharge_equalised3 pre_n_equalised ml_equalised3 vdd ml_precharge
rprecharge_floating vss precharge_floating_a 200
xprecharge_floating precharge_floating_a vss vss vdd vdd pre_n_floating sky130_fd_sc_hd__buf_2
xprecharge_floating0 pre_n_floating ml_floating0 vdd ml_precharge
xprecharge_floating1 pre_n_floating ml_floating1 vdd ml_precharge
xprecharge_floating2 pre_n_floating ml_floating2 vdd ml_precharge
xprecharge_floating3 pre_n_floating ml_floating3 vdd ml_precharge

* held apart at half supply through 500 ohm each from a stiff source, as the specification states
vmid mid 0 {vdd/2}
rbl_held0 mid bl_held0 500
rbln_held0 mid bln_held0 500
rbl_held1 mid bl_held1 500
rbln_held1 mid bln_held1 500
rbl_held2 mid bl_held2 500
rbln_held2 mid bln_held2 500
rbl_held3 mid bl_held3 500
rbln_held3 mid bln_held3 500

* equalised by the macro's own bl_eqwd and bl_bias, wen low
rwen vss wen_a 200
xwen wen_a vss vss vdd vdd wen sky130_fd_sc_hd__buf_2
rwdata vss wdata_a 200
xwdata wdata_a vss vss vdd vdd wdata sky130_fd_sc_hd__buf_2
xbias vmid_equalised vdd vss bl_bias
xwrite0 wen wdata bl_equalised0 bln_equalised0 vmid_equalised vdd vss bl_eqwd
xwrite1 wen wdata bl_equalised1 bln_equalised1 vmid_equalised vdd vss bl_eqwd
xwrite2 wen wdata bl_equalised2 bln_equalised2 vmid_equalised vdd vss bl_eqwd
xwrite3 wen wdata bl_equalised3 bln_equalised3 vmid_equalised vdd vss bl_eqwd

* floating from half supply, released at time zero, on the rest of the column: three more extracted tiles
* with their words off (11.9 fF on bl and 10.9 fF on bln each at ss and 105 C), the replica cell (0.7 fF)
* and 2 fF of wire across the replica row
cother_bl0 bl_floating0 vss 38.4f
cother_bln0 bln_floating0 vss 35.4f
cother_bl1 bl_floating1 vss 38.4f
cother_bln1 bln_floating1 vss 35.4f
cother_bl2 bl_floating2 vss 38.4f
cother_bln2 bln_floating2 vss 35.4f
cother_bl3 bl_floating3 vss 38.4f
cother_bln3 bln_floating3 vss 35.4f
.ic v(bl_floating0)={vdd/2} v(bln_floating0)={vdd/2} v(bl_floating1)={vdd/2} v(bln_floating1)={vdd/2} v(bl_floating2)={vdd/2} v(bln_floating2)={vdd/2} v(bl_floating3)={vdd/2} v(bln_floating3)={vdd/2}

xheld vdd vss wl_held wl_held1 wl_held2 wl_held3 bl_held0 bln_held0 bl_held1 bln_held1 bl_held2 bln_held2 bl_held3 bln_held3
+ sl_held0 sln_held0 sl_held1 sln_held1 sl_held2 sln_held2 sl_held3 sln_held3 ml_held0 ml_held1 ml_held2 ml_held3 rhcam_tile
xequalised vdd vss wl_equalised wl_equalised1 wl_equalised2 wl_equalised3 bl_equalised0 bln_equalised0 bl_equalised1 bln_equalised1 bl_equalised2 bln_equalised2 bl_equalised3 bln_equalised3
+ sl_equalised0 sln_equalised0 sl_equalised1 sln_equalised1 sl_equalised2 sln_equalised2 sl_equalised3 sln_equalised3 ml_equalised0 ml_equalised1 ml_equalised2 ml_equalised3 rhcam_tile
xfloating vdd vss wl_floating wl_floating1 wl_floating2 wl_floating3 bl_floating0 bln_floating0 bl_floating1 bln_floating1 bl_floating2 bln_floating2 bl_floating3 bln_floating3
+ sl_floating0 sln_floating0 sl_floating1 sln_floating1 sl_floating2 sln_floating2 sl_floating3 sln_floating3 ml_floating0 ml_floating1 ml_floating2 ml_floating3 rhcam_tile

* Strike shapes, 50 ps triangles of unit height. The held and equalised bitlines have settled 2.3 ns after the
* word line rises, and the floating ones are struck 0.4 ns after it, while the cells are still pulling them apart.
vshape shape 0 pwl(0 0 2.5n 0 2.525n 1 2.55n 0)
vshape_floating shape_floating 0 pwl(0 0 600p 0 625p 1 650p 0)

* one transconductor per storage node of cell w0b0 in each tile, pushing it away from its value
* a gain of 40 uA/V gives 1 fC
gd_held xheld.xw0b0.d 0 shape 0 0
gdn_held 0 xheld.xw0b0.dn shape 0 0
gd1_held xheld.xw0b0.d1 0 shape 0 0
gdn1_held 0 xheld.xw0b0.dn1 shape 0 0
gd_equalised xequalised.xw0b0.d 0 shape 0 0
gdn_equalised 0 xequalised.xw0b0.dn shape 0 0
gd1_equalised xequalised.xw0b0.d1 0 shape 0 0
gdn1_equalised 0 xequalised.xw0b0.dn1 shape 0 0
gd_floating xfloating.xw0b0.d 0 shape_floating 0 0
gdn_floating 0 xfloating.xw0b0.dn shape_floating 0 0
gd1_floating xfloating.xw0b0.d1 0 shape_floating 0 0
gdn1_floating 0 xfloating.xw0b0.dn1 shape_floating 0 0

* every cell starts with d high
.ic v(xheld.xw0b0.d)={vdd} v(xheld.xw0b0.dn)=0 v(xheld.xw0b0.d1)={vdd} v(xheld.xw0b0.dn1)=0
.ic v(xheld.xw0b1.d)={vdd} v(xheld.xw0b1.dn)=0 v(xheld.xw0b1.d1)={vdd} v(xheld.xw0b1.dn1)=0
.ic v(xheld.xw0b2.d)={vdd} v(xheld.xw0b2.dn)=0 v(xheld.xw0b2.d1)={vdd} v(xheld.xw0b2.dn1)=0
.ic v(xheld.xw0b3.d)={vdd} v(xheld.xw0b3.dn)=0 v(xheld.xw0b3.d1)={vdd} v(xheld.xw0b3.dn1)=0
.ic v(xheld.xw1b0.d)={vdd} v(xheld.xw1b0.dn)=0 v(xheld.xw1b0.d1)={vdd} v(xheld.xw1b0.dn1)=0
.ic v(xheld.xw1b1.d)={vdd} v(xheld.xw1b1.dn)=0 v(xheld.xw1b1.d1)={vdd} v(xheld.xw1b1.dn1)=0
.ic v(xheld.xw1b2.d)={vdd} v(xheld.xw1b2.dn)=0 v(xheld.xw1b2.d1)={vdd} v(xheld.xw1b2.dn1)=0
.ic v(xheld.xw1b3.d)={vdd} v(xheld.xw1b3.dn)=0 v(xheld.xw1b3.d1)={vdd} v(xheld.xw1b3.dn1)=0
.ic v(xheld.xw2b0.d)={vdd} v(xheld.xw2b0.dn)=0 v(xheld.xw2b0.d1)={vdd} v(xheld.xw2b0.dn1)=0
.ic v(xheld.xw2b1.d)={vdd} v(xheld.xw2b1.dn)=0 v(xheld.xw2b1.d1)={vdd} v(xheld.xw2b1.dn1)=0
.ic v(xheld.xw2b2.d)={vdd} v(xheld.xw2b2.dn)=0 v(xheld.xw2b2.d1)={vdd} v(xheld.xw2b2.dn1)=0
.ic v(xheld.xw2b3.d)={vdd} v(xheld.xw2b3.dn)=0 v(xheld.xw2b3.d1)={vdd} v(xheld.xw2b3.dn1)=0
.ic v(xheld.xw3b0.d)={vdd} v(xheld.xw3b0.dn)=0 v(xheld.xw3b0.d1)={vdd} v(xheld.xw3b0.dn1)=0
.ic v(xheld.xw3b1.d)={vdd} v(xheld.xw3b1.dn)=0 v(xheld.xw3b1.d1)={vdd} v(xheld.xw3b1.dn1)=0
.ic v(xheld.xw3b2.d)={vdd} v(xheld.xw3b2.dn)=0 v(xheld.xw3b2.d1)={vdd} v(xheld.xw3b2.dn1)=0
.ic v(xheld.xw3b3.d)={vdd} v(xheld.xw3b3.dn)=0 v(xheld.xw3b3.d1)={vdd} v(xheld.xw3b3.dn1)=0
.ic v(xequalised.xw0b0.d)={vdd} v(xequalised.xw0b0.dn)=0 v(xequalised.xw0b0.d1)={vdd} v(xequalised.xw0b0.dn1)=0
.ic v(xequalised.xw0b1.d)={vdd} v(xequalised.xw0b1.dn)=0 v(xequalised.xw0b1.d1)={vdd} v(xequalised.xw0b1.dn1)=0
.ic v(xequalised.xw0b2.d)={vdd} v(xequalised.xw0b2.dn)=0 v(xequalised.xw0b2.d1)={vdd} v(xequalised.xw0b2.dn1)=0
.ic v(xequalised.xw0b3.d)={vdd} v(xequalised.xw0b3.dn)=0 v(xequalised.xw0b3.d1)={vdd} v(xequalised.xw0b3.dn1)=0
.ic v(xequalised.xw1b0.d)={vdd} v(xequalised.xw1b0.dn)=0 v(xequalised.xw1b0.d1)={vdd} v(xequalised.xw1b0.dn1)=0
.ic v(xequalised.xw1b1.d)={vdd} v(xequalised.xw1b1.dn)=0 v(xequalised.xw1b1.d1)={vdd} v(xequalised.xw1b1.dn1)=0
.ic v(xequalised.xw1b2.d)={vdd} v(xequalised.xw1b2.dn)=0 v(xequalised.xw1b2.d1)={vdd} v(xequalised.xw1b2.dn1)=0
.ic v(xequalised.xw1b3.d)={vdd} v(xequalised.xw1b3.dn)=0 v(xequalised.xw1b3.d1)={vdd} v(xequalised.xw1b3.dn1)=0
.ic v(xequalised.xw2b0.d)={vdd} v(xequalised.xw2b0.dn)=0 v(xequalised.xw2b0.d1)={vdd} v(xequalised.xw2b0.dn1)=0
.ic v(xequalised.xw2b1.d)={vdd} v(xequalised.xw2b1.dn)=0 v(xequalised.xw2b1.d1)={vdd} v(xequalised.xw2b1.dn1)=0
.ic v(xequalised.xw2b2.d)={vdd} v(xequalised.xw2b2.dn)=0 v(xequalised.xw2b2.d1)={vdd} v(xequalised.xw2b2.dn1)=0
.ic v(xequalised.xw2b3.d)={vdd} v(xequalised.xw2b3.dn)=0 v(xequalised.xw2b3.d1)={vdd} v(xequalised.xw2b3.dn1)=0
.ic v(xequalised.xw3b0.d)={vdd} v(xequalised.xw3b0.dn)=0 v(xequalised.xw3b0.d1)={vdd} v(xequalised.xw3b0.dn1)=0
.ic v(xequalised.xw3b1.d)={vdd} v(xequalised.xw3b1.dn)=0 v(xequalised.xw3b1.d1)={vdd} v(xequalised.xw3b1.dn1)=0
.ic v(xequalised.xw3b2.d)={vdd} v(xequalised.xw3b2.dn)=0 v(xequalised.xw3b2.d1)={vdd} v(xequalised.xw3b2.dn1)=0
.ic v(xequalised.xw3b3.d)={vdd} v(xequalised.xw3b3.dn)=0 v(xequalised.xw3b3.d1)={vdd} v(xequalised.xw3b3.dn1)=0
.ic v(xfloating.xw0b0.d)={vdd} v(xfloating.xw0b0.dn)=0 v(xfloating.xw0b0.d1)={vdd} v(xfloating.xw0b0.dn1)=0
.ic v(xfloating.xw0b1.d)={vdd} v(xfloating.xw0b1.dn)=0 v(xfloating.xw0b1.d1)={vdd} v(xfloating.xw0b1.dn1)=0
.ic v(xfloating.xw0b2.d)={vdd} v(xfloating.xw0b2.dn)=0 v(xfloating.xw0b2.d1)={vdd} v(xfloating.xw0b2.dn1)=0
.ic v(xfloating.xw0b3.d)={vdd} v(xfloating.xw0b3.dn)=0 v(xfloating.xw0b3.d1)={vdd} v(xfloating.xw0b3.dn1)=0
.ic v(xfloating.xw1b0.d)={vdd} v(xfloating.xw1b0.dn)=0 v(xfloating.xw1b0.d1)={vdd} v(xfloating.xw1b0.dn1)=0
.ic v(xfloating.xw1b1.d)={vdd} v(xfloating.xw1b1.dn)=0 v(xfloating.xw1b1.d1)={vdd} v(xfloating.xw1b1.dn1)=0
.ic v(xfloating.xw1b2.d)={vdd} v(xfloating.xw1b2.dn)=0 v(xfloating.xw1b2.d1)={vdd} v(xfloating.xw1b2.dn1)=0
.ic v(xfloating.xw1b3.d)={vdd} v(xfloating.xw1b3.dn)=0 v(xfloating.xw1b3.d1)={vdd} v(xfloating.xw1b3.dn1)=0
.ic v(xfloating.xw2b0.d)={vdd} v(xfloating.xw2b0.dn)=0 v(xfloating.xw2b0.d1)={vdd} v(xfloating.xw2b0.dn1)=0
.ic v(xfloating.xw2b1.d)={vdd} v(xfloating.xw2b1.dn)=0 v(xfloating.xw2b1.d1)={vdd} v(xfloating.xw2b1.dn1)=0
.ic v(xfloating.xw2b2.d)={vdd} v(xfloating.xw2b2.dn)=0 v(xfloating.xw2b2.d1)={vdd} v(xfloating.xw2b2.dn1)=0
.ic v(xfloating.xw2b3.d)={vdd} v(xfloating.xw2b3.dn)=0 v(xfloating.xw2b3.d1)={vdd} v(xfloating.xw2b3.dn1)=0
.ic v(xfloating.xw3b0.d)={vdd} v(xfloating.xw3b0.dn)=0 v(xfloating.xw3b0.d1)={vdd} v(xfloating.xw3b0.dn1)=0
.ic v(xfloating.xw3b1.d)={vdd} v(xfloating.xw3b1.dn)=0 v(xfloating.xw3b1.d1)={vdd} v(xfloating.xw3b1.dn1)=0
.ic v(xfloating.xw3b2.d)={vdd} v(xfloating.xw3b2.dn)=0 v(xfloating.xw3b2.d1)={vdd} v(xfloating.xw3b2.dn1)=0
.ic v(xfloating.xw3b3.d)={vdd} v(xfloating.xw3b3.dn)=0 v(xfloating.xw3b3.d1)={vdd} v(xfloating.xw3b3.dn1)=0

.control
save xheld.xw0b0.d xheld.xw0b0.dn xheld.xw0b0.d1 xheld.xw0b0.dn1
save xheld.xw0b1.d xheld.xw0b1.dn xheld.xw0b1.d1 xheld.xw0b1.dn1
save xheld.xw0b2.d xheld.xw0b2.dn xheld.xw0b2.d1 xheld.xw0b2.dn1
save xheld.xw0b3.d xheld.xw0b3.dn xheld.xw0b3.d1 xheld.xw0b3.dn1
save xequalised.xw0b0.d xequalised.xw0b0.dn xequalised.xw0b0.d1 xequalised.xw0b0.dn1
save xequalised.xw0b1.d xequalised.xw0b1.dn xequalised.xw0b1.d1 xequalised.xw0b1.dn1
save xequalised.xw0b2.d xequalised.xw0b2.dn xequalised.xw0b2.d1 xequalised.xw0b2.dn1
save xequalised.xw0b3.d xequalised.xw0b3.dn xequalised.xw0b3.d1 xequalised.xw0b3.dn1
save xfloating.xw0b0.d xfloating.xw0b0.dn xfloating.xw0b0.d1 xfloating.xw0b0.dn1
save xfloating.xw0b1.d xfloating.xw0b1.dn xfloating.xw0b1.d1 xfloating.xw0b1.dn1
save xfloating.xw0b2.d xfloating.xw0b2.dn xfloating.xw0b2.d1 xfloating.xw0b2.dn1
save xfloating.xw0b3.d xfloating.xw0b3.dn xfloating.xw0b3.d1 xfloating.xw0b3.dn1
save vdd bl_held0 bln_held0 wl_held bl_equalised0 bln_equalised0 wl_equalised bl_floating0 bln_floating0 wl_floating vmid_equalised

let gain_per_fc = 4e-5
let ceiling_fc = 2560
alter @gd_held[gain] = 0
alter @gdn_held[gain] = 0
alter @gd1_held[gain] = 0
alter @gdn1_held[gain] = 0
alter @gd_equalised[gain] = 0
alter @gdn_equalised[gain] = 0
alter @gd1_equalised[gain] = 0
alter @gdn1_equalised[gain] = 0
alter @gd_floating[gain] = 0
alter @gdn_floating[gain] = 0
alter @gd1_floating[gain] = 0
alter @gdn1_floating[gain] = 0

* the holds without a strike for 20 ns, where a cell that a hold upsets by itself is found
tran 20p 20n 0 200p
let last = length(time) - 1
let before = floor(mean(time lt 2.5n)*length(time) + 0.5) - 1
let before_floating = floor(mean(time lt 600p)*length(time) + 0.5) - 1
let quarter = v(vdd)[last]/4
let bl_held_v = v(bl_held0)[before]
let bln_held_v = v(bln_held0)[before]
let wordline_held_v = v(wl_held)[before]
let high_node_held_v = v(xheld.xw0b0.d)[before]
let low_node_held_v = v(xheld.xw0b0.dn)[before]
let separation_held = v(xheld.xw0b0.d)[before] - v(xheld.xw0b0.dn)[before]
let separation_copy_held = v(xheld.xw0b0.d1)[before] - v(xheld.xw0b0.dn1)[before]
let kept_held = (v(xheld.xw0b0.d)[last] - v(xheld.xw0b0.dn)[last] gt quarter) & (v(xheld.xw0b0.d1)[last] - v(xheld.xw0b0.dn1)[last] gt quarter) & (v(xheld.xw0b1.d)[last] - v(xheld.xw0b1.dn)[last] gt quarter) & (v(xheld.xw0b1.d1)[last] - v(xheld.xw0b1.dn1)[last] gt quarter)
let kept_held = kept_held & (v(xheld.xw0b2.d)[last] - v(xheld.xw0b2.dn)[last] gt quarter) & (v(xheld.xw0b2.d1)[last] - v(xheld.xw0b2.dn1)[last] gt quarter) & (v(xheld.xw0b3.d)[last] - v(xheld.xw0b3.dn)[last] gt quarter) & (v(xheld.xw0b3.d1)[last] - v(xheld.xw0b3.dn1)[last] gt quarter)
let bl_equalised_v = v(bl_equalised0)[before]
let bln_equalised_v = v(bln_equalised0)[before]
let wordline_equalised_v = v(wl_equalised)[before]
let high_node_equalised_v = v(xequalised.xw0b0.d)[before]
let low_node_equalised_v = v(xequalised.xw0b0.dn)[before]
let separation_equalised = v(xequalised.xw0b0.d)[before] - v(xequalised.xw0b0.dn)[before]
let separation_copy_equalised = v(xequalised.xw0b0.d1)[before] - v(xequalised.xw0b0.dn1)[before]
let kept_equalised = (v(xequalised.xw0b0.d)[last] - v(xequalised.xw0b0.dn)[last] gt quarter) & (v(xequalised.xw0b0.d1)[last] - v(xequalised.xw0b0.dn1)[last] gt quarter) & (v(xequalised.xw0b1.d)[last] - v(xequalised.xw0b1.dn)[last] gt quarter) & (v(xequalised.xw0b1.d1)[last] - v(xequalised.xw0b1.dn1)[last] gt quarter)
let kept_equalised = kept_equalised & (v(xequalised.xw0b2.d)[last] - v(xequalised.xw0b2.dn)[last] gt quarter) & (v(xequalised.xw0b2.d1)[last] - v(xequalised.xw0b2.dn1)[last] gt quarter) & (v(xequalised.xw0b3.d)[last] - v(xequalised.xw0b3.dn)[last] gt quarter) & (v(xequalised.xw0b3.d1)[last] - v(xequalised.xw0b3.dn1)[last] gt quarter)
let bl_floating_v = v(bl_floating0)[before_floating]
let bln_floating_v = v(bln_floating0)[before_floating]
let wordline_floating_v = v(wl_floating)[before_floating]
let high_node_floating_v = v(xfloating.xw0b0.d)[before_floating]
let low_node_floating_v = v(xfloating.xw0b0.dn)[before_floating]
let separation_floating = v(xfloating.xw0b0.d)[before_floating] - v(xfloating.xw0b0.dn)[before_floating]
let separation_copy_floating = v(xfloating.xw0b0.d1)[before_floating] - v(xfloating.xw0b0.dn1)[before_floating]
let kept_floating = (v(xfloating.xw0b0.d)[last] - v(xfloating.xw0b0.dn)[last] gt quarter) & (v(xfloating.xw0b0.d1)[last] - v(xfloating.xw0b0.dn1)[last] gt quarter) & (v(xfloating.xw0b1.d)[last] - v(xfloating.xw0b1.dn)[last] gt quarter) & (v(xfloating.xw0b1.d1)[last] - v(xfloating.xw0b1.dn1)[last] gt quarter)
let kept_floating = kept_floating & (v(xfloating.xw0b2.d)[last] - v(xfloating.xw0b2.dn)[last] gt quarter) & (v(xfloating.xw0b2.d1)[last] - v(xfloating.xw0b2.dn1)[last] gt quarter) & (v(xfloating.xw0b3.d)[last] - v(xfloating.xw0b3.dn)[last] gt quarter) & (v(xfloating.xw0b3.d1)[last] - v(xfloating.xw0b3.dn1)[last] gt quarter)
let vmid_equalised_v = v(vmid_equalised)[before]
let kept = vector(3)
let kept[0] = kept_held
let kept[1] = kept_equalised
let kept[2] = kept_floating
let half_separation = vector(3)
let half_separation_copy = vector(3)
let half_separation[0] = separation_held/2
let half_separation_copy[0] = separation_copy_held/2
let half_separation[1] = separation_equalised/2
let half_separation_copy[1] = separation_copy_equalised/2
let half_separation[2] = separation_floating/2
let half_separation_copy[2] = separation_copy_floating/2
set holdplot = $curplot

* A hold that upsets a cell by itself has no critical charge above zero and is not searched. Elsewhere the
* first node is searched from its hold's start charge, doubling or halving until the cell upsets at one charge
* and keeps its data at half of it, then halving the ratio of the two until it is under the tolerance. Only the
* lowest node counts, so each later node is struck once at the largest charge that the lowest node so far
* survived, and searched downward from there only if that upsets it, first by the tolerance and then by halves.

* An upset is a cell whose separation at 8 ns is under half its value before the strike. At ss and -40 C a
* cell struck on d with 9 to 400 fC sits near 0.8 V for over 1.5 ns and recovers by 3.5 ns after the strike,
* so the run goes on for 5.5 ns after it.
setplot const
let kept = {$holdplot}.kept
let half_separation = {$holdplot}.half_separation
let half_separation_copy = {$holdplot}.half_separation_copy
compose start_fc values 640 10 640
compose order values 1 3 0 2
let ratio_tolerance = 1.1
let floor_fc = 1
let worst = kept*1e6
let worst_low = vector(3)*0
let worst_node = vector(3)*0 - 1
let probe = vector(12)*0
let transients = 0
let pass = 0
repeat 4
  let node = order[pass]
  let low_fc = vector(3)*0
  let high_fc = vector(3)*0
  if pass = 0
    let charge = start_fc
    let done = not(kept)
  else
    let charge = worst_low
    let done = not(kept) | (worst_low = 0)
  end
  let first = 1
  let active = vecmin(done) lt 1
  while active
    let gain = charge*gain_per_fc*not(done)
    let gain_d_held = gain[0]*(node = 0)
    let gain_dn_held = gain[0]*(node = 1)
    let gain_d1_held = gain[0]*(node = 2)
    let gain_dn1_held = gain[0]*(node = 3)
    let gain_d_equalised = gain[1]*(node = 0)
    let gain_dn_equalised = gain[1]*(node = 1)
    let gain_d1_equalised = gain[1]*(node = 2)
    let gain_dn1_equalised = gain[1]*(node = 3)
    let gain_d_floating = gain[2]*(node = 0)
    let gain_dn_floating = gain[2]*(node = 1)
    let gain_d1_floating = gain[2]*(node = 2)
    let gain_dn1_floating = gain[2]*(node = 3)
    alter @gd_held[gain] = $&gain_d_held
    alter @gdn_held[gain] = $&gain_dn_held
    alter @gd1_held[gain] = $&gain_d1_held
    alter @gdn1_held[gain] = $&gain_dn1_held
    alter @gd_equalised[gain] = $&gain_d_equalised
    alter @gdn_equalised[gain] = $&gain_dn_equalised
    alter @gd1_equalised[gain] = $&gain_d1_equalised
    alter @gdn1_equalised[gain] = $&gain_dn1_equalised
    alter @gd_floating[gain] = $&gain_d_floating
    alter @gdn_floating[gain] = $&gain_dn_floating
    alter @gd1_floating[gain] = $&gain_d1_floating
    alter @gdn1_floating[gain] = $&gain_dn1_floating
    * steps of 10 to 40 ps agree, while 80 ps kept the floating hold's cell through 1,810 fC at tt
    tran 5p 8n 0 40p
    let last = length(time) - 1
    let crossed = vector(3)*0
    let swing = vector(3)*0
    let crossed[0] = (v(xheld.xw0b0.d)[last] - v(xheld.xw0b0.dn)[last] lt half_separation[0]) | (v(xheld.xw0b0.d1)[last] - v(xheld.xw0b0.dn1)[last] lt half_separation_copy[0])
    let crossed[1] = (v(xequalised.xw0b0.d)[last] - v(xequalised.xw0b0.dn)[last] lt half_separation[1]) | (v(xequalised.xw0b0.d1)[last] - v(xequalised.xw0b0.dn1)[last] lt half_separation_copy[1])
    let crossed[2] = (v(xfloating.xw0b0.d)[last] - v(xfloating.xw0b0.dn)[last] lt half_separation[2]) | (v(xfloating.xw0b0.d1)[last] - v(xfloating.xw0b0.dn1)[last] lt half_separation_copy[2])
    let swing[0] = (node = 0)*(vecmax(v(xheld.xw0b0.d)) - vecmin(v(xheld.xw0b0.d))) + (node = 1)*(vecmax(v(xheld.xw0b0.dn)) - vecmin(v(xheld.xw0b0.dn)))
    let swing[0] = swing[0] + (node = 2)*(vecmax(v(xheld.xw0b0.d1)) - vecmin(v(xheld.xw0b0.d1))) + (node = 3)*(vecmax(v(xheld.xw0b0.dn1)) - vecmin(v(xheld.xw0b0.dn1)))
    let swing[1] = (node = 0)*(vecmax(v(xequalised.xw0b0.d)) - vecmin(v(xequalised.xw0b0.d))) + (node = 1)*(vecmax(v(xequalised.xw0b0.dn)) - vecmin(v(xequalised.xw0b0.dn)))
    let swing[1] = swing[1] + (node = 2)*(vecmax(v(xequalised.xw0b0.d1)) - vecmin(v(xequalised.xw0b0.d1))) + (node = 3)*(vecmax(v(xequalised.xw0b0.dn1)) - vecmin(v(xequalised.xw0b0.dn1)))
    let swing[2] = (node = 0)*(vecmax(v(xfloating.xw0b0.d)) - vecmin(v(xfloating.xw0b0.d))) + (node = 1)*(vecmax(v(xfloating.xw0b0.dn)) - vecmin(v(xfloating.xw0b0.dn)))
    let swing[2] = swing[2] + (node = 2)*(vecmax(v(xfloating.xw0b0.d1)) - vecmin(v(xfloating.xw0b0.d1))) + (node = 3)*(vecmax(v(xfloating.xw0b0.dn1)) - vecmin(v(xfloating.xw0b0.dn1)))
    set runplot = $curplot
    setplot const
    let upset = {$runplot}.crossed
    if first
      let probe[node] = {$runplot}.swing[0]
      let probe[4 + node] = {$runplot}.swing[1]
      let probe[8 + node] = {$runplot}.swing[2]
      let first = 0
    end
    destroy $runplot
    let transients = transients + 1
    let hold = 0
    repeat 3
      if done[hold] = 0
        if upset[hold]
          let high_fc[hold] = charge[hold]
        else
          let low_fc[hold] = charge[hold]
        end
        if high_fc[hold] = 0
          let charge[hold] = 2*charge[hold]
          if (pass gt 0) | (charge[hold] gt ceiling_fc)
            let done[hold] = 1
          end
        else
          if low_fc[hold] = 0
            if (pass gt 0) & (charge[hold] = worst_low[hold])
              let charge[hold] = charge[hold]/ratio_tolerance
            else
              let charge[hold] = charge[hold]/2
            end
            if charge[hold] lt floor_fc
              let done[hold] = 1
            end
          else
            let charge[hold] = sqrt(low_fc[hold]*high_fc[hold])
            if high_fc[hold] le 1.001*ratio_tolerance*low_fc[hold]
              let done[hold] = 1
            end
          end
        end
      end
      let hold = hold + 1
    end
    let active = vecmin(done) lt 1
  end
  let hold = 0
  repeat 3
    if kept[hold] & (high_fc[hold] gt 0) & (high_fc[hold] lt worst[hold])
      let worst[hold] = high_fc[hold]
      let worst_low[hold] = low_fc[hold]
      let worst_node[hold] = node
    end
    if kept[hold] & (pass = 0) & (high_fc[hold] = 0)
      let worst[hold] = ceiling_fc
      let worst_low[hold] = ceiling_fc
      let worst_node[hold] = node
    end
    let hold = hold + 1
  end
  let pass = pass + 1
end
setplot $holdplot

* no upset up to the ceiling on any node reads as the ceiling, a floor
let qcrit_fc = worst[0]
let qcrit_node = worst_node[0]
let upset_found = worst[0] lt ceiling_fc
let qcrit_equalised_fc = worst[1]
let qcrit_equalised_node = worst_node[1]
let upset_found_equalised = worst[1] lt ceiling_fc
let qcrit_floating_fc = worst[2]
let qcrit_floating_node = worst_node[2]
let upset_found_floating = worst[2] lt ceiling_fc
let probe_swing_d_v = probe[0]
let probe_swing_dn_v = probe[1]
let probe_swing_d1_v = probe[2]
let probe_swing_dn1_v = probe[3]
let probe_equalised_v = vecmin(probe[4,7])
let probe_floating_v = vecmin(probe[8,11])
echo "qcrit_fc = $&qcrit_fc"
echo "transients = $&transients"
echo "qcrit_node = $&qcrit_node"
echo "upset_found = $&upset_found"
echo "kept_held = $&kept_held"
echo "bl_held_v = $&bl_held_v"
echo "bln_held_v = $&bln_held_v"
echo "qcrit_equalised_fc = $&qcrit_equalised_fc"
echo "qcrit_equalised_node = $&qcrit_equalised_node"
echo "upset_found_equalised = $&upset_found_equalised"
echo "kept_equalised = $&kept_equalised"
echo "bl_equalised_v = $&bl_equalised_v"
echo "bln_equalised_v = $&bln_equalised_v"
echo "vmid_equalised_v = $&vmid_equalised_v"
echo "qcrit_floating_fc = $&qcrit_floating_fc"
echo "qcrit_floating_node = $&qcrit_floating_node"
echo "upset_found_floating = $&upset_found_floating"
echo "kept_floating = $&kept_floating"
echo "bl_floating_v = $&bl_floating_v"
echo "bln_floating_v = $&bln_floating_v"
echo "wordline_held_v = $&wordline_held_v"
echo "high_node_held_v = $&high_node_held_v"
echo "low_node_held_v = $&low_node_held_v"
echo "wordline_equalised_v = $&wordline_equalised_v"
echo "high_node_equalised_v = $&high_node_equalised_v"
echo "low_node_equalised_v = $&low_node_equalised_v"
echo "wordline_floating_v = $&wordline_floating_v"
echo "high_node_floating_v = $&high_node_floating_v"
echo "low_node_floating_v = $&low_node_floating_v"
echo "probe_swing_d_v = $&probe_swing_d_v"
echo "probe_swing_dn_v = $&probe_swing_dn_v"
echo "probe_swing_d1_v = $&probe_swing_d1_v"
echo "probe_swing_dn1_v = $&probe_swing_dn1_v"
echo "probe_equalised_v = $&probe_equalised_v"
echo "probe_floating_v = $&probe_floating_v"
.endc
.end
