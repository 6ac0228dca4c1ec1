* rq_booster_p: folded-cascode booster for the p cascode gate, nmos input
.subckt rq_booster_p inp inn out ib vddh vss

* bias reference, 1 uA a unit at 0.5 uA/sq
xib ib ib vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5

* bias branches
xbn1 bn ib vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbn2 bn bn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbc1 bnc ib vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbc2 bnc bnc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=12 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp1 bpc bn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbp2 bpc bpc vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42

* input pair, 3 uA each, in an isolated well on its tail
* The tail keeps gate to body below 5.5 V when xp sits at vddh.
xtail tail bn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6
xinp fl inp tail tail sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xinn fr inn tail tail sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* folding sources, 6 uA each, and cascodes in their own wells
xsl fl ib vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=6
xsr fr ib vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=6
xcl nm bpc fl fl sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcr out bpc fr fr sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* cascoded nmos mirror, 3 uA a side
* The cascodes sit in isolated wells on their sources so the substrate current
* at 3 to 4 V across them stays inside the cascode; gp rests near vddh - 1.5 V.
xml bl nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
xmr br nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
xmcl nm bnc bl bl sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmcr out bnc br br sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* compensation, 60 degrees at one cell at ff_hot
xcc out vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* local wires
ctail tail vss 2f
cfl fl vss 2f
cfr fr vss 2f
cnm nm vss 2f
cout out vss 3f
.ends rq_booster_p
