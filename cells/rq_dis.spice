* rq_dis: discharge switch from elec to vmid
.subckt rq_dis elec vmid dis vdd vddh vss

* gate drive, buffered so that elec steps cannot kick it past the rails
xls dis dis_ls dis_lsb vdd vddh vss rq_ls
xdrp dis_on dis_lsb vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrn dis_on dis_lsb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 70 to 80 ohm at vmid
xsw elec dis_on vmid vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6

* wire
cgate dis_on vss 5f
.ends rq_dis
