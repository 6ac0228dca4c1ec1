droop_curve: held current of an N cell and a P cell against hold time
.option reltol=1e-5 gmin=1e-15 rshunt=1e15 method=gear
* gmin is lowered because the default 1e-12 S across each junction leaks
* picoamperes from a hold node, as much as the whole droop budget. rshunt
* then keeps the operating point defined.

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vlow low 0 0
vhigh high 0 {vdd}

* n array, cell 0 refreshed at 1 us and read at ten hold times
xarr xn sbus
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 smp8 smp9 smp10 smp11 smp12 smp13 smp14 smp15 smp16 smp17 smp18 smp19 smp20 smp21 smp22 smp23 smp24 smp25 smp26 smp27 smp28 smp29 smp30 smp31
+ smpb0 smpb1 smpb2 smpb3 smpb4 smpb5 smpb6 smpb7 smpb8 smpb9 smpb10 smpb11 smpb12 smpb13 smpb14 smpb15 smpb16 smpb17 smpb18 smpb19 smpb20 smpb21 smpb22 smpb23 smpb24 smpb25 smpb26 smpb27 smpb28 smpb29 smpb30 smpb31
+ vdd 0 rq_narray

vsel0 sel0_drive 0 pwl(0u 0 1u 0 1.002u {vdd} 3u {vdd} 3.002u 0
+ 25u 0 25.002u {vdd} 27u {vdd} 27.002u 0 50u 0 50.002u {vdd} 52u {vdd} 52.002u 0
+ 100u 0 100.002u {vdd} 102u {vdd} 102.002u 0 150u 0 150.002u {vdd} 152u {vdd} 152.002u 0
+ 200u 0 200.002u {vdd} 202u {vdd} 202.002u 0 250u 0 250.002u {vdd} 252u {vdd} 252.002u 0
+ 308u 0 308.002u {vdd} 310u {vdd} 310.002u 0 400u 0 400.002u {vdd} 402u {vdd} 402.002u 0
+ 500u 0 500.002u {vdd} 502u {vdd} 502.002u 0)
vsmp0 smp0_drive 0 pwl(0u 0 1u 0 1.002u {vdd} 1.5u {vdd} 1.502u 0)
vsmpb0 smpb0_drive 0 pwl(0u {vdd} 1u {vdd} 1.002u 0 1.5u 0 1.502u {vdd})
rsel0 sel0_drive sel0 1.2k
rsmp0 smp0_drive smp0 1.2k
rsmpb0 smpb0_drive smpb0 1.2k
rsel1 sel1 low 1.2k
rsmp1 smp1 low 1.2k
rsmpb1 smpb1 high 1.2k
rsel2 sel2 low 1.2k
rsmp2 smp2 low 1.2k
rsmpb2 smpb2 high 1.2k
rsel3 sel3 low 1.2k
rsmp3 smp3 low 1.2k
rsmpb3 smpb3 high 1.2k
rsel4 sel4 low 1.2k
rsmp4 smp4 low 1.2k
rsmpb4 smpb4 high 1.2k
rsel5 sel5 low 1.2k
rsmp5 smp5 low 1.2k
rsmpb5 smpb5 high 1.2k
rsel6 sel6 low 1.2k
rsmp6 smp6 low 1.2k
rsmpb6 smpb6 high 1.2k
rsel7 sel7 low 1.2k
rsmp7 smp7 low 1.2k
rsmpb7 smpb7 high 1.2k
rsel8 sel8 low 1.2k
rsmp8 smp8 low 1.2k
rsmpb8 smpb8 high 1.2k
rsel9 sel9 low 1.2k
rsmp9 smp9 low 1.2k
rsmpb9 smpb9 high 1.2k
rsel10 sel10 low 1.2k
rsmp10 smp10 low 1.2k
rsmpb10 smpb10 high 1.2k
rsel11 sel11 low 1.2k
rsmp11 smp11 low 1.2k
rsmpb11 smpb11 high 1.2k
rsel12 sel12 low 1.2k
rsmp12 smp12 low 1.2k
rsmpb12 smpb12 high 1.2k
rsel13 sel13 low 1.2k
rsmp13 smp13 low 1.2k
rsmpb13 smpb13 high 1.2k
rsel14 sel14 low 1.2k
rsmp14 smp14 low 1.2k
rsmpb14 smpb14 high 1.2k
rsel15 sel15 low 1.2k
rsmp15 smp15 low 1.2k
rsmpb15 smpb15 high 1.2k
rsel16 sel16 low 1.2k
rsmp16 smp16 low 1.2k
rsmpb16 smpb16 high 1.2k
rsel17 sel17 low 1.2k
rsmp17 smp17 low 1.2k
rsmpb17 smpb17 high 1.2k
rsel18 sel18 low 1.2k
rsmp18 smp18 low 1.2k
rsmpb18 smpb18 high 1.2k
rsel19 sel19 low 1.2k
rsmp19 smp19 low 1.2k
rsmpb19 smpb19 high 1.2k
rsel20 sel20 low 1.2k
rsmp20 smp20 low 1.2k
rsmpb20 smpb20 high 1.2k
rsel21 sel21 low 1.2k
rsmp21 smp21 low 1.2k
rsmpb21 smpb21 high 1.2k
rsel22 sel22 low 1.2k
rsmp22 smp22 low 1.2k
rsmpb22 smpb22 high 1.2k
rsel23 sel23 low 1.2k
rsmp23 smp23 low 1.2k
rsmpb23 smpb23 high 1.2k
rsel24 sel24 low 1.2k
rsmp24 smp24 low 1.2k
rsmpb24 smpb24 high 1.2k
rsel25 sel25 low 1.2k
rsmp25 smp25 low 1.2k
rsmpb25 smpb25 high 1.2k
rsel26 sel26 low 1.2k
rsmp26 smp26 low 1.2k
rsmpb26 smpb26 high 1.2k
rsel27 sel27 low 1.2k
rsmp27 smp27 low 1.2k
rsmpb27 smpb27 high 1.2k
rsel28 sel28 low 1.2k
rsmp28 smp28 low 1.2k
rsmpb28 smpb28 high 1.2k
rsel29 sel29 low 1.2k
rsmp29 smp29 low 1.2k
rsmpb29 smpb29 high 1.2k
rsel30 sel30 low 1.2k
rsmp30 smp30 low 1.2k
rsmpb30 smpb30 high 1.2k
rsel31 sel31 low 1.2k
rsmp31 smp31 low 1.2k
rsmpb31 smpb31 high 1.2k

