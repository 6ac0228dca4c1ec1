# Overstress at vddh = 5.5 V, attempt 4: a stiffer park of xp and a keeper on the dump's gate

Rows: overstress, comp_overstress, startup_overstress.

| | |
|---|---|
| change | on attempt 2 with the larger wake device: xpkp 20/0.5 um (under 1 ns on xp), and a high-threshold inverter driving a 1/0.5 um keeper on dump_on |
| runs | channel and start-up benches at ff_hot, nominal devices, schematic with the extracted N array, analog sequencer clock |
| after | channel 332 devices, worst 325 mV for 0.4 ns on the keeper's gate as the dump opened; start-up 240 and 9, worst 8.5 mV |
| kept | no: the park and dump groups fell from 45 and 26 mV to under 13 mV, and the keeper and its inverter added four devices at their rating |
