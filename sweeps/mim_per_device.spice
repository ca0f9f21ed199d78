* MIM mismatch at the kit's per-device figure, 2.8 %um; only the MIM models read it
.param sw_mm_cmim=0.028