* transfer cell stand-in: 31.25 uA with a 1 Gohm source impedance
iref vddh nout 31.25u
rref vddh nout 1g
cnout nout 0 1p

* n cascode, its gate driven by a bench amplifier that holds xn at VREFN
xcas nout vcas xn 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
ecas vcas vcas_bias vrefn xn 1e3
vcas_bias vcas_bias 0 1.2
vrefn vrefn 0 0.30
rxn xn vrefn 1g

* protection cascode to the sampling bus, on for the refresh
viso viso_drive 0 pwl(0u 0 1u 0 1.002u 2.3 1.51u 2.3 1.512u 0)
riso viso_drive viso 1.2k
xiso nout viso sbus 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* bus parked at the replica gate voltage outside the refresh
irep vddh vgnrep 31.25u
xrep vgnrep vgnrep 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
spark sbus vgnrep park 0 bench_switch
vpark park 0 pwl(0u 1 0.995u 1 0.997u 0 1.52u 0 1.522u 1)

* reads: nout held at 1 V through an ammeter after the refresh, so i(vamm_n)
* is the selected cell's current less the 31.25 uA of iref
vread forced 0 1.0
vamm_n forced nout_forced 0
sforce nout_forced nout force 0 bench_switch
vforce force 0 pwl(0u 1 0.995u 1 0.997u 0 1.53u 0 1.532u 1)

