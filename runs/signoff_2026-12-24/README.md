# Sign-off run of 2026-12-24

What ran: `.ci/run` in a clean clone of commit 12eea91 with an empty HOME, on this machine
(8 cores): `make logic`, then `make test` (pytest, 45 passed; then
`signoff run signoff/keesar.toml`, whole). Wall time 20.7 min, CPU time 100 min
(spec 883 s and faults 348 s of signoff's own timing).

Every figure is from the schematic netlists: no block is drawn or extracted yet.
table.md and values.csv are copied unchanged from build/signoff/keesar/spec/.

Verdict of this run: SIGNOFF FAIL, and only for the pending list itself: four of its rows
(model_sndr, and the /schematic rows of dnl_major_trimmed, dnl_major_untrimmed and
msb_settling) had nothing failing under them, which signoff counts as a failure. Every
specification row that was measured is met; the rows not measured are the model, logic-bench
and flow rows, all on the pending list. The four rows were taken out of signoff/pending
afterwards (the schematic note moved to its drawn_array entry); no figure changes with that.

Planted faults, all caught:

| Fault | Caught by | Figure |
|---|---|---|
| F1_swbox_slip | msb_settling | 48.743 LSB at ss_cold (limit 0.25) |
| C1_dead_c0 | codes_consecutive | 6 at tt (limit 0) |
| C2_crossed_trim | trim_direction | 4 at tt (limit 0) |

Convert bench, each corner: trim_p = trim_n = 0 (no mismatch in the converter's arrays),
offset 0 LSB, gain error 0 %, error 0 LSB. Power bench at tt: i_vdd 29.371 uA, i_vref
1.711 uA, i_logic 23.812 uA (on VDD, counted in current_ua), i_vcm 0.526 uA (not counted),
current_ua 54.894.

The same `.ci/run`, in a clean clone of commit f763c44 (after that change to the pending list),
ended SIGNOFF OPEN with exit 0: spec open on the model, logic-bench and flow rows only, the
three planted faults caught with the same figures. Wall time 22.1 min, CPU time 108 min.
Its table.md is identical to the one here.

Run a third time in a clean clone of commit f82451f (the batch runner and deck options
tidied, no change to any deck): SIGNOFF OPEN, exit 0, 22.1 min wall, 109 CPU-min, faults
caught with the same figures, table.md identical.
