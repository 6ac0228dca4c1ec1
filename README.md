# Runquil

Runquil is one biphasic current-stimulator channel for a wearable nerve-stimulation chip on SKY130, delivered as IP. It drives a 1 kohm and 1 uF electrode with up to 1 mA in each phase, from a 1.8 V core and a 5 V output supply. Its cathodic and anodic currents are both held in current-memory cells that are refreshed from one reference current before every pulse, so the charge of the two phases matches without relying on device matching.

## Key parameters

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| core supply vdd | 1.62 | 1.8 | 1.98 | V |
| output supply vddh | 4.5 | 5.0 | 5.5 | V |
| temperature | 0 | 27 | 85 | C |
| clock | | 1 | | MHz |
| clock edge at the clk pin | | | 1.2 | ns |
| reference current ibias | | 5 | | uA |
| unit current (trim code 0 to 31) | 23.75 | 31.25 | 39.25 | uA |
| cells per phase (n_cat + 1, n_ano + 1) | 1 | | 32 | |
| phase current at 32 cells, nominal trim | | 1 | | mA |
| phase width t_phase | 1 | | 255 | us |
| interphase gap t_gap | 2 | | 255 | us |
| discharge t_dis | 0 | | 255 | us |
| output compliance, both phases | 0.5 | | vddh - 0.7 | V |
| electrode | | 1 kohm + 1 uF to vddh/2 | | |

The limits that the design is signed off against are the specification's, in `signoff/runquil.limits.toml`, and the measured figures are in the table of results below. The datasheet, `doc/datasheet.md`, gives the pins, the frame and every figure with its curves.

## Design

Before each pulse a sequencer refreshes, one cell per 1 MHz clock, 32 PMOS cells straight from a trimmed reference IDAC, and 32 NMOS cells from a PMOS transfer cell T that is sampled again from the IDAC before each of them. Every cell is sampled diode-connected around its own regulated cascode, at the drain voltage at which it will later deliver. The amplitude is a count of enabled cells of 31.25 uA each.

```
 ibias 5 uA --> rq_bias --> boosters, IDAC, output-stage references
                                                 vddh
 trim ----> rq_idac (sink) ---+                   |
                              |           rq_parray: 32 cells and T
                              |                   | xp = vddh - VREFP
                              |           P cascode <-- rq_booster_p
                              v                   |
    sbus_p <-- iso_p ------- nout --- out gate ---+--> elec -- 1 kohm -- 1 uF -- vmid
    sbus_n <-- iso_n -------  |                        +-- rq_dis --> vmid
    (parked at VGN_rep)       |           N cascode <-- rq_booster_n
                              |                   | xn = VREFN
                              |           rq_narray: 32 cells
 clk, rst_n, trig, pins --> rq_seq --> every switch, select and enable
```

Between frames the dump holds nout at vmid, xp is parked on vddh and xn on a diode node near 0.65 V, so the idle side of the output stage never follows what the other side does to nout. With dis_en set, the discharge switch stays closed from the end of a frame until the next trig is taken, and while rst_n is low. After reset it also stays closed until the first trig, whatever dis_en, so that the charge left by a reset in the middle of a phase is removed before the next frame. Every level shifter wakes with its output low whichever supply comes up first, so every path, select, out gate and the discharge switch start open. This holds for nominal devices and for the benches' 2 us supply ramps; with mismatch and a 200 us vddh ramp some seeds still wake high (`doc/failures.md`, Open).

## Results

Every figure below names its run. Unless a line says otherwise, the netlist is the schematic of every block with the capacitance-only extraction of the drawn N array wherever a bench holds the array.

- G: `.ci/run` on a clean clone of commit 233187d on this 8-core machine, with nothing else running during its rows, which runs `signoff run` on `signoff/runquil.toml` and `signoff/rq_narray.toml`: every row at tt, ss_cold and ff_hot, with the mismatch seeds that a row asks for. Every figure that run E also gave is the same to the last digit.
- H: the same on commit 2c2a4d4, after the model's planted fault moved to the park of sbus_n; its times are the CPU section's.
- K: the same on commit b157369, whose changes after run J are documents, comments, and the datasheet's generator and its make target, and beside it the pair bench with nominal devices at each corner at its own temperature, as `make datasheet` runs it. Its values equal run G's in the table below, and the datasheet is drawn from it.
- E: the same on commit 03a48bf, before the model, the sequencer's testbench and the flow; the CPU section compares it.
- A: the same on commit db85cb2, before the pair deck was shortened, the stab deck's idle hold gates were given their level and the sequencer's clock was made digital; the CPU section and the review table compare it.
- B: `make crossings`, each block's shortest bench at six crossed corners, nominal devices (see Crossed corners).
- B2: the stab and pair benches again at the six crossed corners on commit 43bc616 (see Crossed corners).
- C: `make extract-rc`, the pair bench on the array extracted with and without wire resistance (see Drawn N array).
- D: the channel and start-up benches at ff_hot on five trial changes of the circuits (`doc/failures.md`, Device ratings at vddh = 5.5 V).

The table gives each row's worst figure at each corner from run G, with mismatch samples and the 85 C runs folded into their corner. It is written by `python3 -m runquil.results` from the runs' values.

