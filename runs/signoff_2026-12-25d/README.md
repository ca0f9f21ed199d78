# Sign-off run of 2026-12-25, with the on-chip trim search

What ran: `.ci/run` in a clean clone of commit 2a6ea4d with an empty HOME, on this machine
(8 cores, 23 GB): `make logic layout`, then `make -k test`, which runs pytest (278 passed),
then `signoff run signoff/keesar_cdac.toml` and `signoff run -j 4 signoff/keesar.toml`, each
whole. Wall time 45.7 min, CPU time 217.5 min (user 12854 s and system 198 s, from
/usr/bin/time -v over the whole script). Exit 0. Nothing else ran on the machine. Its free
memory, read every 10 s, fell to 2.9 GB once (at 18 minutes, with the power deck and the model
benches running together). The clone had no shared/ folder beside it, so signoff's lock check
printed N/A, "there is no ../shared/lock".

| Configuration | Verdict | What is open |
|---|---|---|
| signoff/keesar_cdac.toml | SIGNOFF PASS | nothing: drc, lvs, pex, spec and faults passed |
| signoff/keesar.toml | SIGNOFF PASS | nothing that signoff gates; both stretch rows are met |

The array keesar_cdac is the drawn one, extracted by signoff (capacitance only); every other
block is its schematic, and signoff writes "on the schematic" against the converter's rows for
that reason. The model's rows come from the model bench, whose block decks run on those same
netlists; the logic's rows from its RTL in Icarus; the flow's from the routed logic.
table.md and values.csv are copied unchanged from build/signoff/CONFIG/spec/.
model_tt.json, model_ss_cold.json and model_ff_hot.json are each model run's model.json,
copied unchanged. Their block results are the same as those of runs/signoff_2026-12-25c, on
which runs/calibration_model.md was made.

Planted faults, all caught:

| Fault | Configuration | Caught by | Figure |
|---|---|---|---|
| F1_swbox_slip | keesar | msb_settling | 44.88 LSB at ss_cold (limit 0.25) |
| C1_dead_c0 | keesar | codes_consecutive | 6 at tt (limit 0) |
| C2_crossed_trim | keesar | trim_direction | 4 at tt (limit 0) |
| F2_swapped_plates | keesar | model_agreement | 14 to 16 LSB over the three corners (limit 1) |
| F4_late_trim_latch | keesar | logic_bench | 51 at tt (limit 0) |
| F7_unreversed_flip | keesar | logic_bench | 8270 at tt (limit 0) |
| F5_pass_gate_on_vss | keesar | sampler_stress | 0.66 to 0.78 V over VDD over the three corners (limit 0.1) |
| F3_b8_under_spine | keesar_cdac | array_msb_error_3sigma | 0.848 to 1.028 LSB at tt (limits -0.875 and 0.875) |

Other figures of the run: every analog figure is the one of runs/signoff_2026-12-25c except the
current. Power at tt: i_vdd 29.475 uA, i_vref 2.250 uA at the pin, i_logic 38.560 uA, i_vcm
1.314 uA (not counted), current_ua 70.285. Calibration at tt (seed 2, logic built with K = 1):
reference e_P = -0.1289 and e_N = +0.2555 LSB from the top plates (-0.1293 and +0.2551 from
the MIM capacitances), reference codes +1 and -2, found codes +1 and -2, code_difference 0,
2.9 CPU-minutes. Flow: 0 violations, setup slack 2.07 ns, hold slack 0.16 ns, 923 cells (101
flip-flops), design area 7944 um2. Logic: 0 failures, 0 unknown outputs, 351,253 checks over
6,805 rising edges. Time of signoff's own checks: spec 2104 s and faults 610 s (keesar), as
signoff rounds them.

The run took 44.9 CPU-minutes and 15.2 minutes of wall time more than runs/signoff_2026-12-25c,
against a budget of 180 CPU-minutes. Most of it is the power deck, whose logic as transistors
grew from 176 to 757 cells: it took 22.0 minutes against 9.6 and was the last bench to finish.
The flow (3.5 min on two cores against 1.4), the calibration bench (2.9 min) and slightly longer
model and trim runs make up the rest.

A second clean-clone `.ci/run` was made on commit 18af330, whose only change after 2a6ea4d is
the logic bench's shared task for a calibration frame's decision: exit 0, both configurations
SIGNOFF PASS, table.md of both configurations identical to the ones recorded here, 48.2 min of
wall time and 230.8 CPU-minutes (user 13658 s and system 190 s), power deck 23.7 min, least
free memory 2.9 GB. The figures above are those of the first run.
