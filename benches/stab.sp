Runquil booster loop stability, loop broken at each booster's inverting input
* The loop gain needs no droop-level accuracy, and the project's tighter
* reltol and gmin triple the operating points' cost here.
.option noopiter klu rshunt=1e14 reltol=1e-3 gmin=1e-12

* supplies and bench references
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vss vss 0 0
vmid vmid 0 {vddh/2}
ibn ib_bn 0 5u
ibp ib_bp 0 5u
ibo ib_out 0 5u

* electrode: dc level from a source through a large inductor; for ac its 1 kohm,
* with the capacitor taken as charged and stiff, as it is over a phase
velec edc 0 0.5
lelec edc elec 1e6
relec elec ecap 1k
celec ecap vmid 1

* logic levels through a driver's resistance, set per case below
von_n0 on_n0_s 0 {vdd}
ron_n0 on_n0_s on_n0 1.2k
voff_n0 off_n0_s 0 0
roff_n0 off_n0_s off_n0 1.2k
von_n on_n_s 0 0
ron_n on_n_s on_n 1.2k
von_p0 on_p0_s 0 0
ron_p0 on_p0_s on_p0 1.2k
von_p on_p_s 0 0
ron_p on_p_s on_p 1.2k
vout_en out_en_s 0 {vdd}
rout_en out_en_s out_en 1.2k
vn_on n_on_s 0 {vdd}
rn_on n_on_s n_on 1.2k
vp_on p_on_s 0 0
rp_on p_on_s p_on 1.2k

* arrays: cell 0 always, cells 1 to 31 selected in the 32-cell cases, T off.
* The idle cells' sampling switches stay closed in every case, so that their hold
* gates sit at the reference gate as after a refresh: left floating, the P gates
* made the one-cell case at the high end take minutes of gmin stepping.
vhold_n hold_n_s 0 {vdd}
rhold_n hold_n_s hold_n 1.2k
vgnd_n gnd_n_s 0 0
rgnd_n gnd_n_s gnd_n 1.2k
vhold_p hold_p_s 0 {vdd}
rhold_p hold_p_s hold_p 1.2k
xnarr xn sbus_n on_n0 on_n on_n on_n on_n on_n on_n on_n on_n on_n on_n on_n on_n on_n on_n on_n on_n on_n on_n on_n on_n on_n on_n on_n on_n on_n on_n on_n on_n on_n on_n on_n
+ on_n0 hold_n hold_n hold_n hold_n hold_n hold_n hold_n hold_n hold_n hold_n hold_n hold_n hold_n hold_n hold_n hold_n hold_n hold_n hold_n hold_n hold_n hold_n hold_n hold_n hold_n hold_n hold_n hold_n hold_n hold_n hold_n
+ off_n0 gnd_n gnd_n gnd_n gnd_n gnd_n gnd_n gnd_n gnd_n gnd_n gnd_n gnd_n gnd_n gnd_n gnd_n gnd_n gnd_n gnd_n gnd_n gnd_n gnd_n gnd_n gnd_n gnd_n gnd_n gnd_n gnd_n gnd_n gnd_n gnd_n gnd_n gnd_n
+ vdd vss rq_narray
xparr xp sbus_p on_p0 on_p on_p on_p on_p on_p on_p on_p on_p on_p on_p on_p on_p on_p on_p on_p on_p on_p on_p on_p on_p on_p on_p on_p on_p on_p on_p on_p on_p on_p on_p on_p vss
+ on_p0 hold_p hold_p hold_p hold_p hold_p hold_p hold_p hold_p hold_p hold_p hold_p hold_p hold_p hold_p hold_p hold_p hold_p hold_p hold_p hold_p hold_p hold_p hold_p hold_p hold_p hold_p hold_p hold_p hold_p hold_p hold_p vss
+ vdd vddh vss rq_parray

* p gates from a bench replica of the memory device at 31.25 uA
irefp vgp_ref 0 31.25u
xrefp vgp_ref vgp_ref vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=120 l=2 ad=34.8 as=34.8 pd=240.58 ps=240.58
rsbp vgp_ref sbus_p 1

* loop breaks: dc through a large inductor, the test signal through a large capacitor
lbrn xn inn_n 1e9
cbrn test_n inn_n 1
vtestn test_n 0 dc 0 ac 1
lbrp xp inn_p 1e9
cbrp test_p inn_p 1
vtestp test_p 0 dc 0 ac 0

* output stage
xbn vrefn inn_n gn ib_bn vddh vss rq_booster_n
xbp vrefp inn_p gp ib_bp vddh vss rq_booster_p
xout nout xn xp gn gp sbus_n sbus_p elec vmid vrefn vrefp out_en vss n_on p_on vss vss ib_out vdd vddh vss rq_out

.control
set wr_singlescale
set wr_vecnames
let level = @vdd[dc]
let elec_hi = @vddh[dc] - 0.7
set level = $&level
set elec_hi = $&elec_hi