<!-- results: written by python3 -m runquil.results from the runs named above; edit that, not this table -->
| row | limit | tt | ss_cold | ff_hot | netlist |
|---|---|---|---|---|---|
| function_tt | at most 5 % | 0.2539 |  |  | schematic, extracted N array |
| function | at most 5 % | 0.2539 | 0.2599 | 0.3526 | schematic, extracted N array |
| qmis_model_100us | at most 1 % | 0.07551 | 0.1167 | 0.1809 | real-number model |
| qmis_channel_20us | at most 1 % | 0.09333 | 0.1293 | 0.2393 | schematic, extracted N array |
| qmis_one_cell | at most 3 % | 0.07005 | 0.09282 | 0.1964 | schematic, extracted N array |
| qmis_stretch | at most 0.1 % (stretch) | 0.09333 |  |  | schematic, extracted N array |
| idac_inl | at most 0.5 LSB | 0.2608 | 0.264 | 0.248 | schematic |
| droop_85c | at most 1 % | 0.2242 | 0.2034 | 0.2284 | schematic, extracted N array |
| compliance | at most 1 % | 0.2338 | 0.2329 | 0.3184 | schematic, extracted N array |
| booster_pm | at least 55 deg | 59.29 | 62.23 | 56.84 | schematic, extracted N array |
| idle_current | at most 120 uA | 72.2 |  |  | schematic, extracted N array |
| model_agrees | at most 0.3 percentage points | 0.04562 | 0.1905 | 0.1245 | model against the schematic, extracted N array |
| seq_bench | at most 0 | 0 |  |  | sequencer RTL with the real-number model, Icarus |
| seq_reset | at most 0 | 0 |  |  | sequencer RTL with the real-number model, Icarus |
| flow_setup | at least 0 ns | 2.603 |  |  | routed sequencer, OpenROAD |
| flow_hold | at least 0 ns | 0.1784 |  |  | routed sequencer, OpenROAD |
| flow_violations | at most 0 | 0 |  |  | routed sequencer, OpenROAD |
| overstress | at most 0 | 0 | 0 | 340 | schematic, extracted N array |
| comp_overstress | at most 0 | 0 | 0 | 338 | schematic, extracted N array |
| settle | at most 100 ppm | 32.26 | 27.01 | 56.55 | schematic, extracted N array |
| startup_charge | at most 2 pC | 0.74 | 0.6681 | 0.8116 | schematic, extracted N array |
| startup_overstress | at most 0 | 0 | 0 | 344 | schematic, extracted N array |
| rq_narray: droop_85c | at most 1 % | 0.2265 | 0.2085 | 0.2422 | extracted N array alone |
<!-- end of results -->

The overstress rows and the start-up row's count are open at ff_hot only. At vddh = 5.5 V every thick-oxide gate driven rail to rail sits exactly on its 5.5 V rating, and the scan counts excursions of microvolts that last 10 ns or more. Five attempts at them are recorded in `doc/failures.md` (Device ratings at vddh = 5.5 V), with the reason the count cannot reach zero in this architecture, and each has its record under `doc/attempts/`, which the three rows name as out of reach; the sign-off prints them as unmet and recorded as out of reach. The stretch row, qmis_stretch, is met at tt (0.093%). The digital clock of run E moved the whole-channel figures by up to 0.08% against run A (i_ano_ma at ff_hot from 0.99810 to 0.99886 mA, with the same circuits), so those figures are settled to about 0.1% at the decks' reltol of 1e-3; every row they carry has at least 0.6 points of margin, except the stretch row.

Further figures from run G:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| channel: cathodic and anodic mean current (mA) | 0.99746, 0.99839 | 0.99740, 0.99871 | 0.99647, 0.99886 |
| comp: ierr_pct in the order of the run, cathodic first (cathodic, anodic) then anodic first (anodic, cathodic) | 0.211, 0.211, 0.234, 0.203 | 0.214, 0.166, 0.233, 0.190 | 0.300, 0.188, 0.278, 0.318 |
| settle: P_0 and N_0 (ppm) | 20.2, 32.3 | 19.1, 27.0 | 8.9, 56.6 |
| start-up charge, vddh first and vdd first (pC) | 0.74, 0.31 | 0.67, 0.33 | 0.81, 0.28 |
| start-up overstress, vddh first and vdd first | 0, 0 | 0, 0 | 344, 262 |
| booster_pm, lowest of the four (deg) | 59.3 | 62.2 | 56.8 |

The pair bench also reports the charge mismatch of the same cell pair with plain mirrors in place of refresh (mirror_qmis_pct, no row). P_0 and N_0 take their copies of T's and N_1's gates while deselected, with their drains at the rail, and their held gates move when a select then puts the drains at the delivery voltage. That shift, not device mismatch, makes most of mirror_qmis_pct: with nominal devices it is 16.67% at tt, 16.13% at ss_cold and 16.45% at ff_hot, and over the ten seeds of each corner 13.6 to 17.5%. What the seeds add to the nominal run at each corner, each seed's figure less the nominal run's, is the plain mirrors' mismatch: -2.49 to +0.79 points at tt, -2.55 to +0.89 at ss_cold and -2.30 to +0.70 at ff_hot, against at most 0.20% refreshed (run K). In run H the faults check caught each planted fault: the P sampling switch at the kit's minimum width by the settle row, sbus_n's park on vss by the droop row, the second path settled one gap slot late by the sequencer's testbench, and in rq_narray's configuration the plate off its source by LVS.

![One frame at tt](doc/plots/frame_tt.png)

