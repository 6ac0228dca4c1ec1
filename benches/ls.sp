rq_ls switching at both edges, loaded by a P cell's switch gates
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vin in_src 0 pulse(0 {vdd} 100n 2n 2n 500n 1u)
rin in_src in 1.2k
x1 in out outb vdd vddh 0 rq_ls
cl out 0 5f
clb outb 0 5f
.tran 0.2n 2u
.meas tran t_rise trig v(in) val={vdd/2} rise=1 targ v(out) val={vddh/2} rise=1
.meas tran t_fall trig v(in) val={vdd/2} fall=1 targ v(out) val={vddh/2} fall=1
.meas tran out_min min v(out) from=50n to=2u
.meas tran outb_min min v(outb) from=50n to=2u
.meas tran out_max max v(out) from=50n to=2u
.meas tran outb_max max v(outb) from=50n to=2u
.meas tran i_static avg i(vddh) from=300n to=550n
.end
