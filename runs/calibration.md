# On-chip calibration through the whole converter

Made by `make calibration-sweep` (scripts/calibration_sweep.py with sweeps/calibration.toml). Each run is the calibration bench, `signoff sim sweeps/calibration.toml calibration --corner CORNER -j 1 --out build/calhelper/sweep_mixed_logic/CORNER_seed_SEED` with KEESAR_CALIBRATION_SEED=SEED and KEESAR_CALIBRATION_FRAMES=4: the whole converter goes through one calibration with the macro's own logic (K = 4, build/logic/keesar_sar_cosim.vvp), 16 measuring frames and the result frame. The MIM draws the kit's per-device 2.8 %um and the MOS devices the combined models' mismatch, on the run's own seed. The arrays are the extracted keesar_cdac and every other block is its schematic. No run recorded which build of the logic it loaded.

The sweep ran on the working tree on top of commit 09680f0, while rtl/keesar_sar.sv was rebuilt through the revisions committed as 7aae3c7 and 118234e. Each revision computes the same codes from the same decisions: the logic bench's calibration cases and tests/test_calibration_rtl.py pass on the last one, and the first two were checked by the same cases while they stood. A second sweep on one build was started and stopped before it finished, to leave the machine to the sign-off run, and is not recorded.

The reference e_P and e_N come from the same run: each measured top plate's flip, in units of the same array's C4 step, with the production trim's rule (joint_codes) applied to them. The columns marked capacitances give e from each MIM's value as ngspice drew it, with the extracted wiring between each bottom plate and the top plate, in the same units. A run passes when the found codes lie within one code of the reference on both arrays.

| Corner | Seeds | Agree | 1 apart | More apart | Runs failed | Largest difference | Largest \|flips - capacitances\|, P and N (LSB) | CPU a run (min) |
|---|---|---|---|---|---|---|---|---|
| tt | 10 | 6 | 4 | 0 | 0 | 1 | 0.0006, 0.0005 | 15.3 |
| ss_cold | 5 | 4 | 1 | 0 | 0 | 1 | 0.0006, 0.0005 | 15.1 |
| ff_hot | 5 | 3 | 2 | 0 | 0 | 1 | 0.0005, 0.0006 | 12.3 |

Runs more than one code apart: 0. Runs that failed: 0.

## tt

| Seed | e_P (LSB) | e_N (LSB) | e_P, capacitances | e_N, capacitances | Reference codes | Found codes | Difference | CPU (min) | Logic | Result |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | +0.0406 | +0.0651 | +0.0405 | +0.0648 | +0, -1 | +0, +0 | 1 | 16.3 |  | 1 code apart |
| 2 | -0.1289 | +0.2555 | -0.1293 | +0.2551 | +1, -2 | +1, -2 | 0 | 17.1 |  | agree |
| 3 | -0.1849 | +0.4266 | -0.1846 | +0.4267 | +1, -3 | +1, -3 | 0 | 16.8 |  | agree |
| 4 | -0.0033 | -0.0474 | -0.0036 | -0.0479 | +0, +0 | +0, +0 | 0 | 14.6 |  | agree |
| 5 | +0.1391 | -0.3369 | +0.1385 | -0.3373 | -1, +3 | -1, +2 | 1 | 15.3 |  | 1 code apart |
| 6 | -0.0916 | -0.2700 | -0.0920 | -0.2702 | +1, +2 | +2, +2 | 1 | 15.3 |  | 1 code apart |
| 7 | -0.1650 | +0.1772 | -0.1654 | +0.1771 | +1, -1 | +2, -2 | 1 | 14.9 |  | 1 code apart |
| 8 | -0.0033 | -0.3586 | -0.0038 | -0.3590 | +0, +3 | +0, +3 | 0 | 15.2 |  | agree |
| 9 | -0.0869 | +0.2607 | -0.0871 | +0.2602 | +1, -2 | +1, -2 | 0 | 13.2 |  | agree |
| 10 | -0.2248 | +0.0211 | -0.2253 | +0.0207 | +2, +0 | +2, +0 | 0 | 13.9 |  | agree |

## ss_cold

| Seed | e_P (LSB) | e_N (LSB) | e_P, capacitances | e_N, capacitances | Reference codes | Found codes | Difference | CPU (min) | Logic | Result |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | +0.0415 | +0.0647 | +0.0409 | +0.0644 | +0, -1 | +0, -1 | 0 | 14.9 |  | agree |
| 2 | -0.1231 | +0.2486 | -0.1232 | +0.2485 | +1, -2 | +1, -2 | 0 | 14.8 |  | agree |
| 3 | -0.1764 | +0.4141 | -0.1768 | +0.4143 | +1, -3 | +1, -3 | 0 | 15.5 |  | agree |
| 4 | -0.0016 | -0.0444 | -0.0017 | -0.0446 | +0, +0 | +0, +0 | 0 | 14.9 |  | agree |
| 5 | +0.1359 | -0.3240 | +0.1357 | -0.3245 | -1, +3 | -1, +2 | 1 | 15.2 |  | 1 code apart |

## ff_hot

| Seed | e_P (LSB) | e_N (LSB) | e_P, capacitances | e_N, capacitances | Reference codes | Found codes | Difference | CPU (min) | Logic | Result |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | +0.0397 | +0.0649 | +0.0395 | +0.0646 | +0, -1 | -1, +0 | 1 | 13.7 |  | 1 code apart |
| 2 | -0.1358 | +0.2613 | -0.1359 | +0.2612 | +1, -2 | +1, -2 | 0 | 12.3 |  | agree |
| 3 | -0.1926 | +0.4380 | -0.1931 | +0.4386 | +2, -4 | +2, -4 | 0 | 11.9 |  | agree |
| 4 | -0.0057 | -0.0514 | -0.0061 | -0.0518 | +0, +0 | +0, +1 | 1 | 11.8 |  | 1 code apart |
| 5 | +0.1410 | -0.3507 | +0.1408 | -0.3509 | -1, +3 | -1, +3 | 0 | 11.7 |  | agree |