The plot is the electrode's current and voltage over one frame of run G's channel bench at tt: the supply ramp, the 96 refresh slots, the settle slot, 20 us of cathodic current, the 2 us gap and 20 us of anodic current, then the discharge.

## Drawn N array

rq_narray is drawn in Magic from the kit's device generators (`make layout`), 884 x 76 um, with xn and vss on metal5, both fed at the centre of the row (0.92 and 0.55 ohm end to end). Its own configuration, `signoff/rq_narray.toml`, judges DRC, LVS and the droop row on its capacitance-only extraction alone, and `signoff/runquil.toml` simulates the same extraction in every bench that instantiates the array (channel, comp, startup, pair, settle, stab, ncell and outstage). The floorplan, layers and straps are described in `layout/README.md`.

| item | figure (run E, the same as run A) | status |
|---|---|---|
| DRC (KLayout deck and Magic's full rules) | no violation | met |
| LVS | match | met |
| droop_85c on the array alone: cells 0, 16 and 31 over 307 us at 85 C | 0.226% tt, 0.208% ss_cold, 0.242% ff_hot, within 0.0002 points across the three cells | met |
| planted layout fault (each capacitor's bottom plate cut off from its source) | caught by LVS | caught |

The three cells droop alike, so the row's length does not show in the hold. The droop on the extraction is about twice the schematic's (0.124% on the schematic array in the same bench at tt and 85 C). Magic's capacitance-only extraction gives each dummy switch, whose source and drain are both on the hold node, the node's whole junction area once more on its source, so the hold node carries 2.03 um2 of n+ junction against 1.16 um2 drawn, and 0.85 um2 of p+ against 0.49. With those two terminals set as drawn, the same netlist droops 0.116%. The extraction with resistance gives the same terminals no area at all, and its droop is 0.092%.

### Extraction with wire resistance

`make extract-rc` (run C) extracts the array with wire resistance (`layout/rc.toml`) and runs the pair bench at tt, nominal devices, at 27 C and at 85 C, on it and on the capacitance-only extraction. The figures below are from the commit that added the drawn array, when the pair deck still ran at chgtol 1e-16 and printed the settling error, and the schematic column from the same bench with `--schematic`.

| pair bench figure (tt, nominal) | schematic | capacitance only | with resistance | shift from C to RC |
|---|---|---|---|---|
| i_n0_ua, 27 C | 31.2068 | 31.2100 | 31.2102 | +0.0002 uA (6 ppm) |
| i_p0_ua, 27 C | 31.2184 | 31.2192 | 31.2192 | 0 |
| qmis_pct, 27 C | 0.0379 | 0.0280 | 0.0285 | +0.0005 points |
| settle_ppm, 27 C (P_0, N_0) | 60.5, 76.6 | 46.0, 49.6 | 46.2, 50.3 | |
| i_n0_ua, 85 C | 31.2097 | 31.2134 | 31.2138 | +0.0004 uA (13 ppm) |
| qmis_pct, 85 C | 0.0832 | 0.1087 | 0.0579 | -0.051 points |
| N_0 droop_pct, 85 C | 0.122 | 0.224 | 0.087 | -0.137 points |

Wire resistance moves the held N current by 13 ppm at most. The larger shift at 85 C comes from the junction areas that the two extractions give the dummies, not from the wires. The extraction with resistance holds 6,836 resistors and takes 43 s through `signoff extract` (14 s without resistance), and it makes a pair run 2 to 3 times slower (294 s of analysis against 126 s at 27 C), so it stays out of CI.

## Crossed corners

`make crossings` (run B) ran each block's shortest bench once at six corners that the specification's ranges allow, on the schematic with the extracted N array, nominal devices: slow and cold at the high supplies (ss_cold_hv: ss, 0 C, 1.98 V, 5.5 V), slow and hot at the low supplies (ss_hot: ss, 85 C, 1.62 V, 4.5 V), fast and hot at the low supplies (ff_hot_lv: ff, 85 C, 1.62 V, 4.5 V), fast and cold at the high supplies (ff_cold: ff, 0 C, 1.98 V, 5.5 V), and passives against transistors (ff_hot_rc_high: ff, 85 C, high supplies, resistors and capacitors high; ss_cold_rc_low: ss, 0 C, low supplies, low). The run was on commit c4bc524, with the cell and output-stage benches run again on a8c5a9b after their probes were mended (the first run stopped in both at every corner, at an initial condition on a hold node that rq_pcore had moved, and at a device name that the extracted array renumbers). The circuits are the same in both commits and in run A. Since then the sequencer's lines follow its clock by 0.5 ns rather than 1 ns, which the start-up bench, holding reset, does not see. The stab and pair benches were run again at every crossing on commit 43bc616 (run B2), after the stab deck's idle hold gates were given their held level and the pair deck was shortened; their two rows below come from run B2. Temperature is set to 85 C in the pair bench's runs, so ff_cold and ss_hot there repeat the sign-off's ff_hot and ss_cold at 85 C.

| bench, figure | ss_cold_hv | ss_hot | ff_hot_lv | ff_cold | ff_hot_rc_high | ss_cold_rc_low |
|---|---|---|---|---|---|---|
| ls: rise time (ns), highest output (V) | 1.70, 5.511 | 2.75, 4.507 | 1.78, 4.511 | 1.17, 5.513 | 1.46, 5.513 | 2.26, 4.505 |
| bias: settling at turn-on (ns) | 210 | 238 | 215 | 193 | 212 | 216 |
| ncell: held error (%), settling (ppm) | -0.032, 0.15 | -0.013, 0.51 | -0.024, 0.03 | -0.060, 0.26 | -0.050, 0.41 | -0.014, 5.8 |
| pcell: held error (%), settling (ppm) | -0.200, 0.88 | -0.114, 3.3 | -0.152, 5.5 | -0.254, 0.41 | -0.226, 1.2 | -0.117, 0.05 |
| outstage: worst ierr_pct, one cell and 32 cells at both ends (%) | 0.015 | 0.019 | 0.014 | 0.015 | 0.018 | 0.012 |
| idac: INL, nominal devices (LSB) | 0.0010 | 0.0012 | 0.0018 | 0.0014 | 0.0017 | 0.0011 |
| stab: lowest phase margin (deg), run B2 | 62.0 | 61.8 | 56.9 | 56.6 | 62.4 | 56.5 |
| pair at 85 C: qmis_pct, worst droop (%), run B2 | 0.116, 0.203 | 0.051, 0.203 | 0.117, 0.245 | 0.160, 0.228 | 0.138, 0.202 | 0.104, 0.240 |
| narray at 85 C: droop (%) | 0.207 | 0.208 | 0.246 | 0.242 | 0.207 | 0.244 |
| startup: charge (pC), worse order | 0.81 | 0.72 | 0.66 | 0.80 | 0.80 | 0.67 |
| startup: overstressed devices, vddh first and vdd first | 276, 17 | 0, 0 | 0, 0 | 273, 17 | 236, 14 | 0, 0 |

Every block works at every crossing, and every row that these benches carry is met except startup_overstress at the three crossings with vddh at 5.5 V. There the count has the same cause as at ff_hot (see the table of results and `signoff/pending`): every thick-oxide gate driven rail to rail sits exactly on its 5.5 V rating, and the couplings of the supply ramps and switching edges hold some of them a few microvolts to a few millivolts past it for more than 10 ns. At 4.5 V no device is counted. The case is listed with the row rather than kept as a row of its own, since the sign-off's ff_hot corner already carries it.

## Real-number model

`model/rq_channel_rnm.sv` is a real-number SystemVerilog model of the channel, driven by the real sequencer `rtl/rq_seq.sv` in Icarus. Its inputs are the sequencer's outputs. A cell samples while its smp line is high and holds from the falling edge: a P cell and T take the IDAC's unit current (23.75 uA + 0.5 uA per trim code), and an N cell takes what T delivers at that instant. While the output gate is closed, each selected cell of the phase's side delivers

    I = Iu (1 + e) (1 - k t) (1 + g (V_elec - vmid))

where t is the time since its own switch opened. The electrode is 1 kohm in series with 1 uF to vmid, and the discharge switch ties it to vmid through r_dis. The model integrates only while current flows or the switch discharges, in steps of at most 10 us, each solved exactly for a current that is linear in time, so a 1000-pulse train at 100 us phases (309,000 clock cycles) runs in about 5 s of vvp, most of it the sequencer's own logic.

| parameter | meaning | taken from |
|---|---|---|
| e_p | error of every P cell against the IDAC current it sampled | P_0's early read on the dump against the IDAC's current in its sampling window |
| e_t | error of T against the IDAC current it sampled, common to every N cell | T's read on the dump at the end of the deck, its droop taken out with k_p |
| e_n | error of every N cell against T's current when it sampled | N_0's early read against T's held current at N_0's sampling instant |
| k_p, k_n | droop, relative per second of hold | each cell's early read and its read 307 us after its switch opened |
| g_p, g_n | output conductance, relative per volt of electrode distance from vmid | each cell's read at its end of compliance (vddh - 0.7 V, 0.5 V) against its late read on the dump |
| r_dis | discharge switch (ohm) | 200, an estimate from the switch's size; no row reads it |

Every held current is taken back to the instant its switch opened and to the electrode at vmid before it is compared. One run of the deck gives one P cell, T and one N cell, so e_p and e_n are applied to every cell of their side and no error is averaged over cells. T's error is one term common to all 32 N cells, and only P_0's and N_0's errors are cell spread. The IDAC's own error is common to both sides and is left out. An ideal channel (every parameter zero) delivers exactly n x Iu x t_phase in each phase.

The deck (`runquil/model.py`) is the pair bench's refresh of P_0, T and N_0 and its reads, run through the same netlist and options, without the plain mirrors and the two phases, which the model does not read, and with a read of T's hold at the end. It takes 6,152 Newton iterations at tt against the pair deck's 8,643. Against the model's parameters taken from the whole pair deck (with the same read of T added) at tt, nominal devices, the cut moved e_p, e_t and e_n by 0.010, 0.003 and 0.007 points and qmis_pct from 0.038 to 0.048%, which is the settling of reltol 1e-3.

The model bench runs the deck at the run's corner and seed, prints the parameters, the charge mismatch of one frame at 1 mA (n_cat = n_ano = 31, trim 15) with 100 us phases and a 10 us gap (qmis_pct, and qmis_signed_pct as cathodic minus anodic over their mean), and the electrode voltage after 1000 such pulses with dis_en low (vres_mv, signed). It writes params.json and train.csv (pulse number and electrode voltage in mV after each pulse) into its run folder. The channel bench runs the same deck and the model at its own pins (20 us phases, 2 us gap, 3 us discharge) and prints agree_pp, the difference between the model's signed mismatch and its own.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| model qmis_pct over 20 seeds (%) | 0.002 to 0.076 | 0.001 to 0.117 | 0.113 to 0.181 |
| model vres_mv over 20 seeds | -20 to 76 | -117 to 82 | 112 to 180 |
| model's signed mismatch at the channel's pins, nominal (%) | -0.048 | +0.061 | -0.115 |
| whole channel's signed mismatch (%) | -0.093 | -0.129 | -0.239 |
| agree_pp (percentage points) | 0.046 | 0.190 | 0.125 |

The figures come from run G, on the schematic with the extracted N array. A model run took 34 s of wall time on average among eight simulations, of which 23 s was ngspice's analysis of the deck (1,140 to 1,200 timepoints) and about 7 s the two vvp runs, the 1000-pulse train most of it. The model has no edge charge of the out gate and no booster recovery, which is the largest part of agree_pp. The cut deck's droop was compared with the whole pair deck's at tt only, and T's droop is taken equal to P_0's (k_p) when T's read is carried back to its opening; neither was checked at ff_hot.

The planted circuit fault that moves the model (`tests/faults/npark_on_vss.patch`) puts the source of the switch that parks sbus_n on vss instead of vgn, so every off N sampling switch holds its cell's whole gate voltage at zero gate drive. In the pair bench at ff_hot and 85 C (nominal devices, `signoff sim` on the patched copy) N_0's droop over its hold is 3.79% against 0.23% without it, and the droop_85c row fails, which is how the faults check catches it in three pair runs. The model takes that droop from its deck: at ff_hot, seeds 1 and 2, k_n is 132 to 196 per second against about 8, and qmis_pct 1.35 and 1.92% against 0.14 to 0.17%. A first fault of this kind, each N cell's nfet dummy wired to the switch's own phase, moved e_n by about 1.1 points and the model's qmis_pct to 1.15% at tt, but the faults check reran the model row's 60 runs for it at two jobs, 16 minutes of wall time in run G, so it was replaced. A fault in the P cells is not seen by the model or the channel: T carries it into every N cell (`doc/failures.md`, Real-number model).

## Use

Three commands set up and run the project, from its root:

```
make all      # the sequencer, the model's frame bench, the generated netlists and the drawn N array (build/layout/rq_narray.gds)
make test     # the project's tests (pytest)
make demo     # the whole channel at tt (about 10 minutes): shows its progress, prints its figures, writes build/demo/channel_tt.png
make datasheet RUN=build/signoff RUN_NAME="G, .ci/run on a clean clone of ..."
              # the datasheet's plots and tables from a finished sign-off's runs, after the droop-curve and noise benches and the pair bench's three nominal runs (2 min 19 s in run K)
```

`make seq` runs the sequencer's testbench and reset test, `make flow` the OpenROAD flow in `build/flow`, and `make flow-png` draws the routed block into `doc/plots/rq_seq_routed.png`. `make crossings` runs each block's shortest bench at the six crossed corners, and `make extract-rc` extracts the N array with wire resistance and prints the shift of the pair bench's held currents. Both stay out of CI.

The project needs the command `signoff` (`signoff help`), which judges the design against the specification's rows at the typical, slow-cold and fast-hot corners. `signoff run signoff/runquil.toml` and `signoff run signoff/rq_narray.toml` print the verdict on their last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the list of open items in `signoff/pending`, which `.ci/run` prints. The tools are ngspice, Icarus Verilog, Magic, Netgen, KLayout, Yosys, OpenROAD and OpenROAD-flow-scripts (`$FLOW_HOME`, default `/opt/orfs/flow`) as installed on the machine, and Python 3 with NumPy, pytest and matplotlib, which `.ci/run` installs.

## Blocks

| block | file | function |
|---|---|---|
| rq_bias | cells/rq_bias.spice | copies of the 5 uA reference for the boosters, the output stage and the IDAC, with an input clamp for a missing core supply |
| rq_idac | cells/rq_idac.spice | 5-bit current-steering IDAC, 23.75 to 39.25 uA in 0.5 uA steps, thick-oxide output cascode |
| rq_ncell, rq_narray | cells/rq_ncell.spice, cells/rq_narray.spice, layout/rq_narray.tcl | NMOS memory cell (40/4 um nfet_01v8, 2 pF MIM hold in two units, transmission-gate sampling switch with dummies), 32 cells and a dummy at each end, drawn |
| rq_pcore, rq_pcell, rq_parray | cells/rq_pcore.spice, cells/rq_pcell.spice, cells/rq_parray.spice | PMOS memory cell (120/2 um pfet_g5v0d10v5, 2 pF hold to vddh), its two level shifters, 33 cells with T as cell 32 |
| rq_ls | cells/rq_ls.spice | 1.8 V to vddh level shifter with cascoded pull-downs, no static current, wakes with its output low |
| rq_booster_n, rq_booster_p | cells/rq_booster_n.spice, cells/rq_booster_p.spice | folded-cascode OTAs that hold xn at VREFN and xp at VREFP |
| rq_out | cells/rq_out.spice | cascodes, out gate, dump, iso_n protection cascode, iso_p, sbus_n park, x-node parks, VREFN, VREFP and VGN_rep replicas |
| rq_dis | cells/rq_dis.spice | 50/0.5 um thick-oxide discharge switch from elec to vmid |
| rq_channel | cells/rq_channel.spice | the channel's top level, a netlist fragment that the benches include (generated by runquil/gen.py) |
| rq_seq | rtl/rq_seq.sv | the sequencer: frame, slot decode and the sampling-switch gating |

## Sequencer pins and frame

| pin | range | use |
|---|---|---|
| clk, rst_n, trig | 1.8 V logic | 1 MHz clock, asynchronous reset, start of one frame |
| n_cat[4:0], n_ano[4:0] | 0 to 31 | enabled cells minus one in each phase |
| t_phase[7:0], t_gap[7:0], t_dis[7:0] | slots of 1 us | phase width, interphase gap (at least 2), discharge time |
| trim[4:0] | 0 to 31 | unit current 23.75 + 0.5 x code uA |
| dis_en, cat_first | 1.8 V logic | discharge enable, cathodic phase first |

Every pin is captured when trig is taken, and trig is ignored until the frame ends. A frame is 32 P refresh slots, 64 slots that alternate between T and an N cell, one settle slot that runs the first phase's path into the dump, the first phase, the gap, the second phase, one slot that runs the second path into the dump, and the discharge. The out gate alone makes both edges of each phase. A sampling switch closes for the high half of its slot and opens at the falling edge. In reset and between frames the dump is on and, with dis_en, so is the discharge switch.

## Sequencer testbench and flow

The testbench `benches/seq_tb.sv` drives rq_seq and the real-number channel model (`model/rq_channel_rnm.sv`) with every error of the model at zero. A reference frame is built from the pins as they were at the edge that took trig, and every output is compared with it 250 ns into the high half and into the low half of every slot, between frames too. Further checks read the lines alone: a settle slot with the path on the dump before each phase, the out gate closing a slot after its path turned on and opening a slot before the path turns off, at least two gap slots, no N path while a P cell or T samples and no P cell but T while an N cell samples, every cell sampled exactly once a frame (T 32 times), and sampling switches that close only at a rising edge and open only at a falling one. At the end of each frame the charge of each phase, integrated from the model's electrode current and read from the model's q_cat and q_ano, must equal (n + 1) x Iu(trim) x t_phase within 0.001% and 0.01%, and with equal cell counts the two phases must agree within 1 ppm. A frame that delivers the wrong cells or the wrong time therefore fails. The testbench prints a line for each failed check (the first 60) and then `frames`, `checks` and `failures`. A watchdog ends it after 50,000 clock cycles without the `failures` line, which the bench then reports as missing.

| part | frames |
|---|---|
| nominal | 32 cells, 20 us phases, a 4-slot gap and 6 discharge slots: cathodic first and anodic first with dis_en set, then with dis_en clear, each followed by 40 idle slots |
| times | t_phase and t_gap each at 0, 1, 2 and 255 in both phase orders, t_dis taking 0, 1, 2 and 255 in turn with dis_en set in two frames of three, unequal n_cat and n_ano and a new trim code in every frame (32 frames) |
| captured settings | every pin changed and trig pulsed once the frame has reached a slot in refresh of P, refresh of T or N, settle, the first phase, the gap, the second phase, the tail or the discharge (9 frames), and trig raised in the last slot of a frame, which must be taken at the following edge only |
| reset | rst_n asserted in refresh of P, T and N, settle, the first phase, the gap, the second phase, the tail, the discharge and idle, with dis_en set and clear, held for two slots and released, then a whole frame |

In reset every select, sampling switch, path and the out gate must be open and the dump on, and with dis_en set the discharge must be on. The reset test `benches/seq_unknown_tb.sv` starts with rst_n and every input unknown and the clock running, asserts rst_n before the first rising edge, gives the inputs their levels while reset is held, releases it and runs a frame. It counts the output bits that are X or Z 250 ns into each half period over 6 slots of reset and 200 slots after the release, and prints `reset_unknown`. Reset is asserted ahead of every clock edge because Icarus takes an unknown condition as false, and an edge with rst_n unknown would hide a register that reset leaves out.

`flow/run.sh` runs the kit's stock OpenROAD flow (`$FLOW_HOME`, platform sky130hd) on `rtl/rq_seq.sv` with `flow/config.mk` and `flow/rq_seq.sdc`, in a work folder outside the sources (`$SIGNOFF_DIR/flow` in the flow bench, `build/flow` with `make flow`). It repairs and times two corners, slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V), the kit's nearest views around the core's 1.62 to 1.98 V and 0 to 85 C. At 1.60 V the cells are slower cold than hot, so the cold view is the slow one.

| constraint | value | reason |
|---|---|---|
| clock | 1000 ns, 1.2 ns transition, 0.25 ns uncertainty | the 1 MHz clock; the chip's clock driver must give edges of 1.2 ns or less |
| derate | 0.95 early, 1.05 late | the specification's 5% |
| inputs | 300 ns at most and 1 ns at least after the rising edge, driven by a buf_2 | pins from the chip's registers on the same clock |
| lines to the analog blocks | 0.2 pF, settled within 10 ns of the edge that moves them and never ahead of it | a level shifter or a switch gate at the far end of an array up to 0.9 mm long |
| sampling lines | rise within 10 ns of the rising edge, fall within 10 ns of the falling edge; smpb_n is not timed against its smp_n | the clock gated by a latch and an AND gate. The charge-mismatch figures, qmis_stretch at tt among them, hold for each smp_n and its smpb_n switching together, as every bench drives them. Where smp_n falls after its smpb_n rises, the N dummy turns on while the nfet half of the switch is still closed, every N cell holds less current, and those figures do not apply |
| busy | 20 fF, 300 ns | the chip's logic |
| hold margin of the flow's repair | 0.2 ns | |

The sampling lines come from latches that are open while clk is low, each followed by an AND gate with clk, as in a clock gate. Their edges are timed from the clock through the AND gates. The paths from the latches through the AND gates to the ports are false paths, because a latch output passes its gate only while the latch is closed, and each latch's setup to the rising edge stays timed. Since the resizer counts the gated lines as clock nets and never repairs them, every port gets a buf_4 when the flow buffers its ports.

The figures below come from run G, where the seq bench took 4 s of wall time and the flow bench 251 s of wall time and 5.6 CPU-minutes on two threads. The slack is the worse of the two corners, as the flow bench prints it.

| figure | run G | row |
|---|---|---|
| setup slack (ns) | 2.60 | flow_setup, at least 0 |
| hold slack (ns) | 0.178 | flow_hold, at least 0 |
| routing DRC violations | 0 | flow_violations, at most 0 |
| slew and capacitance violations | 0 and 0 | none |
| failed checks of the testbench | 0 of 397,559 in 69 frames | seq_bench, at most 0 |
| unknown output bits | 0 in 413 samples | seq_reset, at most 0 |

The routed block is 208 x 208 um, with 1,982 cells and 17,378 um2 of cell area besides the fill: 190 flip-flops and latches, 601 logic gates and 28 inverters, 361 clock buffers and inverters, most of them on the 65 gated sampling lines, 263 port and hold buffers and 539 tap cells. The hold repair buffers the inputs, whose 1 ns minimum delay is shorter than the clock's insertion delay. With the clock's 1.2 ns edge at its pin the flow reports no slew or capacitance violation; a 1.5 ns edge put the first two clock buffers at 1.51 and 1.50 ns against the library's 1.5 ns. With the hot slow view (ss_100C_1v60) the worst setup slack was 3.60 ns, against 2.60 ns with the cold one, which is the slower at 1.60 V.

![The routed sequencer](doc/plots/rq_seq_routed.png)

## Benches

| bench | kind | what it runs |
|---|---|---|
| channel | command (`python3 -m runquil.channel channel`) | the whole channel with rq_seq in d_cosim, one frame at 1 mA and 20 us phases into the electrode, and the overstress scan of every device over the frame |
| comp | command (`python3 -m runquil.channel comp`) | two frames back to back, cathodic first and then anodic first, with the electrode swept from 0.5 V to vddh - 0.7 V by a source in each phase, and the overstress scan over both frames and the idle slots between them |
| startup | command (`python3 -m runquil.startup`) | the whole channel powered up with vddh first and with vdd first, reset held: the charge through the electrode before reset is released, and the overstress scan |
| pair | command (`python3 -m runquil.pair`) | the calibrate-and-hold run of one cell pair: IDAC to P_0, T and N_0 through the real output stage, 100 us phases, early and late reads of the held currents (both with the IDAC off, each path left on the dump between its read and its next use), plain mirrors, and a read of each cell near its end of compliance; it also prints the currents that a model extracts from |
| settle | command (`python3 -m runquil.pair settle`) | P_0 and N_0 sampled in the frame's 500 ns window and in a window seven times longer, at chgtol 1e-16 |
| model | command (`python3 -m runquil.model`) | the model's cut of the calibrate-and-hold deck at the run's corner and seed, the model's parameters taken from it, one frame of the model at 1 mA and 100 us phases, and a 1000-pulse train with the discharge switch disabled |
| idac | deck benches/idac.sp | all 32 codes in one transient, one code a microsecond, the mean output current over the second half of each |
| stab | deck benches/stab.sp | the loop broken at each booster's input, at both compliance ends, with one cell and with 32 cells; the idle cells keep their sampling switches closed, so their hold gates sit at the reference gate as after a refresh |
| narray | deck benches/narray.sp | the extracted N array alone: droop of cells 0, 16 and 31 over 307 us at 85 C |
| seq | command (`python3 -m runquil.seq`), no corners | the power-up reset test (`benches/seq_unknown_tb.sv`) and the self-checking testbench of rq_seq around the channel model (`benches/seq_tb.sv`), in Icarus |
| flow | command (`python3 -m runquil.flow`), no corners | rq_seq through the stock OpenROAD flow on sky130hd (`flow/run.sh`), and the routed block's slack and DRC count from the flow's own reports |
| ls, bias, ncell, pcell, outstage, idac_on | decks, no row | block benches used while designing and at the crossed corners |

The decks start from a supply ramp over 2 us, since the whole channel's operating point does not converge from rest. The whole-channel benches (channel, comp, startup) run rq_seq in d_cosim (`sim/rq_seq_bridge.spice`, generated by `runquil/gen.py`). Its clock is a digital source whose edges the bench writes into the run's folder, 1.5 ns into each half period: an analog clock source put a breakpoint on every edge, about 20 timepoints each where no line moves. The other pins enter through threshold bridges, and every line leaves through a bridge with 2 ns edges and a kit driver's 1.2 kohm. Figures are computed by the package `runquil` (charge, mismatch, INL, phase margin, droop, settling and the overstress scan), whose tests are in `tests/`. The overstress scan holds thin-oxide devices to 2.0 V across any two terminals and g5v0d10v5 devices to 5.5 V from the gate and 10.5 V across the channel. An excursion of 10 ns or more counts however small, and a shorter one once it passes the rating by 2%.

## CPU time

ngspice's analysis time of each run, as it reports it (rusage), from the logs of run G, where up to eight simulations ran at once on this 8-core machine. The idac, stab and narray decks print no rusage, so their entries are the wall time of each run from its deck to its log, and the seq and flow entries are wall time too. Repeats under different load vary by up to a third, so the iteration counts are the better guide to a change.

| bench | one run at tt | the other corners | runs in a sign-off | time in run G |
|---|---|---|---|---|
| channel | 515 s (10,754 timepoints), and 29 s for the model's deck | 573 and 34 s ss_cold, 492 and 20 s ff_hot | 3 | 28 min |
| comp | 976 s (20,648 timepoints, two frames) | 1,022 s ss_cold, 896 s ff_hot | 3 | 48 min |
| pair | 25 to 36 s with mismatch, 42 s nominal at 85 C | 26 to 42 s ss_cold, 38 to 46 s ff_hot | 33 (ten seeds at each corner, nominal at 85 C) | 20 min |
| model | 17 to 28 s of ngspice, and about 7 s of vvp (the 1000-pulse train) | 19 to 28 s ss_cold, 15 to 29 s ff_hot | 60 (20 seeds at each corner) | 23 min of ngspice, about 34 min in all |
| settle | 112 s | 118 s ss_cold, 111 s ff_hot | 3, and 3 more for the planted circuit fault | 6 min, and about 5 for the fault |
| startup | 14 s and 17 s (two orders) | 19 and 14 s ss_cold, 13 and 11 s ff_hot | 3 | 1.5 min |
| idac | 11 s a run (wall) | 11 s ss_cold, 10 s ff_hot | 30 | 5 min (wall) |
| stab | 43 s (wall, eight AC sweeps) | 51 s ss_cold, 28 s ff_hot | 3 | 2 min (wall) |
| narray | about 25 s (wall) | about 25 s | 3 | 1.3 min (wall) |
| seq | 4 s (wall), no corners | | 1, and 1 more for the planted logic fault | 0.1 min |
| flow | 251 s (wall), 5.6 CPU-minutes on two threads, no corners | | 1 | 5.6 min |

Run H took 1,920 s of wall time from clone to verdict and 155.7 CPU-minutes of user time, as `.ci/run` prints them, against the 40 minutes and 180 CPU-minutes allowed. Its spec check took 1,652 s, most of it waiting on comp, which the sign-off starts after the model's and the pair's runs, and its faults check 190 s. Run G, with the first fault of the model's row, took 2,744 s and 189.2 CPU-minutes, of which 962 s was the faults check rerunning the model's 60 runs at two jobs. Run E, before the model, the sequencer's testbench and the flow, took 1,606 s and 120.2 CPU-minutes. A repeat on commit 4d5b71a (run J), whose changes after run H are tidier code with the same figures, gave the same values to the last digit in 1,220 s and 100.9 CPU-minutes; the analysis of comp's three runs took 1,709 s there against 2,894 s in run G, so the same work varies by a third or more with the machine's state, and run H's figures are the ones to plan with. Run K gave the same values in 1,281 s and 102.2 CPU-minutes. On a 2-core machine run H's work would take at least 78 minutes.

Three changes since run A cut the time:

- The pair deck leaves each path on the dump from its read to its next use, reads both holds with the IDAC off, and runs at the whole-channel decks' reltol of 1e-3: 8,022 Newton iterations at tt and 85 C against 18,804. Against a run at reltol 1e-5 the held currents moved by at most 0.035%, qmis_pct by 0.026 points and droop_pct by 0.016 points (ff_hot at 85 C, the worst of tt, tt with mismatch and ff_hot). At tt and 85 C with two other simulations on the machine (`signoff sim`, commit 43bc616) it took 21 s of analysis; among eight runs in run E it took 22 to 39 s, against the 30 s that the plan sets.
- The stab deck keeps the idle cells' sampling switches closed (`doc/failures.md`, Output stage): 26 to 33 s a run in run E against about 160 s in run A.
- The sequencer's clock is a digital source: at tt the channel frame took 59,460 iterations against 62,627, comp 110,598 against 118,239 and the start-up bench 1,481 and 1,605 against 2,771 and 2,980.

Device evaluation is three quarters of every whole-channel run. The channel holds 1,396 MOSFETs and most of its timepoints fall within 10 ns of a clock edge in the 96 refresh slots, so comp's two frames and the channel's one are two thirds of the whole. Options that cut more (device bypass, trapezoidal integration, looser truncation, a looser tolerance in the settling deck) moved the held currents by 0.1 to 1.2% or the settling error by up to 54 ppm and were not kept; `doc/failures.md` gives their figures.

## Documents

- `doc/datasheet.md`: the datasheet for a designer who integrates the channel, with its pins, frame, results at every corner and main curves.
- `doc/design_review.rst`: the review of the architecture and of the first cut, with the case, fix, covering run and present figure of each finding.
- `doc/failures.md`: design failures met so far, with cause and fix.
- `signoff/pending`: every row not met yet, with its figure and reason, and every part of the specification not built yet.
- `layout/README.md`: the N array's layout, its floorplan, layers, straps and ports.
