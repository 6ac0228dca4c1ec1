# Overstress at vddh = 5.5 V, attempt 2: stiffer shifter outputs

Rows: overstress, comp_overstress, startup_overstress.

| | |
|---|---|
| change | rq_ls loads 0.84/0.5 um (four times stronger) with 4/0.15 um thin pull-downs, 8/0.5 um cascodes and a 1 and 2 um input inverter; then a 0.84/0.5 um wake device |
| cause aimed at | the latches of the output stage's and the discharge switch's shifters, whose kicks lasted past 10 ns |
| runs | channel and start-up benches at ff_hot, nominal devices, schematic with the extracted N array, analog sequencer clock |
| before | channel 338 devices; start-up 238 and 14 |
| after | channel 329 devices (worst 44.7 mV on xpkp for 10.6 ns), the best channel figure of the five; start-up 94 and 14 with the old wake device, which then woke with out high at ff_hot, and 236 and 14 with the larger one |
| side effects | edges 1.3 to 0.46 ns at ff_hot; i_cat_ma 0.99648 to 0.99788 and qmis_pct 0.216 to 0.175% at ff_hot |
| kept | no: the count stays far from zero and the channel's currents moved |