* n side, elec lo, 1 cell
alter von_n0 dc = $level
alter voff_n0 dc = 0
alter von_n dc = 0
alter von_p0 dc = 0
alter von_p dc = 0
alter vn_on dc = $level
alter vp_on dc = 0
alter velec dc = 0.5
alter vtestn acmag = 1
alter vtestp acmag = 0
ac dec 50 1 10g
let dbg_icasc_n_lo_1 = @m.xout.xcn1.msky130_fd_pr__nfet_g5v0d10v5[id]*4
print dbg_icasc_n_lo_1
let T = -v(xn)/v(inn_n)
wrdata stab_n_lo_1.txt T

* n side, elec lo, 32 cells
alter von_n0 dc = $level
alter voff_n0 dc = 0
alter von_n dc = $level
alter von_p0 dc = 0
alter von_p dc = 0
alter vn_on dc = $level
alter vp_on dc = 0
alter velec dc = 0.5
alter vtestn acmag = 1
alter vtestp acmag = 0
ac dec 50 1 10g
let dbg_icasc_n_lo_32 = @m.xout.xcn1.msky130_fd_pr__nfet_g5v0d10v5[id]*4
print dbg_icasc_n_lo_32
let T = -v(xn)/v(inn_n)
wrdata stab_n_lo_32.txt T

* n side, elec hi, 1 cell
alter von_n0 dc = $level
alter voff_n0 dc = 0
alter von_n dc = 0
alter von_p0 dc = 0
alter von_p dc = 0
alter vn_on dc = $level
alter vp_on dc = 0
alter velec dc = $elec_hi
alter vtestn acmag = 1
alter vtestp acmag = 0
ac dec 50 1 10g
let dbg_icasc_n_hi_1 = @m.xout.xcn1.msky130_fd_pr__nfet_g5v0d10v5[id]*4
print dbg_icasc_n_hi_1
let T = -v(xn)/v(inn_n)
wrdata stab_n_hi_1.txt T

* n side, elec hi, 32 cells
alter von_n0 dc = $level
alter voff_n0 dc = 0
alter von_n dc = $level
alter von_p0 dc = 0
alter von_p dc = 0
alter vn_on dc = $level
alter vp_on dc = 0
alter velec dc = $elec_hi
alter vtestn acmag = 1
alter vtestp acmag = 0
ac dec 50 1 10g
let dbg_icasc_n_hi_32 = @m.xout.xcn1.msky130_fd_pr__nfet_g5v0d10v5[id]*4
print dbg_icasc_n_hi_32
let T = -v(xn)/v(inn_n)
wrdata stab_n_hi_32.txt T

* p side, elec lo, 1 cell
alter von_n0 dc = 0
alter voff_n0 dc = $level
alter von_n dc = 0
alter von_p0 dc = $level
alter von_p dc = 0
alter vn_on dc = 0
alter vp_on dc = $level
alter velec dc = 0.5
alter vtestn acmag = 0
alter vtestp acmag = 1
ac dec 50 1 10g
let dbg_icasc_p_lo_1 = @m.xout.xcp1.msky130_fd_pr__pfet_g5v0d10v5[id]*6
print dbg_icasc_p_lo_1
let T = -v(xp)/v(inn_p)
wrdata stab_p_lo_1.txt T

* p side, elec lo, 32 cells
alter von_n0 dc = 0
alter voff_n0 dc = $level
alter von_n dc = 0
alter von_p0 dc = $level
alter von_p dc = $level
alter vn_on dc = 0
alter vp_on dc = $level
alter velec dc = 0.5
alter vtestn acmag = 0
alter vtestp acmag = 1
ac dec 50 1 10g
let dbg_icasc_p_lo_32 = @m.xout.xcp1.msky130_fd_pr__pfet_g5v0d10v5[id]*6
print dbg_icasc_p_lo_32
let T = -v(xp)/v(inn_p)
wrdata stab_p_lo_32.txt T

* p side, elec hi, 1 cell
alter von_n0 dc = 0
alter voff_n0 dc = $level
alter von_n dc = 0
alter von_p0 dc = $level
alter von_p dc = 0
alter vn_on dc = 0
alter vp_on dc = $level
alter velec dc = $elec_hi
alter vtestn acmag = 0
alter vtestp acmag = 1
ac dec 50 1 10g
let dbg_icasc_p_hi_1 = @m.xout.xcp1.msky130_fd_pr__pfet_g5v0d10v5[id]*6
print dbg_icasc_p_hi_1
let T = -v(xp)/v(inn_p)
wrdata stab_p_hi_1.txt T

* p side, elec hi, 32 cells
alter von_n0 dc = 0
alter voff_n0 dc = $level
alter von_n dc = 0
alter von_p0 dc = $level
alter von_p dc = $level
alter vn_on dc = 0
alter vp_on dc = $level
alter velec dc = $elec_hi
alter vtestn acmag = 0
alter vtestp acmag = 1
ac dec 50 1 10g
let dbg_icasc_p_hi_32 = @m.xout.xcp1.msky130_fd_pr__pfet_g5v0d10v5[id]*6
print dbg_icasc_p_hi_32
let T = -v(xp)/v(inn_p)
wrdata stab_p_hi_32.txt T
.endc
.end
