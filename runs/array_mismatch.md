# MSB error of one array at the MIM's per-device mismatch

Made by `make array-mismatch-sweep` (scripts/array_mismatch.py with sweeps/array_mim.toml): the array bench over 200 seeds at tt with `.param sw_mm_cmim=0.028` (sweeps/mim_per_device.spice) after the kit's models, on the extracted array. CI runs the same bench over 20 seeds at the combined models' 0.47 %um.

`signoff sim sweeps/array_mim.toml array --corner tt --samples 200 -j 3 --out build/array_mismatch` exited with 0 after 0.3 minutes.

| samples | mean (LSB) | sigma (LSB) | mean - 3 sigma | mean + 3 sigma | worst sample (LSB) | trim reach (LSB) |
|---|---|---|---|---|---|---|
| 200 | -0.0052 | 0.1911 | -0.5784 | 0.5681 | 0.8619 | -0.875 to +1 |

200 of 200 samples lie inside the trim's reach.

signoff's last lines:

```
array tt mismatch: before_unit=0.6, after_unit=0.60219..0.60236(sigma 2.63e-05), before_msb=0.6, after_msb=0.59869..0.60195(sigma 0.000432), unit_mv=2.1856..2.362(sigma 0.0263), msb_error_lsb=-0.58753..0.8619(sigma 0.191)
row array_msb_error_3sigma, met: -0.5783929 LSB (at least -0.875, at most 0.875) at tt, 3sigma of 200 samples; 2 values from -0.57839 to 0.56807
Not a sign-off. Extracted netlists; runs in build/array_mismatch/spec
```
