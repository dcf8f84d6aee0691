cellyield, write and hold of one cell with its bitline and word-line drivers

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* three writes of two 20 ns cycles, 1 then 0 then 1, word line in the low phase of the first
vwen wen_in 0 pwl(0 0 2n 0 2.1n {vdd} 31.9n {vdd} 32n 0 41.9n 0 42n {vdd} 71.9n {vdd} 72n 0 81.9n 0 82n {vdd} 111.9n {vdd} 112n 0)
vwdata wdata_in 0 pwl(0 0 2n 0 2.1n {vdd} 41.9n {vdd} 42n 0 81.9n 0 82n {vdd})
vwl wl_in 0 pwl(0 0 11.9n 0 12n {vdd} 21.9n {vdd} 22n 0 51.9n 0 52n {vdd} 61.9n {vdd} 62n 0 91.9n 0 92n {vdd} 101.9n {vdd} 102n 0)
rwen wen_in wen_a 200
rwdata wdata_in wdata_a 200
rwl wl_in wl_a 200
xbufwen wen_a vss vss vdd vdd wen sky130_fd_sc_hd__buf_2
xbufwdata wdata_a vss vss vdd vdd wdata sky130_fd_sc_hd__buf_2
xbufwl wl_a vss vss vdd vdd wl sky130_fd_sc_hd__buf_2

xbias vmid vdd vss bl_bias
xdrive wen wdata bl bln vmid vdd vss bl_eqwd
x1 wl bl bln vss vss ml vdd vss rhcam_cell
rml vdd ml 1k

* estimate of the rest of the column, 16 cells at 0.7 fF of access junctions and 85 um of wire
cbl bl vss 24f
cbln bln vss 24f
* estimate of the rest of the word line, 15 cells at 5.2 fF of access gates and 96 um of wire
cwl wl vss 92f

.ic v(x1.d)=0 v(x1.dn)={vdd} v(x1.d1)=0 v(x1.dn1)={vdd}

.control
save vdd x1.d x1.dn x1.d1 x1.dn1
tran 0.2n 122n

* after each write with the word line still high, and after each hold
compose check_times values 21.5n 41.5n 61.5n 81.5n 101.5n 121.5n
compose check_values values 1 1 0 0 1 1
let half = vecmax(v(vdd))/2
let wrong = 0
let index = 0
repeat 6
  let at_time = check_times[index]
  let high = check_values[index]
  meas tran check_d find v(x1.d) at=$&at_time
  meas tran check_dn find v(x1.dn) at=$&at_time
  meas tran check_d1 find v(x1.d1) at=$&at_time
  meas tran check_dn1 find v(x1.dn1) at=$&at_time
  let stored_high = (check_d gt half) & (check_d1 gt half) & (check_dn lt half) & (check_dn1 lt half)
  let stored_low = (check_d lt half) & (check_d1 lt half) & (check_dn gt half) & (check_dn1 gt half)
  let right = (high & stored_high) | (not(high) & stored_low)
  let wrong = wrong + not(right)
  let index = index + 1
end
let failures = wrong gt 0
echo "failures = $&failures"
echo "wrong_checks = $&wrong"
.endc
.end
