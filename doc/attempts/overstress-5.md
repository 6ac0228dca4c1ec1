# Overstress at vddh = 5.5 V, attempt 5: twice the out gate's drivers, keepers on the IDAC's ls node and the dump's gate

Rows: overstress, comp_overstress, startup_overstress.

| | |
|---|---|
| change | on attempt 4: out gate drivers doubled, a keeper on the IDAC's ls node, 20 fF on the dump keeper's gate |
| runs | channel and start-up benches at ff_hot, nominal devices, schematic with the extracted N array, analog sequencer clock |
| after | channel 333 devices, worst 402 mV for 1.1 ns on the new IDAC keeper's gate as its lsb node switched; the IDAC's ls group fell from 57 to 16 ns and the dump keeper's kick from 325 to 128 mV, while the out gate's pfet was past its rating for 19.8 us of the anodic phase, by up to 22 mV at its end; start-up 240 and 9, worst 2.3 mV |
| kept | no |
