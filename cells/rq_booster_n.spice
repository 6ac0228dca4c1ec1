* rq_booster_n: folded-cascode booster for the n cascode, pmos input
.subckt rq_booster_n inp inn out ib vddh vss

* bias reference, 5 uA in
xib ib ib vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* bias branches
xbn1 bn ib vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbn2 bn bn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbc1 bnc ib vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbc2 bnc bnc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbp1 bpc bn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp2 bpc bpc vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input pair and tail
xtail tail ib vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xinp fl inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xinn fr inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* folding sinks and cascodes
xsl fl bn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsr fr bn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcl pm bnc fl vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcr out bnc fr vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* cascoded pmos mirror
xml tl pm vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmr tr pm vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmcl pm bpc tl vddh sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmcr out bpc tr vddh sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* local wires
ctail tail vss 2f
cfl fl vss 2f
cfr fr vss 2f
cpm pm vss 2f
cout out vss 3f
.ends rq_booster_n
