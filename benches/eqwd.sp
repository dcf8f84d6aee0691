eqwd, bitline equaliser and write driver on a column of 17 cells

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* the block and the column on one supply, the drivers and the divider on their own
vsupply vdd 0 {vdd}
vdrive vdrv 0 {vdd}
vbias vddbias 0 {vdd}
vground vss 0 0

* write 1 then write 0, two 20 ns cycles each, word line in the low phase of the first
vwen wen_in 0 pwl(0 0 2n 0 2.1n {vdd} 31.9n {vdd} 32n 0 41.9n 0 42n {vdd} 71.9n {vdd} 72n 0)
vwdata wdata_in 0 pwl(0 0 2n 0 2.1n {vdd} 41.9n {vdd} 42n 0)
vwl wl_in 0 pwl(0 0 11.9n 0 12n {vdd} 21.9n {vdd} 22n 0 51.9n 0 52n {vdd} 61.9n {vdd} 62n 0)
rwen wen_in wen_a 200
rwdata wdata_in wdata_a 200
rwl wl_in wl_a 200
xbufwen wen_a vss vss vdrv vdrv wen sky130_fd_sc_hd__buf_2
xbufwdata wdata_a vss vss vdrv vdrv wdata sky130_fd_sc_hd__buf_2
xbufwl wl_a vss vss vdrv vdrv wl sky130_fd_sc_hd__buf_2

xbias vmid vddbias vss bl_bias
xdut wen wdata bl bln vmid vdd vss bl_eqwd

* column of 17 cells, only xc0 selected, search lines low
xc0 wl bl bln vss vss ml vdd vss rhcam_cell
xc1 vss bl bln vss vss ml vdd vss rhcam_cell
xc2 vss bl bln vss vss ml vdd vss rhcam_cell
xc3 vss bl bln vss vss ml vdd vss rhcam_cell
xc4 vss bl bln vss vss ml vdd vss rhcam_cell
xc5 vss bl bln vss vss ml vdd vss rhcam_cell
xc6 vss bl bln vss vss ml vdd vss rhcam_cell
xc7 vss bl bln vss vss ml vdd vss rhcam_cell
xc8 vss bl bln vss vss ml vdd vss rhcam_cell
xc9 vss bl bln vss vss ml vdd vss rhcam_cell
xc10 vss bl bln vss vss ml vdd vss rhcam_cell
xc11 vss bl bln vss vss ml vdd vss rhcam_cell
xc12 vss bl bln vss vss ml vdd vss rhcam_cell
xc13 vss bl bln vss vss ml vdd vss rhcam_cell
xc14 vss bl bln vss vss ml vdd vss rhcam_cell
xc15 vss bl bln vss vss ml vdd vss rhcam_cell
xc16 vss bl bln vss vss ml vdd vss rhcam_cell
rml vdd ml 1k

* wire estimate, 85 um of bitline at 0.15 fF/um
cbl bl vss 12.8f
cbln bln vss 12.8f
* estimate of the rest of the word line, 15 cells at 5.2 fF of access gates and 96 um of wire
cwl wl vss 92f

* xc0 starts at 0, the others alternate
.ic v(xc0.d)=0 v(xc0.dn)={vdd} v(xc0.d1)=0 v(xc0.dn1)={vdd}
.ic v(xc1.d)={vdd} v(xc1.dn)=0 v(xc1.d1)={vdd} v(xc1.dn1)=0
.ic v(xc2.d)=0 v(xc2.dn)={vdd} v(xc2.d1)=0 v(xc2.dn1)={vdd}
.ic v(xc3.d)={vdd} v(xc3.dn)=0 v(xc3.d1)={vdd} v(xc3.dn1)=0
.ic v(xc4.d)=0 v(xc4.dn)={vdd} v(xc4.d1)=0 v(xc4.dn1)={vdd}
.ic v(xc5.d)={vdd} v(xc5.dn)=0 v(xc5.d1)={vdd} v(xc5.dn1)=0
.ic v(xc6.d)=0 v(xc6.dn)={vdd} v(xc6.d1)=0 v(xc6.dn1)={vdd}
.ic v(xc7.d)={vdd} v(xc7.dn)=0 v(xc7.d1)={vdd} v(xc7.dn1)=0
.ic v(xc8.d)=0 v(xc8.dn)={vdd} v(xc8.d1)=0 v(xc8.dn1)={vdd}
.ic v(xc9.d)={vdd} v(xc9.dn)=0 v(xc9.d1)={vdd} v(xc9.dn1)=0
.ic v(xc10.d)=0 v(xc10.dn)={vdd} v(xc10.d1)=0 v(xc10.dn1)={vdd}
.ic v(xc11.d)={vdd} v(xc11.dn)=0 v(xc11.d1)={vdd} v(xc11.dn1)=0
.ic v(xc12.d)=0 v(xc12.dn)={vdd} v(xc12.d1)=0 v(xc12.dn1)={vdd}
.ic v(xc13.d)={vdd} v(xc13.dn)=0 v(xc13.d1)={vdd} v(xc13.dn1)=0
.ic v(xc14.d)=0 v(xc14.dn)={vdd} v(xc14.d1)=0 v(xc14.dn1)={vdd}
.ic v(xc15.d)={vdd} v(xc15.dn)=0 v(xc15.d1)={vdd} v(xc15.dn1)=0
.ic v(xc16.d)=0 v(xc16.dn)={vdd} v(xc16.d1)=0 v(xc16.dn1)={vdd}

