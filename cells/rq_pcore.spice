* rq_pcore: pmos current-memory cell on a 2 pF hold to vddh, controls at vddh level
.subckt rq_pcore xp sbus sel_low smp_low smp_high vddh vss

* memory device, W/L 60: Vov 0.14 to 0.16 V and vdsat at most 0.17 V
xmem drain gate vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=120 l=2 ad=34.8 as=34.8 pd=240.58 ps=240.58

* hold, bottom plate on vddh
xhold gate vddh sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* select, 10 mV drop at 31.25 uA
xsel xp sel_low drain vddh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* sampling switch and half-size dummy, 1.68 um wide to settle with up to 4 pF on nout
xsw sbus smp_low gate vddh sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdummy gate smp_high gate vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* local wires
cgate gate vss 3f
cdrain drain vss 2f
.ends rq_pcore
