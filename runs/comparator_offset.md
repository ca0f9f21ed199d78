# Comparator offset over 20 mismatch seeds

The comparator's input-referred offset is reported and never trimmed. We ran the comparator
bench with mismatch at the typical corner (tt, 1.8 V, 27 C):

```
signoff sim signoff/keesar.toml comparator --corner tt --samples 20 -j 3 --out build/comparator
```

The arrays on the top plates were the drawn keesar_cdac's extraction, and every other block
its schematic. Each sample is one ngspice run with its own seed (1 to 20) and MC_MM_SWITCH=1,
so every device of the kit's combined models draws its mismatch once and keeps it through the
run. The bench finds the offset by bisection over strobes on floating top plates, 9 steps over
+-16 LSB, so each figure is resolved to 1/16 LSB. It is the top plates' own difference at the
threshold, so the top switches' injection is not part of it.

| figure | value |
|---|---|
| mean | -0.54 mV (-0.23 LSB) |
| sigma, 20 samples | 3.52 mV (1.50 LSB) |
| least, greatest | -6.82 mV, +5.94 mV (-2.91, +2.53 LSB) |
| without mismatch | +0.073 mV (+0.03 LSB, the search's last step) |

The mean lies within one standard error (0.34 LSB) of zero. Every sample also met the recovery
row (0 wrong decisions), the decision time was 0.74 to 0.87 ns and the preamp gain 7.14 to 7.56.

An earlier run of the same command, before the extracted array was in, gave a mean of +1.25 mV
and a sigma of 2.91 mV. The seeds draw in netlist order, so the extracted array's devices change
every sample's draw, and the two sigmas agree within the spread that 20 samples allow.

## Mismatch coefficients

The combined models draw the threshold of each transistor as delvto with sigma = A / sqrt(W L),
W and L in um and mismatch_factor = 1:

| device | A (mV um) |
|---|---|
| pfet_01v8 | 5.856 |
| nfet_01v8 | 3.356 |

The resistors draw their sheet resistance too (res_high_po 2.06 % um), and the MIM units
0.47 % um. Referred to the input, the preamp's pair (W = 40 um, L = 0.18 um) gives 3.09 mV, the
latch's pair (W = 4 um, L = 0.15 um) 10.7 mV over a gain of 7.4, so 1.45 mV, and the two load
resistors about 0.6 mV. Together that is 3.5 mV, as measured.

## Samples

| seed | offset (mV) | offset (LSB) |
|---|---|---|
| 1 | 1.682 | 0.718 |
| 2 | 1.684 | 0.719 |
| 3 | -2.567 | -1.095 |
| 4 | -5.647 | -2.409 |
| 5 | -1.838 | -0.784 |
| 6 | -2.715 | -1.159 |
| 7 | 1.693 | 0.722 |
| 8 | 2.145 | 0.915 |
| 9 | 3.019 | 1.288 |
| 10 | -0.955 | -0.408 |
| 11 | -6.817 | -2.909 |
| 12 | 3.432 | 1.465 |
| 13 | 1.850 | 0.789 |
| 14 | 5.941 | 2.535 |
| 15 | -6.083 | -2.595 |
| 16 | 0.366 | 0.156 |
| 17 | -5.204 | -2.220 |
| 18 | 1.969 | 0.840 |
| 19 | -1.829 | -0.781 |
| 20 | -0.950 | -0.405 |

The run took 392 CPU-seconds (21 runs of about 19 s, 134 s on 3 cores).
