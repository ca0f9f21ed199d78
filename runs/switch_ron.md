# Switch on-resistance sweep

Made by `make -f mk/switch.mk switch-sweep` (benches/switch_ron.py with benches/switch_ron.sp),
schematic cells, one ngspice DC sweep of 0 to 1.2 V in 10 mV steps at each corner.

A sampling gate is judged at its worst point over the input range, with
tau = (1 kOhm) C_side + R_on C_k under 10 ns. The top-plate and coupling-node resets are judged
at VCM against the same 10 ns, with the top-plate wire load and the coupling node's trim caps.
A switch-box gate only settles its plate at its own rail (VREF 1.2 V, VCM 0.6 V, VSS 0 V),
so it is judged there with tau = R_on C_k under 3 ns, C_k being the largest bit that box
size drives. The last column gives the highest R_on anywhere in the sweep for reference.

## tt

| gate | judged at | R_on (kOhm) | at (V) | tau (ns) | budget (ns) | result | highest R_on in sweep (kOhm, V) |
|---|---|---|---|---|---|---|---|
| sample C8 | worst | 0.101 | 0.99 | 2.49 | 10 | pass | 0.101 at 0.99 |
| sample C7 | worst | 0.201 | 0.99 | 2.49 | 10 | pass | 0.201 at 0.99 |
| sample C6 | worst | 0.401 | 0.99 | 2.49 | 10 | pass | 0.401 at 0.99 |
| sample C5 | worst | 0.799 | 0.98 | 2.48 | 10 | pass | 0.799 at 0.98 |
| sample C4 | worst | 1.38 | 0.98 | 2.47 | 10 | pass | 1.38 at 0.98 |
| sample C3 | worst | 2.69 | 0.98 | 2.47 | 10 | pass | 2.69 at 0.98 |
| sample C2 | worst | 5.41 | 0.97 | 2.47 | 10 | pass | 5.41 at 0.97 |
| sample C1 | worst | 11.7 | 0.95 | 2.47 | 10 | pass | 11.7 at 0.95 |
| sample C0 | worst | 11.7 | 0.95 | 2.47 | 10 | pass | 11.7 at 0.95 |
| top-plate reset | VCM | 0.399 | 0.60 | 0.972 | 10 | pass | 4.53 at 1.02 |
| coupling-node reset | VCM | 5.18 | 0.60 | 0.845 | 10 | pass | 41.4 at 0.97 |
| VREF gate k=16 (C8) | rail | 0.282 | 1.20 | 0.334 | 3 | pass | 0.661 at 0.99 |
| VCM gate k=16 (C8) | rail | 0.047 | 0.60 | 0.0556 | 3 | pass | 0.526 at 1.03 |
| VSS gate k=16 (C8) | rail | 0.0314 | 0.00 | 0.0371 | 3 | pass | 0.102 at 1.20 |
| VREF gate k=8 (C7) | rail | 0.562 | 1.20 | 0.332 | 3 | pass | 1.31 at 0.99 |
| VCM gate k=8 (C7) | rail | 0.0941 | 0.60 | 0.0557 | 3 | pass | 1.04 at 1.03 |
| VSS gate k=8 (C7) | rail | 0.063 | 0.00 | 0.0372 | 3 | pass | 0.204 at 1.20 |
| VREF gate k=4 (C6) | rail | 1.11 | 1.20 | 0.329 | 3 | pass | 2.89 at 0.98 |
| VCM gate k=4 (C6) | rail | 0.189 | 0.60 | 0.0559 | 3 | pass | 2.05 at 1.03 |
| VSS gate k=4 (C6) | rail | 0.126 | 0.00 | 0.0374 | 3 | pass | 0.408 at 1.20 |
| VREF gate k=2 (C5) | rail | 2.25 | 1.20 | 0.333 | 3 | pass | 5.79 at 0.98 |
| VCM gate k=2 (C5) | rail | 0.399 | 0.60 | 0.059 | 3 | pass | 4.53 at 1.02 |
| VSS gate k=2 (C5) | rail | 0.256 | 0.00 | 0.0379 | 3 | pass | 0.827 at 1.20 |
| VREF gate k=1 (C4) | rail | 4.52 | 1.20 | 0.335 | 3 | pass | 12.4 at 0.96 |
| VCM gate k=1 (C4) | rail | 0.843 | 0.60 | 0.0624 | 3 | pass | 8.9 at 1.01 |
| VSS gate k=1 (C4) | rail | 0.528 | 0.00 | 0.039 | 3 | pass | 1.68 at 1.20 |