.ic v(xarr.xcell0.gate)=0.69 v(xarr.xcell1.gate)=0.69 v(xarr.xcell2.gate)=0.69 v(xarr.xcell3.gate)=0.69
.ic v(xarr.xcell4.gate)=0.69 v(xarr.xcell5.gate)=0.69 v(xarr.xcell6.gate)=0.69 v(xarr.xcell7.gate)=0.69
.ic v(xarr.xcell8.gate)=0.69 v(xarr.xcell9.gate)=0.69 v(xarr.xcell10.gate)=0.69 v(xarr.xcell11.gate)=0.69
.ic v(xarr.xcell12.gate)=0.69 v(xarr.xcell13.gate)=0.69 v(xarr.xcell14.gate)=0.69 v(xarr.xcell15.gate)=0.69
.ic v(xarr.xcell16.gate)=0.69 v(xarr.xcell17.gate)=0.69 v(xarr.xcell18.gate)=0.69 v(xarr.xcell19.gate)=0.69
.ic v(xarr.xcell20.gate)=0.69 v(xarr.xcell21.gate)=0.69 v(xarr.xcell22.gate)=0.69 v(xarr.xcell23.gate)=0.69
.ic v(xarr.xcell24.gate)=0.69 v(xarr.xcell25.gate)=0.69 v(xarr.xcell26.gate)=0.69 v(xarr.xcell27.gate)=0.69
.ic v(xarr.xcell28.gate)=0.69 v(xarr.xcell29.gate)=0.69 v(xarr.xcell30.gate)=0.69 v(xarr.xcell31.gate)=0.69

* p cell, refreshed from 2 ns and read at the same hold times. Its controls are
* driven at vddh level as its level shifters would, which keeps the deck short.
xpcell xp sbus_p psel_low psmp_low psmp_high vddh 0 rq_pcore
vpsel psel_drive 0 pwl(0 {vddh} 2n 0 3u 0 3.002u {vddh}
+ 25u {vddh} 25.002u 0 26.5u 0 26.502u {vddh} 50u {vddh} 50.002u 0 51.5u 0 51.502u {vddh}
+ 100u {vddh} 100.002u 0 101.5u 0 101.502u {vddh} 150u {vddh} 150.002u 0 151.5u 0 151.502u {vddh}
+ 200u {vddh} 200.002u 0 201.5u 0 201.502u {vddh} 250u {vddh} 250.002u 0 251.5u 0 251.502u {vddh}
+ 309u {vddh} 309.002u 0 310.5u 0 310.502u {vddh} 400u {vddh} 400.002u 0 401.5u 0 401.502u {vddh}
+ 500u {vddh} 500.002u 0 501.5u 0 501.502u {vddh})
vpsmp psmp_drive 0 pwl(0 {vddh} 2n 0 500n 0 502n {vddh})
vpsmpb psmpb_drive 0 pwl(0 0 2n {vddh} 500n {vddh} 502n 0)
rpsel psel_drive psel_low 1.2k
rpsmp psmp_drive psmp_low 1.2k
rpsmpb psmpb_drive psmp_high 1.2k

* reference idac stand-in, with the output stage's junctions and wiring on nout_p
iref_p nout_p 0 31.25u
cnout_p nout_p 0 1p

* p cascode, gate from a replica whose source sits 0.30 V below vddh
xcas_p nout_p vcas_p xp vddh sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
icasrep vcas_p 0 31.25u
xcasrep vcas_p vcas_p vrefp vddh sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
vrefp vrefp 0 {vddh-0.30}
rxp xp vrefp 1g

* sampling-bus switch, on for the refresh; the bus floats afterwards
xiso_p nout_p viso_p sbus_p vddh sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
viso_p viso_p 0 pwl(0 {vddh} 2n 0 1u 0 1.002u {vddh})

* nout_p starts from an n cell's gate voltage
spre nout_p vpre pre 0 bench_switch
vpre vpre 0 1
vpre_ctl pre 0 pwl(0 1 1n 0)

