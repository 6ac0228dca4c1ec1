Design review
=============

The channel architecture was reviewed before design by reading and hand
calculation from the kit's model files, with no simulation. Findings 1 to 8
were fixed in the architecture before the first circuit was drawn. A second
reading of the architecture against the specification found three further cases
(R1 to R3), each checked here against the circuit as built. The first cut of
the whole channel was then reviewed from its netlists, its sequencer and the
waveforms of a clean-clone CI run, which gave findings 9 to 14. Their repairs
changed circuits, benches and the sequencer within the plan, whose rules for
the idle x nodes, the parked nout, the discharge held until the next trig and
the CPU table they follow. The real-number model, the sequencer's testbench and
reset test, the flow and their planted faults were then read by one more
reviewer who had no part in them, against the specification and the plan. That
reading covered the one departure from the plan's wording, where the model and
channel benches run a cut of the pair bench's calibrate-and-hold deck (without
the plain mirrors and the two phases, with a read of T's hold at the end), and
gave findings 15 to 18, all minor. It compiled and ran the Icarus benches, 17
changed copies of the sequencer and the model with one parameter at a time
against hand calculation, and ran no ngspice, signoff or flow.

Each row gives the failing case, its severity, the fix, the test or run that
covers it, and the figure that run gives now. Unless a row says otherwise, the
present figures come from run G, a clean-clone `.ci/run` of commit 233187d (the README names it), on the schematic
with the capacitance-only extraction of the drawn N array. Every figure that run E of commit 03a48bf also gave is the same in run G to the last digit. What was read only in run A, of commit db85cb2, says so.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 24 18 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure now
   * - 1
     - N refresh at ss_cold: a 4/4 um memory device runs at 0.44 to 0.53 V of
       overdrive, so the held gate sits near 1 V and a 0.42/0.15 um sampling
       switch stays below threshold; no N cell is refreshed.
     - fatal
     - N memory device 40/4 um (W/L 10) and P memory device of W/L 60; the N
       sampling switch is a transmission gate of 2/0.15 um halves, the P switch
       1.68/0.5 um.
     - function row at ss_cold (channel), settle row at every corner
     - N cells refresh at ss_cold (function 0.26%). Settling of P_0 and N_0 when the 500 ns window closes: 20 and 32 ppm at tt, 19 and 27 ppm at ss_cold, 9 and 57 ppm at ff_hot, against 100; the 481 and 463 ppm first reported at ss_cold were the simulator's charge tolerance and the gp clamp's slow release (doc/failures.md).
   * - 2
     - Hold of an N cell at ff_hot: with sbus_n at 0 V every off N sampling
       switch leaks 30 pA to 0.7 nA, against 6.5 pA.
     - fatal
     - sbus_n is parked at VGN_rep, the gate voltage of a diode-connected
       replica N cell, whenever iso_n is open.
     - droop_85c for N_0 and P_0, qmis rows at ff_hot
     - droop_85c at most 0.224% tt, 0.203% ss_cold, 0.228% ff_hot (N_0, pair bench), and 0.242% on the drawn array alone at ff_hot; one-cell mismatch at most 0.20% over the ten seeds at ff_hot.
   * - 3
     - Change from a T slot to an N slot: nout holds T's gate voltage (up to
       4.4 V) and a switch with its gate at vddh would carry it onto sbus_n and
       the thin-oxide switches.
     - fatal
     - iso_n is a thick-oxide protection cascode with its gate at a fixed bias
       of about 2.3 V.
     - overstress row at every corner
     - 0 at tt and ss_cold. 340 at ff_hot; in run A 338, none of them on sbus_n or in the N array: thick-oxide gates held on their 5.5 V rating at vddh = 5.5 V and pushed microvolts to 45 mV past it (open, five attempts in doc/failures.md).
   * - 4
     - Cathodic phase at 1 mA: a long xn strap and devices in triode drop the N
       current by 1 to 3%.
     - serious
     - Memory devices 0.1 V above saturation at every corner (VREFN and VREFP
       from replicas), booster gain of 70 dB or more, xn on metal5 fed at the
       centre (0.92 ohm end to end).
     - compliance row, channel bench, make extract-rc
     - compliance at most 0.234% tt, 0.233% ss_cold, 0.318% ff_hot over both phases and both orders; wire resistance of the drawn array moves the held N current by 13 ppm at most (run C of the README).
   * - 5
     - Start of each phase: a path switched on in the slot that nout joins elec
       gives each edge a different booster recovery.
     - serious
     - A settle slot runs each path into the dump before its phase; the out
       transmission gate alone makes both edges; the gap is two slots or more.
     - qmis_channel_20us; seq_bench (the settle slot before each phase, the out gate inside the path's slots at both edges, two gap slots or more)
     - qmis_channel_20us 0.093% tt, 0.129% ss_cold, 0.239% ff_hot on the extracted array; the stretch row is met at tt. seq_bench (run G): no failure in 397,559 checks over 69 frames on the ideal model.
   * - 6
     - The droop row as first planned never saw P_0's held current right after
       its refresh.
     - serious
     - Droop compares the held current read straight after refresh with the
       same refresh read at the end of the hold interval, for N_0 and P_0.
     - droop_85c
     - N_0 droops 0.224% at tt, 0.203% at ss_cold and 0.228% at ff_hot over the interval at 85 C, P_0 at most 0.009%.
   * - 7
     - CPU time: 200 to 230 CPU-minutes with a kit buffer on every sequencer
       line breaks the 2-core limit.
     - serious
     - Sequencer lines enter through bridges with set edges and a driver's
       resistance; the channel is timed when it first lands.
     - CPU table in the README, .ci/run's printed times
     - see finding 14
   * - 8
     - A half-size dummy of a 0.42 um switch is 0.21 um wide, below the
       smallest model bin.
     - minor
     - Switch halves of 0.84/0.15 um or wider with dummies of half their width.
     - every bench that instantiates a cell, LVS of rq_narray
     - every bench runs with the N switch at 2/0.15 um (1/0.15 um dummy) and
       the P switch at 1.68/0.5 um (0.84/0.5 um dummy); LVS of the drawn array
       matches (272 devices)
   * - R1
     - Pins read live during a frame: a change of n_ano in the cathodic phase,
       or a second trig, leaves charge on the electrode.
     - serious
     - The sequencer captures counts, times, trim, dis_en and cat_first when
       it takes trig, and ignores trig until the frame ends.
     - tests/cases/seq_capture_tb.sv (in the project's tests), and seq_bench,
       which changes every pin and pulses trig in each mode of a frame
     - 2 frames, 0 of 170 slots differ; seq_bench (run G) no failure, with the trig and pin changes at nine points of a frame
   * - R2
     - The model could treat the transfer cell's error, which every N cell
       shares, as independent spread and divide it by the square root of 32.
     - serious
     - The model takes T's error as one term common to all N cells, and only
       P_0's and N_0's errors as spread.
     - the model bench's extraction (runquil/model.py) and tests/test_model.py,
       which split T's error from N_0's in either order and check that e_t
       alone moves the model's mismatch in full
     - T's error is read on the dump at the end of the model's deck and
       enters every N cell in full: e_t from -0.19 to -0.01% at tt, -0.22 to
       +0.01% at ss_cold and -0.29 to -0.19% at ff_hot over 20 seeds each;
       qmis_model_100us at most 0.076% tt, 0.117% ss_cold, 0.181% ff_hot, and
       model_agrees 0.046, 0.190 and 0.125 points
   * - R3
     - Booster phase margin judged at 1 mA alone, while one cell lowers the
       cascode's gm about seven times against the same capacitance on xn.
     - serious
     - stab.pm_deg at each compliance end is the lower of the margins with one
       cell and with 32 cells.
     - booster_pm
     - lowest margin 59.3 deg tt, 62.2 deg ss_cold, 56.8 deg ff_hot (N booster, one cell, elec at vddh - 0.7 V, with the extracted array and the idle cells' hold gates at their held level; 60.0, 62.6 and 57.7 deg in run A with those gates floating)
   * - 9
     - Compliance sweep at tt: the anodic current is 0.9844 mA, flat over the
       sweep, against 0.9977 mA in the channel bench; the idle xp follows nout
       to 5.13 V and xn floats at 0.15 V.
     - serious
     - Traced branch by branch in a reduced output-stage deck: the idle xp did
       not move P_0's held state (27 uV on its gate, anodic current equal to six
       digits), and the offset came from the bench, whose electrode source held
       elec at vddh/2 while the supplies ramped and left the P holds above
       vddh before the first frame. The source now rises with vmid. xp is parked
       on vddh and xn on a 0.6 to 0.7 V diode node whenever their path is off,
       and comp sweeps two frames back to back, cathodic first and then anodic
       first.
     - compliance row, comp at every corner
     - comp at tt: 0.203 to 0.234% in all four sweeps (anodic 0.211 and 0.234%, against 1.56% before); at most 0.233% at ss_cold and 0.318% at ff_hot. In the comp run at tt that came with the repair (doc/failures.md, Output stage), xp stayed at 5.0005 V or below through both cathodic phases, and xn between 0.41 and 0.74 V through both anodic phases.
   * - 10
     - The anodic phase is 0.08 to 0.18% below the cathodic one in the channel
       bench at every corner (i_cat_ma and i_ano_ma 0.99898 and 0.99746 at tt,
       0.99838 and 0.99654 at ss_cold, 0.99878 and 0.99802 at ff_hot).
     - serious
     - The cause was the simulator: ngspice's default gmin of 1e-12 S across
       the junctions of each P hold gate carried about 3 pA and raised the gate
       by 0.15 mV before the anodic phase. The whole-channel decks now run with
       gmin 1e-15 S and rshunt 1e15 ohm, as the pair bench does.
     - channel bench, i_cat_ma and i_ano_ma at every corner
     - i_cat_ma and i_ano_ma 0.99746 and 0.99839 at tt, 0.99740 and 0.99871 at ss_cold, 0.99647 and 0.99886 at ff_hot; the anodic phase is now 0.09 to 0.24% above the cathodic one (0.08 to 0.17% in run A, with the analog clock).
   * - 11
     - Power-up with vddh before vdd: a level shifter with no input may wake
       either way and close an out gate, a select or the discharge switch while
       the P holds are empty; ngspice stopped at a source node in rq_bias.
     - serious
     - Every rq_ls wakes with its output low (a 20 fF MIM from outb to vddh and
       a minimum thick nfet from out to ground gated by outb); rq_bias has a
       long diode that carries the reference while vdd is down. A start-up bench
       powers the channel up in both orders.
     - startup_charge (at most 2 pC, the project's limit) and
       startup_overstress at every corner
     - startup_charge at most 0.74 pC tt, 0.67 pC ss_cold, 0.81 pC ff_hot, the electrode wiring as vmid ramps. startup_overstress 0 at tt and ss_cold and 344 at ff_hot (237 in run A; open, same cause as finding 12). Open: in the ls bench with eight seeds and a 200 us vddh ramp, two seeds at tt still wake with out high.
   * - 12
     - End of a cathodic-first frame at ff_hot: the dump lets go of nout in the
       edge that turns the anodic path off, and nout and xp float to 5.60 and
       5.66 V for the whole idle time, past the rating of seven devices.
     - serious
     - The dump holds nout from the end of the second phase through idle and
       reset, and both x nodes are parked. The overstress scan's 2% allowance
       now applies only to excursions shorter than 10 ns, and comp runs its two
       frames back to back and prints its own count.
     - overstress and comp_overstress at every corner
     - overstress 0, 0 and 340 and comp_overstress 0, 0 and 338 at tt, ss_cold and ff_hot. No device now sits past its rating through the idle time: in run A the longest counted excursion in the channel bench at ff_hot lasted 0.5 us (iso_p's switch, gate to body), against the whole idle time before. The count at ff_hot stays open (five attempts in doc/failures.md).
   * - 13
     - Reset in a 1 mA, 255 us cathodic phase leaves up to 255 nC on the
       electrode, and a discharge of at most 255 us removes 21% of it a frame.
     - serious
     - With dis_en the discharge switch stays closed from the end of a frame
       until the next trig is taken, and closes while rst_n is low; in reset
       every path, select, sampling switch and out gate opens and the dump
       closes.
     - tests/cases/seq_reset_tb.sv (reset in each mode, then every line), in
       the project's tests
     - the reset test makes 1,555 checks with no miss, and the capture test none in 170 slots; seq_bench (run G), which asserts reset in each of ten modes with dis_en set and clear and follows the discharge between frames, no failure; seq_reset counts no unknown output from a power-up with every register and input unknown.
   * - 14
     - CPU: a whole-channel frame took 805 s at tt and a pair run 80 to 130 s,
       152 CPU-minutes in all before comp's second frame and the drawn array.
     - serious
     - The pair deck ends at its last read and its idle P cores are one core of
       scaled devices; the settling windows have a short deck of their own; the
       whole-channel decks run at xtrtol=7; the IDAC's cascode drains no longer
       float. Then the pair deck left each path on the dump between its uses
       and took the whole-channel decks' reltol of 1e-3, the stab deck's idle
       hold gates were given their held level, and the sequencer's clock became
       a digital source.
     - .ci/run's printed wall and user time, the README's CPU table
     - run H took 1,920 s of wall time and 155.7 CPU-minutes of user time with the model's 60 runs, the flow and four planted faults, against 40 minutes and 180 (run E, before them: 1,606 s and 120.2; run A: 1,897 s and 153.6). A frame takes 515 s at tt and comp 976 s; a pair run 25 to 46 s and a model run about 34 s among eight runs, against their 30 and 35 s.
   * - 15
     - Flow at its slow corner: at 1.60 V the kit's cells are slower cold than
       hot (buf_1 rise 0.27 against 0.24 ns, dfrtp_1 0.753 against 0.728 ns),
       so ss_100C_1v60 is not the slowest end of 0 to 85 C.
     - minor
     - The flow's slow view is ss_n40C_1v60; the fast one stays ff_n40C_1v95.
     - flow_setup, flow_hold
     - setup slack 2.60 ns and hold slack 0.178 ns, the worse of the two
       corners (run G); 3.60 and 0.19 ns with the hot slow view
   * - 16
     - Routed sequencer: the clock's edge at its input pin reached the first
       two clock buffers at 1.51 and 1.50 ns against the library's 1.5 ns, and
       no row counts slew.
     - minor
     - The chip's clock must have edges of 1.2 ns or less, in the SDC and in
       the datasheet's pins; the flow bench prints its slew and capacitance
       violations beside the routing count.
     - the flow bench's slew_violations and cap_violations (printed, no row)
     - 0 and 0 (run G)
   * - 17
     - After reset with dis_en low, the discharge stays closed until the first
       trig.
     - minor
     - None in the logic: it removes the charge that a reset in the middle of
       a phase leaves on the electrode. The README and the datasheet say so.
     - seq_bench, which expects it
     - no failure (run G)
   * - 18
     - The planted fault that moves the model patched only the drawing of the
       N array, so it counted as a layout fault beside the one in rq_narray's
       configuration.
     - minor
     - The model's fault is now a slip in a schematic: the switch that parks
       sbus_n has its source on vss instead of vgn. It moves the model's N
       droop and is caught by droop_85c.
     - the faults check of runquil
     - caught (run H); on the patched copy at ff_hot, N_0's droop is 3.79%
       and the model's qmis_pct 1.35 and 1.92% at seeds 1 and 2
   * - 19
     - The plain-mirror figure was given as mismatch, but nominal devices
       give 16%; the mismatch figures assumed smp_n and smpb_n switch together.
     - minor
     - Both stated in the documents.
     - none
     - seeds add -2.55 to +0.89 points (run K)
