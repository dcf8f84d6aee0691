sense latch input-referred noise, an estimate from .noise of the input pair while it integrates

* ngspice has no periodic noise analysis. While sae is high and before the outputs part, the latch's input pair
* and tail integrate the input difference onto its inner nodes. The pair and tail are drawn here at the latch's
* sizes, with their drains held near vdd by noiseless loads, and the input-referred density is integrated up to
* the inverse of twice an integration time of 100 ps.

vsupply vdd 0 {vdd}
vground vss 0 0
vstrobe sae 0 {vdd}
vml ml 0 dc {12/19*vdd} ac 1
vvref vref 0 dc {12/19*vdd}

* tail 4/0.15 and input pair 3/0.3, as in sense_latch
xtail tail sae vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleft left ml tail vss sky130_fd_pr__nfet_01v8 l=0.3 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xright right vref tail vss sky130_fd_pr__nfet_01v8 l=0.3 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
rleft vdd left 1k noisy=0
rright vdd right 1k noisy=0

.control
op
let pair_current_ua = 1e6 * (v(vdd) - v(left)) / 1000
echo "pair_current_ua = $&pair_current_ua"
noise v(left, right) vml dec 20 1k 5g
setplot noise2
let noise_uv = 1e6 * inoise_total
echo "input_noise_uv = $&noise_uv"
.endc
.end
