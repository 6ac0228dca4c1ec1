# Design failures

Each entry is a failure met while designing, with its cause and the fix.

## Memory arrays

- **N sampling switch too slow at ss_cold.** A 0.84/0.15 um nfet half gave 47 kohm with the hold node at 0.72 V and 1.62 V of gate drive, and the cell settled to 1420 ppm in its 500 ns window. The nfet half was widened to 2 um (dummy 1 um), which settles to 4.8 ppm in the cell bench.
- **False droop from the simulator.** A held current drifted by 0.14% at tt and 0.21% at ff_hot over 307 us. The cause was ngspice's default gmin of 1e-12 S on each hold node, about 2 pA, not a device. The benches that judge droop run with gmin lowered to 1e-15 S, and rshunt = 1e15 ohm keeps the operating point defined.
- **False settling error from the simulator.** The pair bench read settling errors of 537 and 455 ppm at ss_cold and 61 and 51 ppm at tt against the row's 100 ppm, where runs at reltol 1e-6 and 1e-7 give 60 and 60 ppm and 17 and 19 ppm. ngspice's default chgtol of 10 fC leaves the sampling switches' channel charge, a few fC, out of the truncation test, so the 500 ns samples came out up to 600 ppm off while the 3.5 us ones settled. The pair deck runs with chgtol=1e-16, which reads 64 and 75 ppm at ss_cold and 14 and 21 ppm at tt, at about twice the CPU time.
- **Operating point failed with gmin lowered.** The P bench's floating hold gates had no DC path, the operating point failed and fell back to a transient start, and CPU time rose threefold. rshunt and initial conditions on the floating gates mended it.
- **Stand-in xn floated high.** In the cell bench an unselected array left xn floating at 2.25 to 2.6 V, which read as an overstress. The bench ties xn to vrefn through 1 Gohm.
- **N memory device too close to saturation at ff_hot.** At 28/4 um the device had only 0.08 V above its saturation voltage with xn at 0.30 V. It was changed to 40/4 um (W/L 10), which gives 0.15 V of saturation voltage at tt and 0.18 V at ff_hot.
- **P memory device too close to saturation.** At W/L 30 the saturation voltage was 0.21 to 0.23 V against 0.30 V of drain room. It was changed to 120/2 um (W/L 60), 0.15 to 0.17 V.
- **P sampling switch too slow with 2 pF on nout.** A 0.84/0.5 um switch settled to 104 ppm. It was widened to 1.68/0.5 um with a 0.84/0.5 um dummy, 25 ppm at 2 pF.
- **Hold node's via stack too close to its MIM capacitor.** In the first drawing of the N array the stack from the memory device's gate bar to the capacitor's top plate had its metal3 0.38 um below the capacitor's bottom plate, and the xn plane on metal4 ended 0.33 um from the stack's metal4. DRC found 374 violations in 34 columns: MIM rules keep unrelated metal3 1.34 um from the capacitor (capm.11, capm.2b_a), and metal3 and metal4 wider than 3 um need 0.4 um of space (met3.3d, met4.5b). The stack now changes to metal4 1.5 um below the capacitor, and the xn plane ends 0.45 um below the stack: no violation.
- **N booster's phase margin lost to the xn strap.** With xn drawn on metal5 (20.5 um) over a metal4 plane (19.2 um), 0.79 ohm end to end, the extraction put 791 fF of wiring on xn against the 300 fF that the schematic had estimated, and the stab bench gave the n booster 54.8 degrees with one cell at elec = vddh - 0.7 V at ff_hot, against 55. Per unit of resistance metal5 adds less capacitance than metal4, so xn is now metal5 alone, 28 um wide (0.92 ohm), with the capacitors raised 7.5 um to make room: 582 fF and 57.7 degrees.
- **Droop bench stopped on the schematic array.** With the bench amplifier that holds xn written as a clamped behavioural source, ngspice stopped with 'Timestep too small' at xn when the centre cell was selected for its late read. A linear controlled source holds xn instead, and the run completes: 0.124% at tt and 85 C on the schematic.
- **Droop reads without a point.** Mean-value measures over 0.7 us read windows failed with 'out of interval', because the timestep grows to more than a microsecond while the cells hold. The bench amplifier leaves no ripple, so each read now takes the settled current at one instant.
- **Droop-curve bench over its CPU budget.** The first droop_curve deck read P cell 0 inside the whole schematic P array, whose 66 level shifters took the deck to 146 s of analysis at tt and 85 C against the minute allowed. The P side is now a lone rq_pcore with its controls driven at vddh level, and the deck takes 16 s with the N cell's curve unchanged (0.2256% at 308 us in both). The lone P cell's change at 309 us is 0.0024% against 0.0056% in the array, since its sampling bus carries no other switches.

