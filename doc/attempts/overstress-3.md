# Overstress at vddh = 5.5 V, attempt 3: stronger drivers on the largest kicks

Rows: overstress, comp_overstress, startup_overstress.

| | |
|---|---|
| change | on attempt 2: xp park switch 16/0.5 um, out gate drivers 32 and 16 um (xbof) and 24 and 12 um (xbon), iso_n gate driver 4 and 2 um, discharge gate driver 16 and 8 um |
| runs | channel and start-up benches at ff_hot, nominal devices, schematic with the extracted N array, analog sequencer clock |
| after | channel 329 devices, worst excursion 26.6 mV (dump_on, held by its slow pull-up as nout rises) against 44.7 mV; start-up 94 and 14 |
| kept | no: every counted device also has excursions of a few microvolts that last longer than 10 ns |
