# Model SNDR at ss_cold against the width of the track gates

The stretch row model_sndr asks for 57 dB near Nyquist. The model gives about 61 dB at tt and
ff_hot but 49.6 dB at ss_cold (ss, 1.6 V, -20 C). Near 0.88 V both gates of every track switch
sit at threshold there, and the sampler deck shows a pin's tracking delay growing from 7.8 ns
to 14.8 ns within 0.1 V. A fast input is then held late by a different amount where each pin
crosses 0.88 V, which bends the held waveform.

We tried wider track gates. `scripts/sampler_width.py` copies the project to
build/sampler_width/xN, scales the width and junction areas of every track gate of
keesar_sampler and of its two SAMP drivers by N, and runs the model bench there:

```
signoff sim signoff/keesar.toml model --corner ss_cold --out build/model_ss_cold
```

Factor 1 is the committed sampler, from `signoff sim signoff/keesar.toml model --corner ss_cold`
in the project itself; factors 2 and 4 are `make sampler-width-sweep`. All three are on the
extracted array, with every other block its schematic; the SNDR is the model's, on a coherent
4096-sample record at 497.8 kHz and 500 LSB with kT/C and comparator noise drawn from seed
20261225, and the code error is the model against the transistors on the eight-sample sine.

| Track gates | Pin delay at 0.05 / 0.55 / 0.8 / 0.875 / 0.95 / 1.15 V (ns) | SNDR (dB) | ENOB | Code error (LSB) |
|---|---|---|---|---|
| as drawn | 7.85 / 7.84 / 9.91 / 14.83 / 11.67 / 8.32 | 49.56 | 7.94 | 1 |
| twice as wide | 8.83 / 8.76 / 9.90 / 12.88 / 11.10 / 9.53 | 53.78 | 8.64 | 0 |
| four times as wide | 10.77 / 10.62 / 11.36 / 13.23 / 12.38 / 12.02 | 56.18 | 9.04 | 1 |

Each doubling narrows the bump around 0.88 V, but the wider gates' junctions lengthen the delay
at every level, so the gain falls off: four times the width, with 4 pF on SAMP, still misses
57 dB. The committed sampler stays as drawn. A bootstrapped sampling switch, which the plan
leaves to later work, keeps the gate drive constant and removes the dead zone.