## ss_cold

| gate | judged at | R_on (kOhm) | at (V) | tau (ns) | budget (ns) | result | highest R_on in sweep (kOhm, V) |
|---|---|---|---|---|---|---|---|
| sample C8 | worst | 3.93 | 0.88 | 8.53 | 10 | pass | 3.93 at 0.88 |
| sample C7 | worst | 7.87 | 0.88 | 8.54 | 10 | pass | 7.87 at 0.88 |
| sample C6 | worst | 15.8 | 0.88 | 8.54 | 10 | pass | 15.8 at 0.88 |
| sample C5 | worst | 31.6 | 0.88 | 8.55 | 10 | pass | 31.6 at 0.88 |
| sample C4 | worst | 55 | 0.88 | 7.83 | 10 | pass | 55 at 0.88 |
| sample C3 | worst | 122 | 0.87 | 8.35 | 10 | pass | 122 at 0.87 |
| sample C2 | worst | 240 | 0.86 | 8.26 | 10 | pass | 240 at 0.86 |
| sample C1 | worst | 489 | 0.85 | 8.37 | 10 | pass | 489 at 0.85 |
| sample C0 | worst | 489 | 0.85 | 8.37 | 10 | pass | 489 at 0.85 |
| top-plate reset | VCM | 1.04 | 0.60 | 3.06 | 10 | pass | 184 at 0.88 |
| coupling-node reset | VCM | 33.4 | 0.60 | 6.59 | 10 | pass | 2.32e+03 at 0.81 |
| VREF gate k=16 (C8) | rail | 0.42 | 1.20 | 0.605 | 3 | pass | 25.9 at 0.89 |
| VCM gate k=16 (C8) | rail | 0.116 | 0.60 | 0.167 | 3 | pass | 20 at 0.90 |
| VSS gate k=16 (C8) | rail | 0.0332 | 0.00 | 0.0477 | 3 | pass | 0.134 at 1.20 |
| VREF gate k=8 (C7) | rail | 0.836 | 1.20 | 0.601 | 3 | pass | 51.7 at 0.88 |
| VCM gate k=8 (C7) | rail | 0.234 | 0.60 | 0.168 | 3 | pass | 39.7 at 0.90 |
| VSS gate k=8 (C7) | rail | 0.0666 | 0.00 | 0.0479 | 3 | pass | 0.27 at 1.20 |
| VREF gate k=4 (C6) | rail | 1.65 | 1.20 | 0.594 | 3 | pass | 130 at 0.87 |
| VCM gate k=4 (C6) | rail | 0.474 | 0.60 | 0.17 | 3 | pass | 77.6 at 0.90 |
| VSS gate k=4 (C6) | rail | 0.135 | 0.00 | 0.0486 | 3 | pass | 0.543 at 1.20 |
| VREF gate k=2 (C5) | rail | 3.32 | 1.20 | 0.597 | 3 | pass | 252 at 0.86 |
| VCM gate k=2 (C5) | rail | 1.04 | 0.60 | 0.187 | 3 | pass | 184 at 0.88 |
| VSS gate k=2 (C5) | rail | 0.276 | 0.00 | 0.0497 | 3 | pass | 1.1 at 1.20 |
| VREF gate k=1 (C4) | rail | 6.6 | 1.20 | 0.593 | 3 | pass | 510 at 0.85 |
| VCM gate k=1 (C4) | rail | 2.42 | 0.60 | 0.218 | 3 | pass | 337 at 0.87 |
| VSS gate k=1 (C4) | rail | 0.579 | 0.00 | 0.052 | 3 | pass | 2.31 at 1.20 |