.control
save vdd bl bln vmid wen vsupply#branch vbias#branch xdut.equal xdut.drive
save xc0.d xc0.dn xc0.d1 xc0.dn1 xc1.d xc1.dn xc16.d xc16.dn
tran 50p 80n

let supply_ma = -vsupply#branch*1e3
meas tran peak_rise max supply_ma from=1.5n to=5n
meas tran peak_fall max supply_ma from=31.5n to=35n
meas tran peak_rise0 max supply_ma from=41.5n to=45n
meas tran peak_fall0 max supply_ma from=71.5n to=75n
let peak_supply_ma = vecmax(peak_rise) + 0
if peak_fall gt peak_supply_ma
  let peak_supply_ma = peak_fall
end
if peak_rise0 gt peak_supply_ma
  let peak_supply_ma = peak_rise0
end
if peak_fall0 gt peak_supply_ma
  let peak_supply_ma = peak_fall0
end

* bitline levels while driven, with the word line high, and once equalised
meas tran bl_write1_v find v(bl) at=21n
meas tran bln_write1_v find v(bln) at=21n
meas tran bl_write0_v find v(bl) at=61n
meas tran bln_write0_v find v(bln) at=61n
meas tran bl_equal_v find v(bl) at=40n
meas tran bln_equal_v find v(bln) at=40n
meas tran vmid_v find v(vmid) at=40n
meas tran bias_current avg vbias#branch from=76n to=80n
let bias_ua = -bias_current*1e6

* gap between the equaliser turning off and the drivers turning on, and back
let half = vecmax(v(vdd))/2
meas tran equal_off when v(xdut.equal)=half fall=1
meas tran drive_on when v(xdut.drive)=half rise=1
meas tran drive_off when v(xdut.drive)=half fall=1
meas tran equal_on when v(xdut.equal)=half rise=1
let gap_on_ps = (drive_on - equal_off)*1e12
let gap_off_ps = (equal_on - drive_off)*1e12

* write result, every node of the written cell and two neighbours
meas tran d_after1 find v(xc0.d) at=40n
meas tran dn_after1 find v(xc0.dn) at=40n
meas tran d1_after1 find v(xc0.d1) at=40n
meas tran dn1_after1 find v(xc0.dn1) at=40n
meas tran d_after0 find v(xc0.d) at=80n
meas tran dn_after0 find v(xc0.dn) at=80n
meas tran d1_after0 find v(xc0.d1) at=80n
meas tran dn1_after0 find v(xc0.dn1) at=80n
meas tran n1_d find v(xc1.d) at=80n
meas tran n1_dn find v(xc1.dn) at=80n
meas tran n16_d find v(xc16.d) at=80n
meas tran n16_dn find v(xc16.dn) at=80n
let write_errors = (d_after1 lt half) + (dn_after1 gt half) + (d1_after1 lt half) + (dn1_after1 gt half)
let write_errors = write_errors + (d_after0 gt half) + (dn_after0 lt half) + (d1_after0 gt half) + (dn1_after0 lt half)
let write_errors = write_errors + (n1_d lt half) + (n1_dn gt half) + (n16_d gt half) + (n16_dn lt half)

echo "peak_supply_ma = $&peak_supply_ma"
echo "bias_ua = $&bias_ua"
echo "write_errors = $&write_errors"
echo "gap_on_ps = $&gap_on_ps"
echo "gap_off_ps = $&gap_off_ps"
.endc
.end
