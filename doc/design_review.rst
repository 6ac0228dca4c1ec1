Design review
=============

The channel architecture was reviewed before design by reading and hand
calculation from the kit's model files, with no simulation. Each finding below
was fixed in the architecture before the first circuit was drawn. A second
reading of the architecture against the specification found three further cases
(R1 to R3), each checked here against the circuit as built.

Each row gives the failing case, its severity, the fix, the test or run that
covers it, and the figure that run gives now. Every figure is from the schematic
(no block is drawn yet), from the runs named in the README's table of results.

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
     - N memory device 28/4 um (W/L 7) and P memory device of W/L 30, both at
       0.2 V of overdrive; the N sampling switch is a transmission gate.
     - function row at ss_cold (channel), pair.settle_ppm at every corner
     - N cells refresh at ss_cold (one-cell mismatch 0.018%, pair bench, nominal). Settling at the 500 ns window misses: 481 ppm for P_0 and 463 ppm for N_0 at ss_cold against 100 (run F, listed open). The switch-overdrive rule is not met as stated (the N half has about 0 V of overdrive at ss_cold with body effect) and the switches were widened instead. The whole channel refreshes and delivers at ss_cold: amplitude error 0.35%.
   * - 2
     - Hold of an N cell at ff_hot: with sbus_n at 0 V every off N sampling
       switch leaks 30 pA to 0.7 nA, against 6.5 pA.
     - fatal
     - sbus_n is parked at VGN_rep, the gate voltage of a diode-connected
       replica N cell, whenever iso_n is open.
     - droop_85c for N_0 and P_0, qmis rows at ff_hot
     - N_0 droops 0.129% and P_0 0.023% at the worst of ten seeds at ff_hot (85 C); one-cell mismatch at ff_hot at most 0.14%
   * - 3
     - Change from a T slot to an N slot: nout holds T's gate voltage (up to
       4.4 V) and a switch with its gate at vddh would carry it onto sbus_n and
       the thin-oxide switches.
     - fatal
     - iso_n is a thick-oxide protection cascode with its gate at a fixed bias
       of about 2.3 V.
     - channel.overstress, held to zero at every corner
     - 0 at tt and ss_cold; 2 at ff_hot, both thin-oxide pfets in the IDAC at 2.041 V as it turns on, not on sbus_n (listed open)
   * - 4
     - Cathodic phase at 1 mA: a long xn strap and devices in triode drop the N
       current by 1 to 3%.
     - serious
     - Memory devices 0.1 V above saturation at every corner (VREFN and VREFP
       from replicas), booster gain of 70 dB or more, xn on met4 or met5 fed at
       the centre.
     - comp and channel benches; the extraction with resistance is not built
       yet (pending with the drawn array)
     - cathodic 0.07 to 0.15%; anodic 1.17 to 1.61% against 1% (listed open); the extraction with resistance is not run
   * - 5
     - Start of each phase: a path switched on in the slot that nout joins elec
       gives each edge a different booster recovery.
     - serious
     - A settle slot runs each path into the dump before its phase; the out
       transmission gate alone makes both edges; the gap is two slots or more.
     - channel.qmis_pct at 20 us phases; the sequencer's own bench is pending
     - 0.15% at tt, 0.18% at ss_cold, 0.08% at ff_hot, on the schematic array
   * - 6
     - The droop row as first planned never saw P_0's held current right after
       its refresh.
     - serious
     - Droop compares the held current read straight after refresh with the
       same refresh read at the end of the hold interval, for N_0 and P_0.
     - droop_85c
     - droop at 85 C at most 0.13% over the ten seeds of every corner (N_0), 0.12% on nominal devices at tt
   * - 7
     - CPU time: 200 to 230 CPU-minutes with a kit buffer on every sequencer
       line breaks the 2-core limit.
     - serious
     - Sequencer lines enter through bridges with set edges and a driver's
       resistance; the channel is timed when it first lands.
     - CPU times in the README
     - channel 1580 s and pair 310 s a run at tt; a whole sign-off took 234 CPU-minutes of user time in a clean-clone CI run, about two hours on 2 cores, over the 100-minute goal (see the README)
   * - 8
     - A half-size dummy of a 0.42 um switch is 0.21 um wide, below the
       smallest model bin.
     - minor
     - Switch halves of 0.84/0.15 um with 0.42/0.15 um dummies.
     - every bench that instantiates a cell
     - every bench ran with the N switch at 2/0.15 um with a 1/0.15 um dummy and the P switch at 1.68/0.5 um with a 0.84/0.5 um dummy; LVS is pending with the drawn array
   * - R1
     - Pins read live during a frame: a change of n_ano in the cathodic phase,
       or a second trig, leaves charge on the electrode.
     - serious
     - The sequencer captures counts, times, trim, dis_en and cat_first when
       it takes trig, and ignores trig until the frame ends.
     - tests/test_seq_capture.py changes every pin and pulses trig twice in a
       frame; the sequencer's bench around the model is pending and carries
       the same rule
     - the test passes: 0 of 170 slots differ
   * - R2
     - The model could treat the transfer cell's error, which every N cell
       shares, as independent spread and divide it by the square root of 32.
     - serious
     - The model takes T's error as one term common to all N cells, and only
       P_0's and N_0's errors as spread.
     - the model is not built yet; the rule stands in its pending entry
     - not built
   * - R3
     - Booster phase margin judged at 1 mA alone, while one cell lowers the
       cascode's gm about seven times against the same capacitance on xn.
     - serious
     - stab.pm_deg at each compliance end is the lower of the margins with one
       cell and with 32 cells.
     - stab bench, four values
     - lowest margin 63.4 deg (N booster, elec at vddh - 0.7 V, one cell, ff_hot); with 32 cells the same loop has 72.8 deg
