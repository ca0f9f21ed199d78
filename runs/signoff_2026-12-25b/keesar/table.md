| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Six static levels after endpoint fit and trim, worst error (transistors, typical) | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Six static levels after endpoint fit and trim, worst error (transistors, every corner) | at most 2 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Major-carry \|DNL\| after production trim, 20 mismatch seeds at 1.6 V (extracted arrays) | at most 0.5 | 0.0729 | LSB | ss_cold vdd=1.6 sample 12 | 0.0006 | 0.0729 | met on the schematic |
| Major-carry \|DNL\| before trim, 20 mismatch seeds at 1.6 V (extracted arrays) | at most 0.5 | 0.13 | LSB | ff_hot vdd=1.6 sample 9 | 0.0006 | 0.13 | met on the schematic (stretch) |
| MSB step settling error after one clock (extracted arrays, slow, 1.6 V, -20 C) | at most 0.25 | 0.00034133 | LSB | ss_cold | 0.00034133 | 0.00034133 | met on the schematic |
| kT/C plus comparator noise, a .noise estimate (schematic) | at most 0.3 | 0.098812 | LSB rms | ff_hot | 0.08364 | 0.098812 | met on the schematic |
| Current from VDD and VREF at 1 MS/s (transistors, typical, 1.8 V, 27 C) | at most 100 | 55.903 | uA | tt | 55.903 | 55.903 | met on the schematic |
| Model codes against the transistors on each sample of an eight-sample sine | at most 1 | 1 | LSB | tt | 1 | 1 | met on the schematic |
| Model SNDR near Nyquist, from this corner's block results | at least 57 | 49.56 | dB | ss_cold | 49.56 | 61.079 | missed on the schematic (stretch) |
| Self-checking logic bench around the model: failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reset test in Icarus: outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Stock OpenROAD flow on sky130hd: routing and DRC violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 | 2.31 | ns | tt | 2.31 | 2.31 | met |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.15 | ns | tt | 0.15 | 0.15 | met |
| Four levels 1 LSB apart from mid-bin near zero, each sign: steps that skip or repeat a code | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| A mid-bin level each sign with TRIMP = -8, then TRIMN = -8 alone: settings that fail to raise MAG by one | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| A full-scale decision, then 0.25 LSB the other way half a clock later, each sign: wrong decisions | at most 0 | 0 | decisions | tt | 0 | 0 | met on the schematic |
