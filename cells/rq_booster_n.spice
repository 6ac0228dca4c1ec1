* rq_booster_n: folded-cascode booster for the n cascode gate, pmos input
.subckt rq_booster_n inp inn out ib vddh vss

* bias reference, 1 uA a unit at 0.5 uA/sq
xib ib ib vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5

* bias branches
* Long narrow diodes set the cascode gates low enough that every sink and
* mirror device keeps 0.2 V of saturation margin at ss_cold.
xbn1 bn ib vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbn2 bn bn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbc1 bnc ib vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbc2 bnc bnc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=12 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp1 bpc bn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbp2 bpc bpc vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42

* input pair, 3 uA each in weak inversion for gm, in its own well
xtail tail ib vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=6
xinp fl inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xinn fr inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* folding sinks, 6 uA each, and cascodes
xsl fl bn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6
xsr fr bn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6
xcl pm bnc fl vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcr out bnc fr vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* cascoded pmos mirror, 3 uA a side
* The cascodes sit in their own wells on their sources: at ss_cold the kit's
* pfet sends several percent of its current into the well above 2 V, which
* would bypass the cascode and take the gain below 50 dB.
xml tl pm vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
xmr tr pm vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
xmcl pm bpc tl tl sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmcr out bpc tr tr sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* compensation, 60 degrees at one cell and elec high at ff_hot
xcc out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* local wires
ctail tail vss 2f
cfl fl vss 2f
cfr fr vss 2f
cpm pm vss 2f
cout out vss 3f
.ends rq_booster_n
