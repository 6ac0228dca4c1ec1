noise: estimate of an N cell's sampled noise and of its delivered current noise
* .noise runs on the Sparse solver, because KLU breaks it
.option sparse gmin=1e-15 rshunt=1e15 method=gear

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vlow low 0 0
vhigh high 0 {vdd}

* sampling: cell diode-connected around its cascode, switch closed
xsample xn_s nout_s high high low vdd 0 rq_ncell
iref vddh nout_s dc 31.25u ac 1
* output stage's junctions and wiring on nout
cnout nout_s 0 1p
* the output stage's n cascode, four 50/0.5 um devices with their bodies on xn
xcas_s1 nout_s vcas_s xn_s xn_s sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcas_s2 nout_s vcas_s xn_s xn_s sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcas_s3 nout_s vcas_s xn_s xn_s sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcas_s4 nout_s vcas_s xn_s xn_s sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
* noiseless stand-in for the booster, so the estimate leaves out its own noise
ecas_s vcas_s vcas_bias vrefn xn_s 1e3
vcas_bias vcas_bias 0 1.2
vrefn vrefn 0 0.30

* delivery: the same cell selected with its switch open, its gate held at the
* sampled voltage through 1 Tohm, whose corner with 2 pF lies below 0.1 Hz
xdeliver xn_d nout_d high low high vdd 0 rq_ncell
vhold hold 0 0.7
rhold hold xdeliver.gate 1e12
xcas_d1 nout_d vcas_d xn_d xn_d sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcas_d2 nout_d vcas_d xn_d xn_d sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcas_d3 nout_d vcas_d xn_d xn_d sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcas_d4 nout_d vcas_d xn_d xn_d sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
ecas_d vcas_d vcas_bias vrefn xn_d 1e3
vout out 0 dc {vddh/2} ac 1
vsense out nout_d 0
* noiseless transresistance of 1 V/A, so the output noise reads in A
hsense isense 0 vsense 1

.control
* gm/I of the memory device from a 1% step of the sampled current
dc iref 31.25u 31.5625u 0.3125u
let vg = v(xsample.gate)[0]
let gm_over_i = 0.01 / (v(xsample.gate)[1] - vg)
set held_gate = $&vg
set gain = $&gm_over_i
echo gm_over_i = $gain
echo held_gate_v = $held_gate

* noise on the hold node while the loop samples, over all of its band
noise v(xsample.gate) iref dec 20 1 10g
setplot noise2
let sampled_uv = 1e6 * onoise_total
let sampled_ppm = 1e6 * onoise_total * $gain
echo sampled_uv = $&sampled_uv
echo sampled_ppm = $&sampled_ppm

* delivered current with the gate held, from 1 kHz to 1 MHz
alter vhold dc = $held_gate
noise v(isense) vout dec 20 1k 1meg
setplot noise4
let delivered_na = 1e9 * onoise_total
let delivered_ppm = 1e6 * onoise_total / 31.25e-6
echo delivered_na = $&delivered_na
echo delivered_ppm = $&delivered_ppm
setplot noise3
* 20 points a decade from 1 kHz, so points 0 and 40 are 1 kHz and 100 kHz
let density_1k_pa = 1e12 * onoise_spectrum[0]
let density_100k_pa = 1e12 * onoise_spectrum[40]
echo density_1k_pa = $&density_1k_pa
echo density_100k_pa = $&density_100k_pa
.endc
.end