## IDAC

- **IDAC bench without an operating point.** The bench solved one operating point per code. With mismatch, 5 of the 30 runs of a sign-off gave no figure: at some code ngspice's gmin stepping, source stepping and transient fallback all failed, with the matrix singular at the summing junction sj. The bench now runs one transient from a supply ramp, steps the code once a microsecond and reads the mean output current over the second half of each step; the current settles to 10 ppm within 0.25 us of a code change at ff_hot. All 30 runs of the row (ten seeds at each corner) then gave a figure.
- **IDAC bench slow at ff_hot.** In that transient the static logic nodes at 85 C (gon4, the NAND stacks, the level shifter's lsu) moved by a few mV from one timepoint to the next, Newton took about 30 iterations a timepoint, and 5 us cost 44 s against 9 s at tt. Raising abstol from 1 pA to 10 pA, 0.4 ppm of the smallest output, cut that to 9 s; a whole ff_hot run still took 108 to 169 s. The cause was the floating cascode drains of the next entry, and with them held the run takes 5.4 s of analysis at ff_hot (3.3 iterations a timepoint, 2,556 timepoints against 6,631) with the same INL, and abstol is back at ngspice's default.
- **Cascode drains floating while the IDAC is off.** With on low, both steering switches of every bit were open, so the cascode drains (x0 to x4 and xf) floated and leaked to ground. At turn-on the dump switches' gates fell from vdd and kicked those drains 50 mV below ground, which put 2.044 V across xsof and 2.025 V across xso4 at ff_hot, past the thin devices' 2.0 V. The dump gates are now pulled to ground while on is low, so every bit rests on the dump and no gate of a steering switch moves at turn-on. The turn-on bench (idac_on) then shows no thin device past 2.0 V from this cause.
- **Stack nodes floating below ground.** The middle node of a NAND stack floats once its lower device turns off. In the enable NAND it sat at ground after en fell and was kicked 55 mV below it when on fell a slot later, 2.034 V across xenbna for 1 us; in each trim NAND a trim bit falling at turn-on did the same (2.04 V across xsel4na). en now drives the lower device of the enable NAND, so its middle node rests a threshold below enonb, and each trim NAND's middle node carries 20 fF, which holds the kick to a few millivolts.
- **Miller kicks past 2.0 V.** At 1.98 V a fast input edge pushed a gate's output up to 32 mV past the rail before the output moved: onb as on rises and as the six transmission gates on it switch, enok and enokb as enon and ls rise, sel as gon rises. MIM loads of 10 to 40 fF on those nodes and a wider onb pull-down hold the worst to 2.006 V for 0.34 ns in the turn-on bench at ff_hot, against 2.044 V for 1.6 ns before.

## Level shifter

- **Output undershoot past the thick-oxide rating.** The first shifter drove its thick-oxide pull-downs straight from the 1.8 V input. Their gate-drain capacitance took the falling output 0.23 V below ground at tt and 0.32 V at ff_hot, which put 5.8 V across the pfets that the output drives when vddh is 5.5 V. The pull-downs are now thin-oxide devices under thick-oxide cascodes whose gates sit at vdd, so no gate edge reaches the output. The undershoot is 0.06 V at ff_hot.

- **Shifters woke either way with vddh before vdd.** With the core supply down, the input side of rq_ls is dead and its cross-coupled loads alone set the state. In a wake deck at tt, 5 of 8 seeds woke with out high, and in the whole channel (start-up bench, tt, vddh first) the out gate woke closed with the P cascode's clamp released, and 3.6 pC passed through the electrode. A 20 fF MIM from outb to vddh and a minimum thick nfet from out to ground, gated by outb, now make every shifter wake with out low with nominal devices, and in a plain ngspice wake deck with 8 seeds at each corner, 2 us and 200 us ramps and up to 40 fF on outb. Under the sign-off's ngspice settings some seeds still wake high at the 200 us ramp (see Open). The edges slowed from 1.0 to 1.7 ns at tt. The start-up bench now gives 0.65 to 0.79 pC at the three corners, the charge of the electrode's wiring as vmid ramps.

## Bias

- **Reference pin with the core supply down.** With vddh first and the reference current arriving with it, vcas sat at 0 V, the input cascode was off, and the 5 uA reference charged ibias to 21 V. When vdd then ramped, ngspice stopped with 'timestep too small' at xbias.nb. A long diode-connected nfet from ibias to the mirror's drain now carries the reference while vcas is missing, and the pin stays at 1.29 V at tt. In operation it sees only the cascode's drain-source voltage and stays below threshold: the IDAC reference moved by less than 0.0001% at ff_hot in the bias bench.

## Output stage

- **Output current lost into the body.** With their bodies on the rails, the thick-oxide output cascodes sent up to 20% of their current into the body at 4 V across them, and that current bypassed the cells. Both cascodes now sit in isolated wells with the body on the source.
- **Booster gain lost into the well.** At ss_cold the thick-oxide pfet cascodes of the N booster's mirror sent several percent of their current into the well above 2 V, which took the gain below 50 dB. The cascodes of both boosters' mirrors now sit in their own wells on their sources.
- **Idle xp above vddh.** The P cascodes' wells sit on xp, so each cascode's drain junction couples nout into the idle xp. A reduced output-stage deck at tt (a T slot into N_0, then a cathodic phase with the electrode swept from 0.5 V to 4.3 V) traced the branches into xp. At the edge that ends the T slot, T put 0.215 pC into xp after its cascode had stopped, the cascodes took 0.284 pC out and the step of nout onto the dump brought 0.270 pC back through the junctions, so xp rose from 4.66 V to 4.95 V. Over the sweep 0.226 pC more came in through the junctions and left through the select switches of the 33 cells (0.136 pC, 0.2 nA into P_0's) and the array's strap (0.079 pC), and xp reached 5.12 V (5.13 V in comp). P_0's hold gate moved by 27 uV over the sweep, the same as with the electrode held at 1.5 V, and the anodic current agreed to six digits, so the idle xp did not move the held state. xp is now parked on vddh and xn on a 0.6 to 0.7 V diode node whenever their paths are off. In comp at tt (two frames) xp stays at 5.0005 V or below through both cathodic phases and within 31 mV of vddh for about 10 ns at each edge that turns the P path off, and xn stays between 0.41 and 0.74 V through both anodic phases (0.15 V before).
- **A slow park on xn upset sampling.** xn was first parked on vrefn through a 0.42/4 um switch. After each kick from nout it relaxed over about 100 ns and was still moving when a sampling window closed, and a moving xn drives current into nout through the N cascodes' junctions. In a shortened copy of the pair deck at ss_cold (reltol 1e-6) P_0's settling error rose from 20 to 80 ppm and N_0's from 23 to 97 ppm. xn is now parked through a 1/0.15 um switch on a node held by a diode at 4 uA, which settles in about 10 ns: 21 and 24 ppm.
- **Slow start of the P path at ss_cold.** The gp clamp's gate rose through a 0.42/4 um pull-up, so the clamp held gp near vddh for the first 50 to 100 ns of a P slot before the booster could slew it down. In the shortened pair deck at ss_cold (reltol 1e-6) P_0 and N_0 (through T) settled to 59 and 55 ppm when the 500 ns window closed. A 4/0.5 um pull-up releases the clamp within a few ns and keeps the slow fall that turns the cascode off: 22 and 24 ppm. At the configuration's reltol of 1e-4 the same deck read 489 and 461 ppm before and 88 and 7 ppm after, and the pair bench at ss_cold (nominal) 481 and 463 ppm before and 37 and 12 ppm after, so most of the figure first reported was the simulator's tolerance on the large transient at the start of the slot.
- **Floating hold gates in the loop-gain bench.** The stab deck left the 31 idle cells of each array with their sampling switches open, so their hold gates had no DC path. The operating point of the one-cell case on the P side at the high end of compliance then took about four minutes of gmin stepping, and the whole deck 370 s of CPU at tt, and the idle cells' gates had no defined level. The idle cells' sampling switches now stay closed in every case, so every hold gate sits at the reference gate as after a refresh. The deck takes about 40 s at tt. There the 32-cell margins do not move and the one-cell margins fall by 0.06 to 0.73 degrees, the lowest from 60.02 to 59.29 degrees; at ff_hot the lowest went from 57.72 to 56.84.

## Channel top level

- **Dead channel from a wide subcircuit.** With the channel's top level written as one subcircuit of 182 ports, and the sequencer's bridges as one of 221, no block drew supply current and the reference pin charged to 16 V. ngspice mis-connected the ports: a wrapper around the bias block alone failed from 102 ports on, with any port names, and worked with 101. Both are now top-level netlist fragments that the decks include, so no subcircuit has more than 100 ports (the N array has exactly 100).
- **Operating point of the whole channel.** gmin stepping and source stepping both failed, ngspice fell back to a transient start, and the biases settled at zero. The channel and pair decks now start from a supply ramp over 2 us, whose operating point with every supply at zero is trivial, and begin the frame after 6 us.
- **Sequencer silent under ngspice.** With the co-simulation wrapper's ports 44 and 177 bits wide, every sequencer line stayed at 0 V. Icarus's d_cosim interface mis-ordered bits of ports wider than 32 bits and hung on some widths. The wrapper now splits both vectors into ports of 32 bits or less, which the bridge still sees as one input and one output vector. A test runs the sequencer through the bridges and checks lines against the frame.
- **Channel bench past signoff's time-out.** At reltol 1e-4 one frame of the whole channel ran for more than the default 30 minutes. The XSPICE bridges force trtol to 1, and each timepoint of the 7,400-equation circuit costs about 65 ms. The channel decks now run at reltol 1e-3 (their rows are held to 1% and 5%), have a 2 us gap and a short tail, and carry a 100-minute allowance. With xtrtol=7 and the sequencer's lines on the clock's breakpoint a frame takes 628 s of analysis at tt.
- **Comp bench's electrode source live before the supplies.** In comp at tt the anodic current was 0.9866 mA, flat across the sweep, and the cathodic 0.9995 mA. The sweep source held elec at vddh/2 from t = 0 while the supplies ramped from zero, which forward-biased the output stage's junctions and left sbus_p at 5.64 V before the first frame. The shortened pair deck, powered up the same way, showed every unselected P hold gate at 5.53 V. In each P slot of the first frame the unselected cells' sampling switches then had 0.5 V of gate drive and fed current from their gates into sbus_p, so P_0 was sampled at 3.8395 V against 3.8311 V in the channel bench, and the shortfall fell from cell to cell over about 15 slots. The source now rises with vmid. Comp at tt then gives 0.9970 to 0.9976 mA anodic and 0.9994 to 0.9997 mA cathodic, ierr_pct at most 0.32%.
- **IDAC sourced current while disabled.** In the first pair runs every N cell held 5.5 uA more than T delivered. In N slots nout falls to the N gate voltage of about 0.7 V, below the IDAC's parked summing node, and the output cascode then conducted backwards into nout. A thick-oxide device at the output, gated by the enable at vddh level, now blocks both ways when the IDAC is off and acts as a second cascode when it is on.
- **Device bypass moved the held N current.** With `.option bypass=1` the channel deck at tt took 69,754 Newton iterations, as before, and a 14 us copy of it spent 40% less time in matrix load, but i_cat_ma rose from 0.997454 to 1.000943 (0.35%) and qmis_pct from 0.074 to 0.279. ngspice skips a device's evaluation while its terminal voltages move by less than reltol of their value, about 0.7 mV on a hold gate at reltol 1e-3, which is the likely cause. The decks keep every device evaluated. This run and the next were made outside signoff without its ngspice init file (ngbehavior=hsa), and the unchanged deck was not run that way, so part of each shift may come from the init file.
- **Trapezoidal integration moved the held N current.** With method=trap the same deck took 12,763 timepoints and 54,328 iterations against 16,827 and 69,759, but i_cat_ma rose to 0.999416 (0.20%) and qmis_pct to 0.173. The decks keep the configuration's gear integration.
- **Looser settings that did not hold the figures.** Three more ways to cut CPU time were run and not kept. Device bypass in the pair deck at tt took about 40% off its analysis time at the same iteration count, but took N_0's droop from 0.0003% to 0.066% and qmis_pct from 0.019 to 0.024. xtrtol=14 in comp at tt cut its timepoints by 17% but its Newton iterations by only 2.5% (115,293 against 118,239), and moved ierr_pct by up to 0.05 points. The settling deck at reltol 1e-3 in place of 1e-4 halved its iterations but read 71 and 67 ppm at ss_cold against 19 and 27 ppm, and 52 and 3 ppm at ff_hot against 9 and 57: the simulator's tolerance again, as in the false settling error above.
- **Saving only the written vectors stopped the refresh.** With a `.save` of the 794 vectors that the channel deck writes, no P cell was sampled: xp stayed at 5.0 V and nout rose towards vddh through the P slots, in a 14 us copy of the deck at tt. The cause was not found. The decks keep every vector in memory.
- **Anodic phase 0.15% low in the channel bench.** The channel decks kept ngspice's default gmin of 1e-12 S, which the simulator puts across every junction. On a P hold gate the junctions of the sampling switch and its dummy to vddh then carried about 3 pA, and the gate rose by 0.15 mV between refresh and the anodic phase: i_cat_ma 0.99898 and i_ano_ma 0.99746 at tt (qmis_pct 0.152). The whole-channel decks now run with gmin 1e-15 S and rshunt 1e15 ohm, as the pair bench does, and at xtrtol=7: 0.99745 and 0.99819 at tt (qmis_pct 0.074), with P_0's gate moving by 20 uV.

## Device ratings at vddh = 5.5 V

With vddh at 5.5 V (ff_hot, and the crossed corners at the high supplies) every thick-oxide gate that is driven rail to rail sits exactly on its 5.5 V rating, and the overstress rows count an excursion past it however small once it lasts 10 ns. The design counted 338 devices in the channel bench at ff_hot (worst 44.7 mV on xpkp), 335 in comp and 238 (vddh first) and 14 (vdd first) in the start-up bench in run A of the README, none at tt or ss_cold and none at the crossed corners with vddh at 4.5 V. With the sequencer's clock a digital source (run E, the same circuits) the counts are 340, 338, 344 and 262. In the vdd-first order of run E nearly all of them are 10 uV or less past the rating, for 25 to 160 ns at 12.03 us as vddh ends its ramp; the clock changes the deck's timepoints there, and the two runs' excursions were not compared device by device. Five attempts were made, each run in the start-up bench and the channel bench at ff_hot (schematic with the extracted N array, nominal devices). Attempts 1 and 2 started from the present design, and each later one adds to an earlier one, as it says. Each attempt has its record in `doc/attempts/overstress-1.md` to `overstress-5.md`, which the three rows name as out of reach. The rows first named the attempts as text, which the sign-off reads as file names (run G: "there is no file attempt 1, ..."), so each attempt became a file.

1. **Steps cut at their source.** sbus_p floated at 0.82 V until the first P slot and then rose by 3.5 V, which lifted the off sampling switches' gates (smp_low) 13.4 mV above vddh for 15 ns in all 33 cells, and xp stepped between its park at vddh and its regulated level. sbus_p was parked through a pfet on a P memory replica at 1 uA while iso_p is open, and xp on a second vrefp follower with 2 pF. The first-slot kick fell to 1.4 mV and xpkp's 44.7 mV went, but the channel count rose to 341 (worst 27.5 mV, the IDAC's ls) and the start-up counts to 271 and 215, since both park nodes settle for about a microsecond after each vddh ramp and move the held gates with them.
2. **Stiffer shifter outputs.** The loads of rq_ls became 0.84/0.5 um, four times stronger, with 4/0.15 um thin pull-downs, 8/0.5 um cascodes and a 1 and 2 um input inverter, so the pull-down stays five times the load at ss_cold. The edges fell from 1.3 to 0.46 ns at ff_hot, the channel count from 338 to 329 (the latches of the output stage's and the discharge switch's shifters, whose kicks now end within 10 ns) and the start-up count with vddh first from 238 to 94, with the worst excursion unchanged at 44.7 mV. The channel's currents moved (i_cat_ma 0.99648 to 0.99788, qmis_pct 0.216 to 0.175 at ff_hot), and with its wake device unchanged the shifter woke with out high at ff_hot with 40 fF on outb. A 0.84/0.5 um wake device mends the wake, and with it the start-up counts are 236 and 14 and the channel count is again 329 (worst 44.7 mV on xpkp for 10.6 ns).
3. **Stronger drivers on the largest kicks.** On top of attempt 2 the xp park switch became 16/0.5 um, the out gate drivers 32 and 16 um (xbof) and 24 and 12 um (xbon), the iso_n gate driver 4 and 2 um and the discharge gate driver 16 and 8 um. The worst excursion fell from 44.7 to 26.6 mV (dump_on, held by its deliberately slow pull-up as nout rises), but the same 329 devices counted and the start-up counts stayed at 94 and 14, because every one of those devices also has excursions of a few microvolts that last longer than 10 ns.
4. **A stiffer park of xp and a keeper on the dump's gate.** On attempt 2 with the larger wake device, xpkp became 20/0.5 um (under 1 ns on xp), and a high-threshold inverter drove a 1/0.5 um keeper on dump_on. Channel 332 devices, worst 325 mV for 0.4 ns on the keeper's gate as the dump opened. Start-up 240 and 9, worst 8.5 mV. The park and dump groups fell from 45 and 26 mV to under 13 mV, and the keeper and its inverter added four devices at their rating.
5. **Twice the out gate's drivers, a keeper on the IDAC's ls node, and 20 fF on the dump keeper's gate.** On attempt 4. Channel 333 devices, worst 402 mV for 1.1 ns on the new IDAC keeper's gate as its lsb node switched. The IDAC's ls group fell from 57 to 16 ns and the dump keeper's kick from 325 to 128 mV, while the out gate's pfet was past its rating for 19.8 us of the anodic phase, by up to 22 mV at its end. Start-up 240 and 9, worst 2.3 mV.

None was kept, since none lowered the counts without moving another figure or breaking the wake, and none was run against the other rows. The count cannot reach zero in this architecture. Every one of the 338 devices counted in the channel bench at ff_hot has a counted excursion of 1 mV or less, and 332 of them one of 10 uV or less. 233 of the P array's 297 counted devices have counted excursions in 30 or more of the 96 refresh slots: xp's booster transient lifts the unselected select gates 2.1 mV above vddh for 39 ns whenever the selected cell changes, and sbus_p settling with the sampled gate lifts the off sampling-switch gates 0.06 mV for 32 ns. The start-up bench's largest group, the P array's shifters with vddh first, is the vdd ramp coupling through the cascodes' gates, 10 to 20 uV for up to 490 ns. A node held on a rail by a transistor moves past it by that transistor's resistance times any current coupled into it, so a stiffer node only scales such excursions. Meeting the rows at 5.5 V needs gate levels held inside the rails by a stiff, biased rail that every shifter and driver shares, which means new ports on rq_parray and rq_pcell and new checks of the P sampling switch's drive and of the shifters' flip at ss_cold. The rows stay open with these figures.

## Real-number model

- **Model train too slow in Icarus.** The first model took 42 s of vvp for the 1000-pulse train at 100 us phases, against 3.2 to 4.5 s for the sequencer alone. It integrated the electrode in 1 us steps with a wake-up at each, used automatic tasks, and one process watched the whole smp vectors, so every sampling edge cost a scan of the bits. The tasks are now static, each step of up to 10 us is solved exactly for a current that is linear in time, each sampling line has its own process, and the sums of the selected cells are formed only when the output gate closes. The train takes 5.0 s, and its final electrode voltage moved by about 1e-9 relative.
- **Planted fault in the P cells cancelled by T.** The P cell's dummy driven by the switch's own gate line moved e_p from -0.19% to -3.78% and T's e_t from -0.09% to -3.69% (model bench at tt, nominal devices, on the whole pair deck), and qmis_pct from 0.038% to 0.036%. T carries every error that it shares with the P cells into each N cell, so the charges of both phases move together and the model, like the channel, shows nothing. The model's fault is planted in the drawn N cells instead (the nfet dummy wired to the switch's own phase, in the schematic and the drawing), which moves only e_n: qmis_pct 1.15% at tt, seed 1, against 0.029% without it.

- **Planted fault too dear to catch.** The first fault that moved the model, each N cell's nfet dummy wired to the switch's own phase, was caught by the model's row (qmis_pct 1.15% at tt against 0.03%), but the faults check reran that row's 60 model runs at two jobs for it: 962 s of run G's faults check, and 2,744 s and 189.2 CPU-minutes for the whole of run G against 40 minutes and 180. The model's fault is now the park of sbus_n wired to vss, which moves the model's N droop and is caught by droop_85c in three pair runs.

## Sequencer

- **Sampling lines timed from the wrong edge.** With one output delay on every line, referred to the rising edge, a sampling line's fall, which the falling edge makes through the AND gate, was checked against the next rising edge, and the latches' outputs were timed through the AND gates as data. The synthesized netlist showed -497 ns of setup slack at the slow corner with ideal clocks. Each sampling edge is now constrained from the clock edge that makes it, and the paths from the latches through the gates to the ports are false paths, while each latch's setup to the rising edge stays timed: +3.2 ns on the same netlist.
- **Reset test blind to a register left out of reset.** With the clock running while rst_n was still unknown, Icarus took the unknown reset as false at each edge, so a register that reset leaves out took a defined value from its next-state logic. A copy of rq_seq with dis left out of reset counted 0 unknown output bits. rst_n is now asserted ahead of the first rising edge, and the same copy counts 13.
- **Routing congestion.** At CORE_UTILIZATION 35 the clock tree of the 65 gated sampling lines and 82 hold buffers took the cell area from 10,763 to 16,980 um2, 72% of the core. Global routing needed extra iterations, and the detailed router still had 2,506 violations halfway through its second pass, when the run was stopped. At CORE_UTILIZATION 20 the cells take 40% of the core, and with the two entries below the flow routes with no violation in 4 min 10 s (6 min 7 s of CPU).
- **Clock nets the router could not clear.** With about 400 clock nets (every line that the gated clock reaches) held to met3 and above, global routing ran 30 extra passes to remove overflow at the block's edges, where the ports sit. With them allowed on met1, the tree's default wide and spaced rule left 9 violations, spacing errors and shorts on clock wires on met1 and met2, after 13 min of detailed routing (20 min of CPU), when the run was stopped. The flow now lets clock nets use met1 (MIN_CLK_ROUTING_LAYER) and builds the tree with no such rule (CTS_ARGS with -apply_ndr none), which a 1 MHz clock does not need: global routing needs no extra pass and the detailed router reaches 0 violations in its seventh pass.
- **Slow edges on the sampling lines.** The flow buffered the ports of the gated sampling lines with clock delay buffers (clkdlybuf4s15_1), which drove the 0.2 pF loads with edges of up to 3.4 ns against the library's 1.5 ns limit: 99 slew and 97 capacitance violations after global routing. The resizer counts these nets as clock nets and never repairs them. The flow now buffers every port with a buf_4 (BUFFER_PORTS_ARGS), and no output is left with a slew or capacitance violation.

- **Slow corner hot at 1.60 V.** The flow timed its slow corner with ss_100C_1v60, but at 1.60 V the cells are slower cold (buf_1 rise 0.27 against 0.24 ns). The slow view is now ss_n40C_1v60: worst setup slack 2.60 ns against 3.60 ns, hold 0.178 ns against 0.19 ns.
- **Clock edge on the library's limit.** With a 1.5 ns edge at the clock pin the first two clock buffers saw 1.51 and 1.50 ns against the library's 1.5 ns (two slew violations, and 0.51 ns over with the first 2 ns edge). The constraints now give the pin a 1.2 ns edge, which the chip's clock driver must meet, and the flow reports no slew violation.

## Open

- **Wake with a slow vddh ramp.** The ls bench now wakes a shifter with vdd down and 40 fF on outb, at a 2 us and a 200 us vddh ramp. Nominal devices wake with out low at every corner. With eight mismatch seeds and the 200 us ramp, two seeds at tt end with out high (4.34 and 4.41 V), and three at ff_hot take out to 4.4 to 4.6 V late in the ramp before it falls back, while every seed wakes cleanly at 2 us and at ss_cold. The whole-channel start-up bench ramps in 2 us only. These runs used the sign-off's ngspice settings. A plain ngspice run of the same deck woke cleanly, so the outcome also depends on the simulator's compatibility mode, and the sign-off's settings are the ones that count.
- **IDAC edges at ff_hot.** Sub-nanosecond Miller kicks still put up to 2.006 V across a few thin IDAC devices for 0.34 ns (turn-on bench). The IDAC's own shifter output ls, which drives thick gates at vddh, is pushed up to 27.5 mV above 5.5 V for up to 57 ns as the output cascodes' channels rise under it (channel bench at ff_hot in run A of the README; 28 mV for 57 ns in run E).
- **Settling with mismatch.** Runs at the default chgtol gave 260 to 410 ppm of settling error over the ff_hot seeds, which were not run again at chgtol=1e-16.
- **First frame after a power-up with the electrode held.** With elec at vddh/2 while the supplies rise (the old comp bench), sbus_p and the P hold gates are left above vddh, and the first frame's early P cells are sampled short: 6.3% on P_0 in a 3.5 us window at tt in the shortened pair deck. Later frames are not affected. The power-up sequence decides whether this can happen on the chip.
- **Planted N dummy fault at ss_cold.** The model's fault gives 0.74 and 0.87% at ss_cold with seeds 1 and 2, below the 1% limit, where it gives 1.15 to 1.59% at tt and ff_hot. There the dummy's gate swings 1.62 V rather than 1.8 or 1.98 V, and the fault lowers N_0's error by about 0.8 points, against 1.1 at tt and 1.4 at ff_hot. The row still fails with the fault at tt and ff_hot.
