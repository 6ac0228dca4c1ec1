# Overstress at vddh = 5.5 V, attempt 1: steps cut at their source

Rows: overstress, comp_overstress, startup_overstress.

| | |
|---|---|
| change | sbus_p parked through a pfet on a P memory replica at 1 uA while iso_p is open; xp parked on a second vrefp follower with 2 pF |
| cause aimed at | sbus_p floated at 0.82 V until the first P slot and then rose by 3.5 V, lifting the off sampling switches' gates 13.4 mV above vddh for 15 ns in all 33 cells; xp stepped between its park and its regulated level |
| runs | channel and start-up benches at ff_hot, nominal devices, schematic with the extracted N array, analog sequencer clock |
| before | channel 338 devices (worst 44.7 mV on xpkp); start-up 238 (vddh first) and 14 (vdd first) |
| after | channel 341 devices (worst 27.5 mV, the IDAC's ls node); start-up 271 and 215 |
| kept | no: both park nodes settle for about a microsecond after each vddh ramp and move the held gates with them |
