# Sign-off run of 2026-12-25

What ran: `.ci/run` in a clean clone of commit 6e78dca with an empty HOME, on this machine
(8 cores): `make logic layout`, then `make -k test`, which runs pytest (128 passed), then
`signoff run signoff/keesar_cdac.toml` and `signoff run signoff/keesar.toml`, each whole.
Wall time 20.4 min, CPU time 111 min (user 6495 s and system 138 s, from /usr/bin/time -v
over the whole script). Exit 0. The same script on commit d6796d4 (before the bench code was
tidied, no deck changed) gave byte-identical table.md and values.csv for both
configurations, the same fault figures, 20.3 min and 103 CPU-minutes.

The array keesar_cdac is the drawn one, extracted by signoff (capacitance only, 359
cap_mim_m3_1 devices); every other block is its schematic. signoff writes "on the schematic"
against every row of the converter's configuration for that reason. table.md and values.csv
are copied unchanged from build/signoff/CONFIG/spec/.

| Configuration | Verdict | What is open |
|---|---|---|
| signoff/keesar_cdac.toml | SIGNOFF PASS | nothing: drc, lvs, pex, spec and faults passed |
| signoff/keesar.toml | SIGNOFF OPEN | spec: the model, logic-bench and flow rows, all in signoff/pending |

Planted faults, all caught:

| Fault | Configuration | Caught by | Figure |
|---|---|---|---|
| F1_swbox_slip | keesar | msb_settling | 41.59 LSB at ss_cold (limit 0.25) |
| C1_dead_c0 | keesar | codes_consecutive | 6 at tt (limit 0) |
| C2_crossed_trim | keesar | trim_direction | 4 at tt (limit 0) |
| F3_b8_under_spine | keesar_cdac | array_msb_error_3sigma | 0.848 to 1.028 LSB at tt (limits -0.875 and 0.875) |

Other figures of the run: convert at every corner trim_p = trim_n = 0 (the converter's arrays
draw no mismatch), offset 0 LSB, gain error 0 %, error 0 LSB. Power at tt: i_vdd 29.354 uA,
i_vref 2.951 uA at the pin, i_logic 23.599 uA (on VDD, counted in current_ua), i_vcm
0.756 uA (not counted), current_ua 55.903. Comparator decision at 0.5 LSB 0.82, 1.37 and
0.58 ns at tt, ss_cold and ff_hot. Time of signoff's own checks: spec 997 s and faults 209 s
(keesar); drc 6 s, lvs 1 s, pex 1 s, spec 2 s, faults 3 s (keesar_cdac), as signoff rounds them.
