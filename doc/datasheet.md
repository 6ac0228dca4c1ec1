# Runquil datasheet

Runquil is one biphasic current-stimulator channel for SKY130, delivered as hand-written SPICE subcircuits with a synthesisable SystemVerilog sequencer. It drives an electrode of 1 kohm in series with 1 uF with up to 1 mA in each phase, from a 1.8 V core supply and a 5 V output supply. Both phase currents are held in current-memory cells that are refreshed from one reference current before every pulse, so the cathodic and anodic charges match without relying on device matching. The amplitude is a count of enabled cells of 31.25 uA each, from 1 to 32.

Before each pulse the sequencer refreshes, one cell per 1 MHz clock, 32 PMOS cells straight from a trimmed reference IDAC and 32 NMOS cells from a PMOS transfer cell T that is sampled again from the IDAC before each of them. Every cell is sampled diode-connected around its own regulated cascode, at the drain voltage at which it will later deliver.

## Key parameters

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| core supply vdd | 1.62 | 1.8 | 1.98 | V |
| output supply vddh | 4.5 | 5.0 | 5.5 | V |
| temperature | 0 | 27 | 85 | C |
| clock | | 1 | | MHz |
| clock edge at the clk pin | | | 1.2 | ns |
| reference current into ibias | | 5 | | uA |
| unit current, trim code 0 to 31 | 23.75 | 31.25 | 39.25 | uA |
| cells per phase | 1 | | 32 | |
| phase current at 32 cells, trim code 15 | | 1 | | mA |
| phase width t_phase | 1 | | 255 | us |
| interphase gap t_gap | 2 | | 255 | us |
| discharge time t_dis | 0 | | 255 | us |
| electrode voltage in a phase (compliance) | 0.5 | | vddh - 0.7 | V |

The figures below are measured, in the run named in the table's first line. The typical column is the worst value at tt (over its mismatch seeds where a row has them), and the worst column is the worst value over tt, ss_cold and ff_hot. The limits are the specification's.

<!-- key: written by python3 -m runquil.datasheet from the run that it names; edit that, not this -->
Run K, .ci/run on a clean clone of commit b157369.

| figure | typ (tt) | worst | limit |
|---|---|---|---|
| charge mismatch, whole channel, 1 mA and 20 us phases | 0.09333 | 0.2393 (ff_hot) | at most 1 % |
| charge mismatch, model, 1 mA and 100 us phases, 20 seeds | 0.07551 | 0.1809 (ff_hot) | at most 1 % |
| charge mismatch at one cell, with mismatch | 0.07005 | 0.1964 (ff_hot) | at most 3 % |
| output current error, 0.5 V to vddh - 0.7 V | 0.2338 | 0.3184 (ff_hot) | at most 1 % |
| trim IDAC INL, with mismatch | 0.2608 | 0.264 (ss_cold) | at most 0.5 LSB |
| held-current droop over 307 us at 85 C | 0.2242 | 0.2284 (ff_hot) | at most 1 % |
| booster phase margin | 59.29 | 56.84 (ff_hot) | at least 55 deg |
| settling error when a sampling switch opens | 32.26 | 56.55 (ff_hot) | at most 100 ppm |
| supply current between pulses | 72.2 | 72.2 (tt) | at most 120 uA |
<!-- end of key -->

## Block diagram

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

The node nout sits between the two regulated cascodes. In a phase the out gate joins it to the electrode. In a refresh slot the out gate is open and nout is the sampling node, joined to the sampled cell's hold gate through iso_p or iso_n and the cell's sampling switch. iso_n is a thick-oxide protection cascode with its gate at about 2.3 V, so sbus_n stays below about 1.2 V while nout still holds the transfer cell's gate voltage. Between frames the dump holds nout near vmid, xp is parked on vddh and xn on a diode node, so the idle side never follows what the other side does to nout.

| block | devices | function |
|---|---|---|
| rq_bias | 5 V and 1.8 V MOS | copies of the 5 uA reference for the boosters, the output stage and the IDAC |
| rq_idac | nfet_01v8 units, g5v0d10v5 output cascode | 23.75 uA plus five binary bits of 0.5 uA, on only in P and T refresh slots |
| rq_narray | nfet_01v8, 2 pF MIM hold | 32 N memory cells (40/4 um) and a dummy cell at each end, drawn |
| rq_parray | pfet_g5v0d10v5, 2 pF MIM hold | 32 P memory cells (120/2 um) and the transfer cell T, with their level shifters |
| rq_booster_n, rq_booster_p | g5v0d10v5 | folded-cascode OTAs that hold xn at VREFN and xp at VREFP |
| rq_out | g5v0d10v5, nfet_01v8 | cascodes, out gate, dump, iso_n, iso_p, park switches and the VREFN, VREFP and VGN_rep replicas |
| rq_dis | nfet_g5v0d10v5 | 50/0.5 um discharge switch from elec to vmid |
| rq_seq | SystemVerilog | frame, slot decode and the sampling-switch timing |