* bench track and hold of nout_p, then nout_p forced to the held value
etrack track 0 nout_p 0 1
strack track held trackctl 0 bench_switch
vtrackctl trackctl 0 pwl(0 1 499n 1 499.1n 0)
cheld held 0 10p
emeas forced_p 0 held 0 1
vamm_p forced_p nout_p_forced 0
sforce_p nout_p_forced nout_p forcectl 0 bench_switch
vforcectl forcectl 0 pwl(0 0 520n 0 521n 1)
.model bench_switch sw vt=0.5 vh=0.1 ron=1 roff=1e13

.ic v(xpcell.gate)={vddh} v(xpcell.drain)={vddh} v(sbus_p)={vddh-1.25}

.save i(vamm_n) i(vamm_p)

.control
tran 1n 503u 0 0.5u

* reads: each settled current at one instant; the n cell sinks and the p cell
* sources, so their signs differ
meas tran n0 find i(vamm_n) at=2.6u
meas tran p0 find i(vamm_p) at=2.9u
meas tran n_25 find i(vamm_n) at=26.6u
meas tran n_50 find i(vamm_n) at=51.6u
meas tran n_100 find i(vamm_n) at=101.6u
meas tran n_150 find i(vamm_n) at=151.6u
meas tran n_200 find i(vamm_n) at=201.6u
meas tran n_250 find i(vamm_n) at=251.6u
meas tran n_308 find i(vamm_n) at=309.6u
meas tran n_400 find i(vamm_n) at=401.6u
meas tran n_500 find i(vamm_n) at=501.6u
meas tran p_25 find i(vamm_p) at=25.9u
meas tran p_50 find i(vamm_p) at=50.9u
meas tran p_100 find i(vamm_p) at=100.9u
meas tran p_150 find i(vamm_p) at=150.9u
meas tran p_200 find i(vamm_p) at=200.9u
meas tran p_250 find i(vamm_p) at=250.9u
meas tran p_309 find i(vamm_p) at=309.9u
meas tran p_400 find i(vamm_p) at=400.9u
meas tran p_500 find i(vamm_p) at=500.9u

* hold time from the sampling switch's opening, and the change of held current in % of 31.25 uA
echo droop_curve n 1.1 0
let change = 100 * (n_25 - n0) / 31.25e-6
echo droop_curve n 25.1 $&change
let change = 100 * (n_50 - n0) / 31.25e-6
echo droop_curve n 50.1 $&change
let change = 100 * (n_100 - n0) / 31.25e-6
echo droop_curve n 100.1 $&change
let change = 100 * (n_150 - n0) / 31.25e-6
echo droop_curve n 150.1 $&change
let change = 100 * (n_200 - n0) / 31.25e-6
echo droop_curve n 200.1 $&change
let change = 100 * (n_250 - n0) / 31.25e-6
echo droop_curve n 250.1 $&change
let change = 100 * (n_308 - n0) / 31.25e-6
echo droop_curve n 308.1 $&change
let change = 100 * (n_400 - n0) / 31.25e-6
echo droop_curve n 400.1 $&change
let change = 100 * (n_500 - n0) / 31.25e-6
echo droop_curve n 500.1 $&change
echo droop_curve p 2.4 0
let change = -100 * (p_25 - p0) / 31.25e-6
echo droop_curve p 25.4 $&change
let change = -100 * (p_50 - p0) / 31.25e-6
echo droop_curve p 50.4 $&change
let change = -100 * (p_100 - p0) / 31.25e-6
echo droop_curve p 100.4 $&change
let change = -100 * (p_150 - p0) / 31.25e-6
echo droop_curve p 150.4 $&change
let change = -100 * (p_200 - p0) / 31.25e-6
echo droop_curve p 200.4 $&change
let change = -100 * (p_250 - p0) / 31.25e-6
echo droop_curve p 250.4 $&change
let change = -100 * (p_309 - p0) / 31.25e-6
echo droop_curve p 309.4 $&change
let change = -100 * (p_400 - p0) / 31.25e-6
echo droop_curve p 400.4 $&change
let change = -100 * (p_500 - p0) / 31.25e-6
echo droop_curve p 500.4 $&change
rusage time
.endc
.end
