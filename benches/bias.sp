rq_bias outputs, rq_idac full scale and settling

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* chain: bias into the idac at code 15, the consumers' diodes on the other pins
vddbias vdd_bias 0 {vdd}
iref1 0 ibias1 5u
xbias1 ibias1 ib_bn1 ib_bp1 ib_out1 ib_dac1 vdd_bias vddh 0 rq_bias
xlbn ib_bn1 ib_bn1 vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlbp ib_bp1 ib_bp1 vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlout ib_out1 ib_out1 vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* idac on its own supplies, iout at a p memory gate voltage
vdddac vdd_dac 0 {vdd}
vddhdac vddh_dac 0 {vddh}
vout vout 0 {vddh-1.1}
vsense vout iout 0
xdac iout on en t0 t1 t2 t3 t4 ib_dac1 vdd_dac vddh_dac 0 rq_idac

* on and en rise together, en drops for 300 ns, then both drop
von on_src 0 pwl(0 0 20n 0 22n {vdd} 1320n {vdd} 1322n 0)
ron on_src on 1.2k
ven en_src 0 pwl(0 0 20n 0 22n {vdd} 520n {vdd} 522n 0 820n 0 822n {vdd} 1320n {vdd} 1322n 0)
ren en_src en 1.2k
vt0 t0_src 0 {vdd}
rt0 t0_src t0 1.2k
vt1 t1_src 0 {vdd}
rt1 t1_src t1 1.2k
vt2 t2_src 0 {vdd}
rt2 t2_src t2 1.2k
vt3 t3_src 0 {vdd}
rt3 t3_src t3 1.2k
vt4 t4_src 0 0
rt4 t4_src t4 1.2k

* second bias block with its outputs swept
iref2 0 ibias2 5u
xbias2 ibias2 ib_bn2 ib_bp2 ib_out2 ib_dac2 vdd vddh 0 rq_bias
vsweep sweep 0 3
vmbn sweep ib_bn2 0
vmbp sweep ib_bp2 0
vmout sweep ib_out2 0
vdacsweep dacsweep 0 0.75
vmdac ib_dac2 dacsweep 0

.control
let ib_bn_err_pct = 0
let ib_bp_err_pct = 0
let ib_out_err_pct = 0
let ib_dac_err_pct = 0
let iout_low = 0
tran 1n 3u

* settling after on and en rise, and after en alone rises
let iout_final = 0
let iout_final_en = 0
let settle_on = -1
let settle_en = -1
meas tran iout_final find i(vsense) at=510n
let err_on = abs(i(vsense) / iout_final - 1)
meas tran settle_on when err_on=1e-4 cross=last from=20n to=510n
meas tran iout_final_en find i(vsense) at=1310n
let err_en = abs(i(vsense) / iout_final_en - 1)
meas tran settle_en when err_en=1e-4 cross=last from=820n to=1310n
let settle_on_ns = (settle_on - 20n) * 1e9
let settle_en_ns = (settle_en - 820n) * 1e9
print settle_on_ns settle_en_ns

* iout with en low, and the idac's supply current once on is low
let en_low = abs(i(vsense))
let iout_en_low_max = -1
meas tran iout_en_low_max max en_low from=620n to=820n
let iout_en_low_na = iout_en_low_max * 1e9
print iout_en_low_na
let idle = abs(i(vdddac)) + abs(i(vddhdac))
let idle_max = -1
meas tran idle_max max idle from=2800n to=3u
let idle_supply_na = idle_max * 1e9
print idle_supply_na

* full scale with on and en held high
let vhigh = vecmax(v(vdd))
set high = $&vhigh
alter von dc = $high
alter ven dc = $high
op
let fullscale_ua = i(vsense) * 1e6
let fullscale_err_pct = (i(vsense) / 31.25u - 1) * 100
let supply_bias_ua = -i(vddbias) * 1e6
let ib_dac_pin_v = v(ib_dac1)
let ibias_pin_v = v(ibias1)
print fullscale_ua fullscale_err_pct supply_bias_ua ib_dac_pin_v ibias_pin_v
let vlow = v(vddh) - 1.6
let vtop = v(vddh) - 0.8
set vlow = $&vlow
set vtop = $&vtop

* full scale over the p memory gate range, and the sinks over their pin ranges
alter vout dc = $vlow
op
let iout_low = i(vsense)
alter vout dc = $vtop
op
let fullscale_vout_ppm = abs(i(vsense) - iout_low) / 31.25u * 1e6
print fullscale_vout_ppm
alter vout dc = $vlow
foreach pin 1 2 3 $vtop
  alter vsweep dc = $pin
  op
  let err = vecmax(abs(i(vmbn) / 5u - 1) * 100)
  if err > ib_bn_err_pct
    let ib_bn_err_pct = err
  end
  let err = vecmax(abs(i(vmbp) / 5u - 1) * 100)
  if err > ib_bp_err_pct
    let ib_bp_err_pct = err
  end
  let err = vecmax(abs(i(vmout) / 5u - 1) * 100)
  if err > ib_out_err_pct
    let ib_out_err_pct = err
  end
end
foreach pin 0.3 0.6 0.9 1.2
  alter vdacsweep dc = $pin
  op
  let err = vecmax(abs(i(vmdac) / 5u - 1) * 100)
  if err > ib_dac_err_pct
    let ib_dac_err_pct = err
  end
end
print ib_bn_err_pct ib_bp_err_pct ib_out_err_pct ib_dac_err_pct
.endc
.end