## Pins

| pin | direction | range | use |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | core supply for the N array, the IDAC switches and the sequencer |
| vddh | supply | 4.5 to 5.5 V | output stage, P array, boosters and level shifters |
| ibias | input | 5 uA into the pin | the only bias of the channel |
| vmid | input | vddh/2 | electrode return and discharge target, driven off-block |
| elec | output | 0.5 V to vddh - 0.7 V in a phase | electrode |
| clk | input | 1.8 V logic, 1 MHz, edges of 1.2 ns or less | one slot per period |
| rst_n | input | 1.8 V logic | asynchronous reset, low active |
| trig | input | 1.8 V logic | starts one frame at the next rising clock edge |
| n_cat[4:0], n_ano[4:0] | input | 0 to 31 | enabled cells minus one, cathodic and anodic |
| t_phase[7:0], t_gap[7:0], t_dis[7:0] | input | slots of 1 us | phase width, interphase gap (2 or more), discharge time |
| trim[4:0] | input | 0 to 31 | unit current 23.75 + 0.5 x code uA |
| dis_en | input | 1.8 V logic | discharge enable |
| cat_first | input | 1.8 V logic | cathodic phase first when high |

Every input pin is captured when trig is taken, and trig is ignored until the frame ends. While rst_n is low every path, select, sampling switch and the out gate are open, the dump holds nout and the discharge switch is closed. After reset the discharge stays closed until the first trig whatever dis_en, so the charge that a reset in the middle of a phase leaves on the electrode is removed; from then on, with dis_en set it stays closed from the end of each frame until the next trig.

## Operating conditions

The channel is specified from 1.62 to 1.98 V on vdd, 4.5 to 5.5 V on vddh and 0 to 85 C. The clock comes from the chip at 1 MHz, and ibias must carry 5 uA into the pin before a frame starts. vmid is driven off-block at vddh/2 and must stay there through the discharge. The electrode seen by the channel is 1 kohm in series with 1 uF, returned to vmid. The supplies may come up in either order with rst_n low: every level shifter wakes with its output low, so every path, select, out gate and the discharge switch start open. This holds for nominal devices with 2 us supply ramps. With mismatch and a 200 us vddh ramp some seeds still wake with an output high (see Not covered).

The sign-off corners are these.

| corner | process | resistors and capacitors | vdd | vddh | temperature |
|---|---|---|---|---|---|
| tt | tt | typical | 1.8 V | 5.0 V | 27 C |
| ss_cold | ss | high | 1.62 V | 4.5 V | 0 C |
| ff_hot | ff | low | 1.98 V | 5.5 V | 85 C |

The droop row runs at 85 C at each of the three corners.

## Frame and timing

One frame is started by trig and runs one slot per clock period.

| slots | mode | path on | nout joined to | sampled |
|---|---|---|---|---|
| 0 to 31 | refresh of P cell j | P cell j | sbus_p | P_j |
| 32 to 95, even | refresh of T | T | sbus_p | T |
| 32 to 95, odd | refresh of N cell k | T and N cell k | sbus_n | N_k |
| 96 | settle | first phase's cells | dump | none |
| t_phase | first phase | n_cat + 1 or n_ano + 1 cells | elec | none |
| t_gap | gap, the last slot settles the second path | second phase's cells in the last slot | dump in the last slot | none |
| t_phase | second phase | n_ano + 1 or n_cat + 1 cells, never T | elec | none |
| 1 | tail | second phase's path into the dump | dump | none |
| t_dis | discharge with dis_en, then held on until the next trig | none | dump | none |

