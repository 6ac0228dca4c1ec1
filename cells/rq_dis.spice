* rq_dis: discharge switch from elec to vmid
.subckt rq_dis elec vmid dis vdd vddh vss

xls dis dis_on dis_off vdd vddh vss rq_ls

* about 20 ohm at vddh/2
xsw elec dis_on vmid vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6

cgate dis_on vss 5f
.ends rq_dis
