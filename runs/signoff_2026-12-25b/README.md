# Sign-off run of 2026-12-25, with the model, the logic's bench and its flow

What ran: `.ci/run` in a clean clone of commit 4083ab8 with an empty HOME, on this machine
(8 cores, 23 GB): `make logic layout`, then `make -k test`, which runs pytest (103 passed),
then `signoff run signoff/keesar_cdac.toml` and `signoff run -j 4 signoff/keesar.toml`, each
whole. Wall time 25.2 min, CPU time 136 min (user 7997 s and system 181 s, from
/usr/bin/time -v over the whole script). Exit 0. The machine's free memory, read every 10 s
while it ran, never fell below 6.2 GB.

| Configuration | Verdict | What is open |
|---|---|---|
| signoff/keesar_cdac.toml | SIGNOFF PASS | nothing: drc, lvs, pex, spec and faults passed |
| signoff/keesar.toml | SIGNOFF PASS | nothing that signoff gates; the stretch row model_sndr is missed at ss_cold (49.56 dB against 57) and stands in signoff/pending |

The array keesar_cdac is the drawn one, extracted by signoff (capacitance only, 359
cap_mim_m3_1 devices, area 6868 um2); every other block is its schematic, and signoff writes
"on the schematic" against the converter's rows for that reason. The model's rows come from the
model bench, whose block decks run on those same netlists; the logic's rows from its RTL in
Icarus; the flow's from the routed logic. table.md and values.csv are copied unchanged from
build/signoff/CONFIG/spec/. model_tt.json, model_ss_cold.json and model_ff_hot.json are
written by keesar/modelbench.py into each model run's folder (the block results, the trim codes
and the eight samples) and copied unchanged; scripts/datasheet_plots.py reads them.

Planted faults, all caught:

| Fault | Configuration | Caught by | Figure |
|---|---|---|---|
| F1_swbox_slip | keesar | msb_settling | 41.59 LSB at ss_cold (limit 0.25) |
| C1_dead_c0 | keesar | codes_consecutive | 6 at tt (limit 0) |
| C2_crossed_trim | keesar | trim_direction | 4 at tt (limit 0) |
| F2_swapped_plates | keesar | model_agreement | 15 to 16 LSB over the three corners (limit 1) |
| F4_late_trim_latch | keesar | logic_bench | 51 at tt (limit 0) |
| F3_b8_under_spine | keesar_cdac | array_msb_error_3sigma | 0.848 to 1.028 LSB at tt (limits -0.875 and 0.875) |

Other figures of the run: convert at every corner trim_p = trim_n = 0 (the converter's arrays
draw no mismatch), offset 0 LSB, gain error 0 %, error 0 LSB. Power at tt: i_vdd 29.354 uA,
i_vref 2.951 uA at the pin, i_logic 23.599 uA (on VDD, counted in current_ua), i_vcm
0.756 uA (not counted), current_ua 55.903. Model: code error 1 LSB at each corner, SNDR 60.888,
49.560 and 61.079 dB at tt, ss_cold and ff_hot. Flow: 0 violations, setup slack 2.31 ns, hold
slack 0.15 ns, 265 cells, 2698 um2. Logic: 0 failures, 0 unknown outputs. Time of signoff's own
checks: spec 1159 s and faults 337 s (keesar), as signoff rounds them.

Two earlier clean-clone runs of this step are not recorded as results. Commit a3b0879 passed
with the same verdicts but took 187.5 CPU-minutes, over the budget of 180. Commit 9706eba
(KLU, a shorter trim schedule) ran eight sign-off runs at a time and the kernel's out-of-memory
killer stopped the power deck, so the converter's configuration ended SIGNOFF FAIL on the
current row; commit 4083ab8 then ran four at a time and five decks at a time in the model
bench.

After a tidy-up of the model bench's code (commit c95571b: one reader for the array weights,
one pair of functions for the saved blocks, decks unchanged), `.ci/run` ran once more in a
clean clone: exit 0, both configurations SIGNOFF PASS, 26.9 min and 144 CPU-minutes (user
8483 s and system 182 s). Its table.md and values.csv for both configurations and its three
model records are byte-identical to the ones recorded here.
