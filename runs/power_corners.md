# Power bench at the slow and fast corners

What ran, on 2026-12-24, from commit 65be4ca (schematic netlists, logic synthesised to
sky130_fd_sc_hd transistors), one corner a command:

    signoff sim signoff/keesar.toml power --corner ss_cold
    signoff sim signoff/keesar.toml power --corner ff_hot

The specification's current row is judged at typical only (1.8 V, 27 C); these two runs
show the bench runs and what it prints at the other corners. The tt figures are in the
sign-off run of runs/signoff_2026-12-24.

| Corner | VDD | Temperature | i_vdd | i_vref | i_vcm | i_logic | current_ua | CPU time |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 1.6 V | -20 C | 18.768 | 1.785 | 0.479 | 20.108 | 40.661 | 6.5 min |
| ff_hot | 1.95 V | 85 C | 47.675 | 1.687 | 0.587 | 28.485 | 77.847 | 6.9 min |

Currents in uA, averaged over three conversions at 1 MS/s on a mid-scale sine;
current_ua = i_vdd + i_vref + i_logic (the logic's supply is VDD; VCM is not counted).
