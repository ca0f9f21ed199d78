KEESAR design review findings
=============================

The plan was reviewed before any design work by reviewers who saw only the KEESAR
specification and the plan, and who worked concrete cases through it. This table keeps what
they found, how the design answers it, and which test or run covers it. A second reading of
the plan added the cases C1 and C2. The last column names where the answer can be checked;
"pending" means the covering run is not built yet and the item is on the pending list
(signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At ss, -20 C and 1.6 V a long pfet needs 1.0 to 1.1 V of gate drive and an nfet pair
       0.71 V, so neither pair fits inputs at VCM = 0.6 V.
     - Serious
     - Input pair is a short pfet (L = 0.18 um) in weak inversion with its n-well at the
       common source, resistor loads to VSS, bias from a diode and the loads' poly type. The
       load drop had to rise to about 0.75 V at tt to reach a gain of 6 (see Design failures),
       so the output common mode is 0.47 to 1.03 V and the latch keeps its PMOS pair.
     - noise bench at three corners (comparator gain is printed); levels_corners at ss_cold
   * - R2
     - Sampling gates have a dead zone near 0.9 V at ss, -20 C, 1.6 V: a naive C8 gate tracks
       with tau near 50 ns against a 156 ns window.
     - Serious
     - Every sampling gate is sized at its worst point, tau = (1 kOhm) C_side + R_k C_k under
       10 ns (C8's gate 3.9 kOhm at 0.88 V, tau 8.5 ns at ss_cold).
     - ``make switch-sweep`` at tt, ss_cold and ff_hot, results in runs/switch_ron.md;
       levels_corners
   * - R3
     - Taking (-1)^SIGN x MAG as a code's value makes a 2 LSB zero bin and leaves up to 0.9
       LSB after an endpoint fit with an ideal converter.
     - Serious
     - A code's value is (-1)^SIGN x (MAG + 1/2) LSB in the convert bench; the six levels sit
       at mid-bin within +-480 LSB.
     - tests/test_levels.py (known answers, both signs, bare MAG shown to fail)
   * - R4
     - The mismatch budget used the combined models' 0.47 % um; the kit's per-device file
       states 2.8 % um, 0.22 LSB sigma a side.
     - Minor
     - Unit stays 2 x 2 um; the trim covers -1 to +0.875 LSB (simulated -0.998 to +0.874 LSB
       at tt); the procedure measures again with its code and steps once above 1/16 LSB.
     - tests/test_trim.py (codes -8 and +7, one step); dnl_major_trimmed on 20 seeds
   * - R5
     - Cosimulated logic draws no current, so the current row missed about 30 uA.
     - Minor
     - The power bench runs the synthesised logic as sky130_fd_sc_hd transistors on its own
       supply and prints i_logic_ua.
     - current row (power bench)
   * - R6
     - The sampling window is 2.5 T = 156 ns (SAMPE falls first), not 3 T.
     - Minor
     - Budgets use 156 ns and tau under 10 ns.
     - ``make switch-sweep``
   * - R7
     - EN falling mid-conversion or a trim word changing while C8 is switched corrupts a code.
     - Minor
     - EN low forces idle synchronously with DONE low; a conversion starts only after a whole
       idle period; TRIMP and TRIMN are registered when SAMP rises.
     - pending: logic bench (logic_bench, logic_reset rows)
   * - R8
     - The plan had no CPU budget.
     - Minor
     - Measured CPU time per bench is kept in the README; the trim finds each error once and
       computes its code; F1 runs on the settle bench.
     - CI time, recorded in the README
   * - R9
     - An endpoint fit accepts an inverted or badly scaled transfer.
     - Minor
     - The levels measurement fails when the fitted gain is outside 0.9 to 1.1 and prints
       offset_lsb and gain_error_pct.
     - tests/test_levels.py (swapped sign and factors of 0.5 and 2 must fail)
   * - C1
     - A dead C0 (its controls miswired to stay at VCM) makes MAG[0] copy MAG[1]; bins 0 to 3
       read 0, 0, 3, 3, yet six levels at multiples of 4 LSB convert without error.
     - Serious
     - At tt the convert bench also converts 0.5, 1.5, 2.5, 3.5 LSB and their negatives; each
       set must give four consecutive codes.
     - row codes_consecutive (convert bench, tt) with planted fault C1_dead_c0;
       tests/test_levels.py
   * - C2
     - Crossed TUP and TDN in the core reverse the trim; the trim bench drives the array
       itself and the convert rows run with codes near zero, so no row sees it.
     - Serious
     - At tt the convert bench converts +10.5 and -10.5 LSB with both trims at 0, then
       TRIMP = -8 alone, then TRIMN = -8 alone; each trim must raise MAG by one.
     - row trim_direction (convert bench, tt) with planted fault C2_crossed_trim;
       tests/test_levels.py

Review of the changes to the plan
---------------------------------

Two changes made while building the first cut were reviewed the same way, by a reviewer given
only the KEESAR specification, the plan and the changes, working cases by hand and with short
ngspice runs on the kit's models.

The first change gives the switch box a fourth state: UP = DN = 1 opens every gate, and the
logic holds every plate's box there while the sampler drives the plate (cycles 0 to 3). The
reviewer worked the edge at cycle 3 (both controls falling, a brief pass through VREF or VSS,
the sampler and the VCM gate overlapping), the edge at cycle 0, the magnitude steps, the off
state over plates from 0 to 1.2 V at 1.6 V, and EN falling during sampling, and found it
sound, since the top plate is already open when the bottom plates move. The trim boxes have no
sampler and stay at VCM while SAMP is high, which the logic does.

The second change raises the preamp's load drop, so its output common mode is 0.47 to 1.03 V
over the corners in place of about 0.35 V, to reach a gain of 6 with the kit's short pfet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - At ff, 1.6 V, 85 C (a crossing, not a CI corner) the load drop, which follows VDD
       less a diode drop, falls to about 0.67 V and the gain to 5.0 to 5.3, below the floor
       of 6. The hot pair's gm/gds of 13 to 14 caps the gain near 6 at any drop.
     - Minor
     - Open. A bias that holds the load drop independent of VDD (for example referred to
       VREF) is the likely fix; the comparator noise and offset are to be carried at a gain
       of 5 until then.
     - pending: crossings
   * - D2
     - At ss_cold the pair's common source sits at 1.45 to 1.53 V, leaving 74 to 150 mV for
       the tail; a mirror tail then loses 6 to 18 % of its current, and the output common
       mode drops to 0.39 to 0.44 V with a gain of 5.7 to 6.3.
     - Minor
     - Open. The tail is L = 0.5 um and wide, ten times the bias diode; its current at
       ss_cold is to be checked against its Vsd in the comparator bench.
     - noise bench at ss_cold (comparator gain printed); pending: crossings