In a refresh slot the path is set at the rising clock edge. The sampling switch closes for the high half of the slot and opens at the falling edge as its dummy closes. Every charge-mismatch figure of this datasheet holds for each N cell's smp_n and smpb_n switching together, as every bench drives them, and the sequencer's constraints let each line move anywhere within 10 ns of its clock edge. Where smp_n falls after its smpb_n rises, the N dummy turns on while the nfet half of the switch is still closed, so every N cell holds less current and those figures do not apply. The out gate alone makes both edges of each phase, closing at the phase's first rising edge and opening at its last, before the path turns off, so the cathodic and anodic edges are alike. Refresh and settle take 97 us, so the first-refreshed cell holds for 97 + 2 t_phase + t_gap us before the end of the second phase (307 us at 100 us phases and a 10 us gap). With cat_first low the two phases swap.

## Results

The figures in this section come from the run named below. The netlist is the schematic of every block with the capacitance-only extraction of the drawn N array wherever a bench holds the array, unless the table says otherwise.

<!-- run: written by python3 -m runquil.datasheet from the run that it names; edit that, not this -->
Run K, .ci/run on a clean clone of commit b157369.
<!-- end of run -->

The table gives each row's worst figure at each corner, with mismatch samples and the 85 C runs folded into their corner. An empty cell is a row not measured at that corner, or a part not built yet.

<!-- results: written by python3 -m runquil.datasheet from the run that it names; edit that, not this -->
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

The same run gives these figures at each corner, several of them printed by the benches without a row of their own.

<!-- figures: written by python3 -m runquil.datasheet from the run that it names; edit that, not this -->
| figure | bench | tt | ss_cold | ff_hot | netlist |
|---|---|---|---|---|---|
| cathodic, anodic mean current (mA) | channel | 0.99746, 0.99839 | 0.9974, 0.99871 | 0.99647, 0.99886 | schematic with the extracted N array |
| charge mismatch, 1 mA, 20 us (%) | channel | 0.09333 | 0.1293 | 0.2393 | schematic with the extracted N array |
| supply current between pulses (uA) | channel | 72.2 | 71.2 | 73.9 | schematic with the extracted N array |
| current error across compliance: cathodic, anodic (cathodic first), anodic, cathodic (anodic first) (%) | comp | 0.211, 0.211, 0.234, 0.203 | 0.214, 0.166, 0.233, 0.19 | 0.3, 0.188, 0.278, 0.318 | schematic with the extracted N array |
| N booster phase margin, lowest of both ends and 1 or 32 cells (deg) | stab | 59.3 | 62.2 | 56.8 | schematic with the extracted N array |
| P booster phase margin, lowest of both ends and 1 or 32 cells (deg) | stab | 70.6 | 72.7 | 66.2 | schematic with the extracted N array |
| IDAC INL, worst code of the worst seed (LSB) | idac | 0.261 | 0.264 | 0.248 | schematic |
| IDAC current at code 15, range over seeds (uA) | idac | 30.5 to 32.1 | 30.45 to 32.08 | 30.58 to 32.07 | schematic |
| one cell pair, refreshed, range over seeds (%) | pair | 0.00029 to 0.0701 | 0.00145 to 0.0928 | 0.137 to 0.196 | schematic with the extracted N array |
| one cell pair, plain mirrors with their copies taken deselected, range over seeds (%) | pair | 14.2 to 17.5 | 13.6 to 17 | 14.1 to 17.2 | schematic with the extracted N array |
| the same with nominal devices, run by make datasheet: the held gates' shift at select (%) | pair | 16.67 | 16.13 | 16.45 | schematic with the extracted N array |
| the same, each seed less the nominal run: the plain mirrors' mismatch (points) | pair | -2.49 to +0.79 | -2.55 to +0.89 | -2.30 to +0.70 | schematic with the extracted N array |
| droop over 307 us at 85 C: N_0, P_0 (%) | pair | 0.224, 0.00334 | 0.203, 0.000184 | 0.228, 0.00873 | schematic with the extracted N array |
| droop over 307 us at 85 C: cells 0, 16, 31 (%) | narray | 0.2265, 0.2264, 0.2264 | 0.2085, 0.2085, 0.2085 | 0.2422, 0.2422, 0.2422 | extracted N array alone |
| settling error when the switch opens: P_0, N_0 (ppm) | settle | 20.2, 32.3 | 19.1, 27 | 8.87, 56.6 | schematic with the extracted N array |
| charge at power-up: vddh first, vdd first (pC) | startup | 0.74, 0.305 | 0.668, 0.332 | 0.812, 0.28 | schematic with the extracted N array |
<!-- end of figures -->

## Curves

`make datasheet` draws every plot from the run named above, except the droop curve, which comes from its own bench run at the same time, and the plain mirrors' nominal figure, which comes from the pair bench run at the same time with nominal devices at each corner's own temperature. Each plot names its run and netlist in its title.

