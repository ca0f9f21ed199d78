| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Six static levels after endpoint fit and trim, worst error (transistors, typical) | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Six static levels after endpoint fit and trim, worst error (transistors, every corner) | at most 2 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Major-carry \|DNL\| after production trim, 20 mismatch seeds at 1.6 V (extracted arrays) | at most 0.5 | 0.0827 | LSB | ff_hot vdd=1.6 sample 13 | 0.0023 | 0.0827 | met on the schematic |
| Major-carry \|DNL\| before trim, 20 mismatch seeds at 1.6 V (extracted arrays) | at most 0.5 | 0.1149 | LSB | ss_cold vdd=1.6 sample 2 | 0.0023 | 0.1149 | met on the schematic (stretch) |
| MSB step settling error after one clock (extracted arrays, slow, 1.6 V, -20 C) | at most 0.25 | 0.000256 | LSB | ss_cold | 0.000256 | 0.000256 | met on the schematic |
| kT/C plus comparator noise, a .noise estimate (schematic) | at most 0.3 | 0.11423 | LSB rms | ff_hot | 0.098815 | 0.11423 | met on the schematic |
| Current from VDD and VREF at 1 MS/s (transistors, typical, 1.8 V, 27 C) | at most 100 | 70.285 | uA | tt | 70.285 | 70.285 | met on the schematic |
| Model codes against the transistors on each sample of an eight-sample sine | at most 1 | 1 | LSB | tt | 0 | 1 | met on the schematic |
| Model SNDR near Nyquist, from this corner's block results | at least 57 | 60.968 | dB | ff_hot | 60.968 | 61.167 | met on the schematic (stretch) |
| Self-checking logic bench around the model: failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reset test in Icarus: outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Stock OpenROAD flow on sky130hd: routing and DRC violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 | 2.07 | ns | tt | 2.07 | 2.07 | met |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.16 | ns | tt | 0.16 | 0.16 | met |
| Four levels 1 LSB apart from mid-bin near zero, each sign: steps that skip or repeat a code | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| A mid-bin level each sign with TRIMP = -8, then TRIMN = -8 alone: settings that fail to raise MAG by one | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Both pins at full scale, swapped a tenth of a clock after the sample is taken, each sign: codes other than the held input's | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| A full-scale decision, then 0.25 LSB the other way half a clock later, each sign: wrong decisions | at most 0 | 0 | decisions | tt | 0 | 0 | met on the schematic |
| The pin's delay to the held sample over nine levels from 0.05 to 1.15 V, largest minus smallest | at most 0.3 | 0.049735 | ns | ss_cold | 0.026818 | 0.049735 | met on the schematic |
| Largest \|Vgs\|, \|Vgd\| or \|Vds\| of any device of keesar_boot and keesar_sampler over two conversions at three pin levels and a full-scale step in track, less VDD | at most 0.1 | 0.075754 | V | ff_hot | 0.067401 | 0.075754 | met on the schematic |
| One on-chip calibration of the whole converter at the per-device 2.8 %um, seed 2, logic built with K = 1: largest difference of the found codes from the production rule's on the same arrays | at most 1 | 0 | codes | tt | 0 | 0 | met on the schematic |
