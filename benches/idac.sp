rq_idac linearity, all 32 codes from rq_bias

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* chip reference and the bias consumers' diodes
iref 0 ibias 5u
xbias ibias ib_bn ib_bp ib_out ib_dac vdd vddh 0 rq_bias
xlbn ib_bn ib_bn vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlbp ib_bp ib_bp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlout ib_out ib_out vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* iout held at a p memory gate voltage
vout vout 0 {vddh-1.1}
vsense vout iout 0

* logic inputs through a driver's resistance
von on_src 0 {vdd}
ron on_src on 1.2k
ven en_src 0 {vdd}
ren en_src en 1.2k
vt0 t0_src 0 0
rt0 t0_src t0 1.2k
vt1 t1_src 0 0
rt1 t1_src t1 1.2k
vt2 t2_src 0 0
rt2 t2_src t2 1.2k
vt3 t3_src 0 0
rt3 t3_src t3 1.2k
vt4 t4_src 0 0
rt4 t4_src t4 1.2k

xdac iout on en t0 t1 t2 t3 t4 ib_dac vdd vddh 0 rq_idac

.control
let code = 0
let bit = 0
op
set high = $&v(vdd)
while code < 32
  let bit = code
  alter vt0 dc = $high * (bit % 2)
  let bit = floor(bit / 2)
  alter vt1 dc = $high * (bit % 2)
  let bit = floor(bit / 2)
  alter vt2 dc = $high * (bit % 2)
  let bit = floor(bit / 2)
  alter vt3 dc = $high * (bit % 2)
  let bit = floor(bit / 2)
  alter vt4 dc = $high * (bit % 2)
  op
  let iout_a = i(vsense)
  echo idac_code $&code $&iout_a
  if code = 15
    let err = (iout_a / 31.25u - 1) * 100
    echo dbg_fullscale_err_pct = $&err
  end
  let code = code + 1
end
.endc
.end