### One frame

![One frame at tt](plots/frame_tt.png)

The electrode current and voltage over one frame of the channel bench at tt: the supply ramp, the 96 refresh slots and the settle slot, 20 us of cathodic current, the 2 us gap and 20 us of anodic current, then the discharge.

### Compliance

![Output current across compliance](plots/compliance_tt.png)

The comp bench runs two frames back to back, cathodic first and then anodic first, and a source sweeps the electrode from 0.5 V to vddh - 0.7 V in each phase. The plot gives the error of the delivered current against 1 mA over each sweep at tt, leaving out the first microsecond of each phase as the bench does, so each sweep starts near 0.7 V. The worst error at each corner is in the results table (compliance row).

### Trim IDAC

![IDAC transfer and INL](plots/idac_tt.png)

The unit current and its integral non-linearity against the end-point line, in measured LSB, over the 32 trim codes of each of the ten mismatch seeds at tt.

### Droop at 85 C

![Held current against hold time](plots/droop_85c.png)

The droop_curve bench refreshes cell 0 of the extracted N array and one P memory cell (rq_pcore, schematic, with its controls driven at vddh level in place of its level shifters) from a 31.25 uA bench reference, and reads each held current at ten hold times at tt and 85 C, nominal devices. A read selects the cell for 1.5 to 2 us with its drain held as in delivery. The hold time runs from the opening of the sampling switch. The lone P cell has no other switches on its sampling bus, so its droop can differ from P_0's in the pair bench, and both stay about two orders below the N cell's. The row itself (droop_85c) is judged by the pair and narray benches at every corner.

<!-- droop: written by python3 -m runquil.datasheet from the run that it names; edit that, not this -->
droop_curve bench run by make datasheet beside run K, .ci/run on a clean clone of commit b157369.

| read | N cell 0: hold (us) | change (%) | P cell: hold (us) | change (%) |
|---|---|---|---|---|
| 1 | 1.1 | +0.0000 | 2.4 | +0.0000 |
| 2 | 25.1 | -0.0177 | 25.4 | +0.0003 |
| 3 | 50.1 | -0.0360 | 50.4 | +0.0007 |
| 4 | 100.1 | -0.0727 | 100.4 | +0.0010 |
| 5 | 150.1 | -0.1095 | 150.4 | +0.0013 |
| 6 | 200.1 | -0.1462 | 200.4 | +0.0016 |
| 7 | 250.1 | -0.1830 | 250.4 | +0.0020 |
| 8 | 308.1 | -0.2256 | 309.4 | +0.0024 |
| 9 | 400.1 | -0.2932 | 400.4 | +0.0028 |
| 10 | 500.1 | -0.3668 | 500.4 | +0.0031 |
<!-- end of droop -->

### Booster loops

![Booster loop gain and phase](plots/stab_tt.png)

The stab bench breaks each booster's loop at its input and sweeps it with one cell and with 32 cells delivering, at both ends of compliance. The margins at the other corners are in the table of figures.

### Refreshed cells against plain mirrors

![Refreshed and mirrored cell pair](plots/mirror.png)

The pair bench runs one cell pair through the real output stage, once refreshed and once with plain mirrors in place of refresh. For the mirrors, P_0 takes T's gate and N_0 takes N_1's while T and N_1 are sampled from the IDAC. P_0 and N_0 are deselected then, with their drains at the rail and their memory devices in triode. When a select later puts a drain at the delivery voltage, the memory device's channel charge redistributes and the floating held gate moves. This shift, not device mismatch, makes most of mirror_qmis_pct: the nominal runs (black bars) give about 16% at every corner. What the seeds add to the nominal run at the same corner is the plain mirrors' mismatch, which the table of figures gives. A refreshed cell is sampled selected, at the drain voltage at which it delivers, and the gate of a plain mirror in a circuit is driven, so neither sees the shift. The mirror figures have no row and are given for comparison only. The refreshed figure is the qmis_one_cell row.

### Residual electrode voltage

The model bench runs the real-number model through 1000 pulses with the discharge switch disabled and writes the electrode voltage after each pulse.

<!-- residual: written by python3 -m runquil.datasheet from the run that it names; edit that, not this -->
![Residual electrode voltage](plots/residual.png)