## ff_hot

| gate | judged at | R_on (kOhm) | at (V) | tau (ns) | budget (ns) | result | highest R_on in sweep (kOhm, V) |
|---|---|---|---|---|---|---|---|
| sample C8 | worst | 0.0274 | 1.15 | 1.95 | 10 | pass | 0.0274 at 1.15 |
| sample C7 | worst | 0.0548 | 1.15 | 1.95 | 10 | pass | 0.0548 at 1.15 |
| sample C6 | worst | 0.109 | 1.15 | 1.95 | 10 | pass | 0.109 at 1.15 |
| sample C5 | worst | 0.218 | 1.15 | 1.95 | 10 | pass | 0.218 at 1.15 |
| sample C4 | worst | 0.379 | 1.15 | 1.95 | 10 | pass | 0.379 at 1.15 |
| sample C3 | worst | 0.685 | 1.15 | 1.94 | 10 | pass | 0.685 at 1.15 |
| sample C2 | worst | 1.38 | 1.15 | 1.95 | 10 | pass | 1.38 at 1.15 |
| sample C1 | worst | 2.97 | 1.12 | 1.95 | 10 | pass | 2.97 at 1.12 |
| sample C0 | worst | 2.97 | 1.12 | 1.95 | 10 | pass | 2.97 at 1.12 |
| top-plate reset | VCM | 0.305 | 0.60 | 0.608 | 10 | pass | 1.41 at 1.20 |
| coupling-node reset | VCM | 3.35 | 0.60 | 0.447 | 10 | pass | 13.1 at 1.20 |
| VREF gate k=16 (C8) | rail | 0.184 | 1.20 | 0.177 | 3 | pass | 0.186 at 1.16 |
| VCM gate k=16 (C8) | rail | 0.0394 | 0.60 | 0.0379 | 3 | pass | 0.169 at 1.20 |
| VSS gate k=16 (C8) | rail | 0.0352 | 0.00 | 0.0339 | 3 | pass | 0.0891 at 1.20 |
| VREF gate k=8 (C7) | rail | 0.366 | 1.20 | 0.176 | 3 | pass | 0.37 at 1.16 |
| VCM gate k=8 (C7) | rail | 0.0788 | 0.60 | 0.0379 | 3 | pass | 0.336 at 1.20 |
| VSS gate k=8 (C7) | rail | 0.0704 | 0.00 | 0.0339 | 3 | pass | 0.178 at 1.20 |
| VREF gate k=4 (C6) | rail | 0.742 | 1.20 | 0.179 | 3 | pass | 0.756 at 1.16 |
| VCM gate k=4 (C6) | rail | 0.158 | 0.60 | 0.0379 | 3 | pass | 0.666 at 1.20 |
| VSS gate k=4 (C6) | rail | 0.145 | 0.00 | 0.0348 | 3 | pass | 0.362 at 1.20 |
| VREF gate k=2 (C5) | rail | 1.51 | 1.20 | 0.181 | 3 | pass | 1.53 at 1.16 |
| VCM gate k=2 (C5) | rail | 0.305 | 0.60 | 0.0367 | 3 | pass | 1.41 at 1.20 |
| VSS gate k=2 (C5) | rail | 0.255 | 0.00 | 0.0307 | 3 | pass | 0.696 at 1.20 |
| VREF gate k=1 (C4) | rail | 3.12 | 1.20 | 0.188 | 3 | pass | 3.27 at 1.13 |
| VCM gate k=1 (C4) | rail | 0.628 | 0.60 | 0.0378 | 3 | pass | 2.85 at 1.20 |
| VSS gate k=1 (C4) | rail | 0.518 | 0.00 | 0.0311 | 3 | pass | 1.38 at 1.20 |