| corner | model runs | pulses | residual after the last pulse, range over the runs (mV) |
|---|---|---|---|
| tt | 20 | 1000 | -20.38 to 75.51 |
| ss_cold | 20 | 1000 | -116.6 to 81.8 |
| ff_hot | 20 | 1000 | 112.2 to 180.4 |
<!-- end of residual -->

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so every noise figure here is an estimate from `.noise` and no transient figure of this datasheet contains noise. The noise bench holds one N cell (the schematic cell, the same devices as the drawn one) at 31.25 uA in two states. While sampling, the cell is diode-connected around its cascode through its closed sampling switch, and the output noise on the hold node integrated over the loop's whole band is the noise that the switch freezes when it opens. Multiplied by the memory device's gm/I it gives the error of the held current in one refresh. In delivery, with the switch open and the gate held, the bench reads the noise of the current that the cell delivers through its cascode. The booster and the reference are noiseless stand-ins, and iso_n is left out of the sampling loop because the kit gives a fully-on nfet_g5v0d10v5 negative thermal noise. Cells are taken as independent, so 32 cells give the one-cell figure divided by the square root of 32. Each N cell samples T just after T was itself sampled, so an N cell's held current carries T's sampled noise as well as its own, about the square root of 2 times the one-cell figure. The refresh is expected to remove most of the memory device's flicker noise below a few kilohertz, because the cell is sampled again before every pulse, but no analysis here shows it.

<!-- noise: written by python3 -m runquil.datasheet from the run that it names; edit that, not this -->
| estimate (noise bench run by make datasheet, tt, 27 C, schematic N cell, nominal devices) | value |
|---|---|
| gm/I of the memory device, from a 1 % step of the sampled current | 12.1 1/V |
| noise on the hold node while sampling, 1 Hz to 10 GHz | 56 uV rms |
| the same against kT/C on 2 pF at 27 C (45.5 uV) | 1.23 |
| held current error it leaves at the switch's opening, one cell | 676 ppm rms |
| the same for 32 cells, independent samples | 120 ppm rms |
| delivered current noise of one cell, 1 kHz to 1 MHz | 23.2 nA rms (742 ppm of 31.25 uA) |
| the same for 32 cells at 1 mA, independent cells | 131 ppm rms |
| delivered current noise density of one cell at 1 kHz and 100 kHz | 200 and 29.5 pA/rtHz |
<!-- end of noise -->

## Area

Only the N array is drawn. Its size is the bounding box of `build/layout/rq_narray.gds`, which `make layout` writes.

<!-- area: written by python3 -m runquil.datasheet from the run that it names; edit that, not this -->
| block | width | height | area |
|---|---|---|---|
| drawn N array (32 cells and two dummies) | 884 um | 76 um | 0.0672 mm2 |
<!-- end of area -->

The other blocks are schematics with estimated wire loads, and their area is not given.

## Idle current

The supply current between pulses is the current from vdd and vddh together over the last 3 us of the channel bench, after the frame, with the discharge switch held on and the IDAC off. It is the idle_current row, which is judged at tt alone against 120 uA, and the table of figures gives it at every corner.

## Not covered

<!-- open: written by python3 -m runquil.datasheet from the run that it names; edit that, not this -->
- Rows that run K, .ci/run on a clean clone of commit b157369 did not meet, as its sign-off reports them:
  - overstress: 340 (at most 0) at ff_hot; 3 values from 0 to 340, 1 outside
  - comp_overstress: 338 (at most 0) at ff_hot; 3 values from 0 to 338, 1 outside
  - startup_overstress: 344 (at most 0) at ff_hot; 4 values from 0 to 344, 2 outside
<!-- end of open -->

- The overstress rows count every excursion past a device's rating that lasts 10 ns or more. At vddh = 5.5 V every thick-oxide gate driven rail to rail sits on its 5.5 V rating, and excursions of microvolts are counted there. Five attempts to bring the counts to zero are recorded (`doc/failures.md`, Device ratings at vddh = 5.5 V, and `doc/attempts/`), and the three rows stand as out of reach with those records.
- With mismatch and a 200 us vddh ramp some level shifters wake with their output high. The start-up bench ramps in 2 us only.
- The droop curve and the noise estimate are at tt with nominal devices only. The compliance, IDAC and loop-gain plots are at tt, and the other corners appear in the tables only.
- The capacitance-only extraction of the N array carries no wire resistance. An extraction with resistance, run outside the sign-off, moved the held N current by 13 ppm at most.
- No transient figure contains noise, and the noise figures are estimates.
- No block other than the N array is drawn, and no figure comes from an extraction of the whole channel.
