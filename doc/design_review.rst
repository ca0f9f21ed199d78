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
       10 ns (C8's gate 3.9 kOhm at 0.88 V, tau 8.5 ns at ss_cold). The dead zone still cost
       11 dB of SNDR near Nyquist at ss_cold (R13), and the track nfets are now bootstrapped:
       with GATE at the boot's budget floor of 0.85 VDD above the pin, C8's gate measures 21
       to 26 ohm and tau 2.9 ns at ss_cold, nearly all of it the source's.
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
     - EN low clears the synchronised enable at once (R10), which forces idle with DONE low;
       a conversion starts only after a whole idle period; TRIMP and TRIMN are registered
       when SAMP rises.
     - logic bench (rows logic_bench and logic_reset): trim words changed in ten cycles of a
       conversion, EN low in every cycle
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
     - No change needed. The comparator bench measures a gain of 6.09 at ff, 1.6 V, 85 C
       (6.14 with res and cap high) with a load drop of 705 mV, so the estimate was low. The
       lowest gain at any crossing is 5.73, at sf, 1.6 V, -20 C, where 0.5 LSB is decided in
       1.22 ns with no wrong decision after full scale and the noise total is 0.087 LSB rms.
       Noise and offset are carried at a gain of 5.6, and 6 stays a target.
     - comparator bench (preamp_gain, decision_ns; row comparator_recovery) and noise bench
       at the crossings, runs/crossings.md
   * - D2
     - At ss_cold the pair's common source sits at 1.45 to 1.53 V, leaving 74 to 150 mV for
       the tail; a mirror tail then loses 6 to 18 % of its current, and the output common
       mode drops to 0.39 to 0.44 V with a gain of 5.7 to 6.3.
     - Minor
     - No change needed. At ss_cold the tail has 148 mV across it at the decision point and
       carries 0.867 of ten times the diode's current (0.936 at tt), with a gain of 6.19. The
       least headroom at any crossing is 122 mV at sf, 1.6 V, -20 C (0.854 of the current,
       gain 5.73). Everywhere 0.5 LSB is decided within 1.37 ns and no decision after full
       scale is wrong.
     - comparator bench at ss_cold (tail_vsd_mv, tail_ratio, preamp_gain; row
       comparator_recovery) and at the crossings, runs/crossings.md

Review of the first converter
-----------------------------

A fresh reviewer read the netlists and RTL of the first converter and ran short decks at five
points of supply, process and temperature (overload recovery, noise, top-plate leakage, trim
session, EN pulse). Overload recovery held at every point, top-plate leakage was at most
80 pA (2 uV a clock), and the trim bench's |e_P + e_N| was shown to equal the real width of
the converter's +-0.5 LSB bins. Three findings needed changes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R10
     - EN low from 110 to 130 ns at tt, between two clock edges, turned the bias off while
       the logic, which sampled EN on edges, carried on; the next strobe decided +-0.5 and
       +-4 LSB the wrong way and DONE rose on a wrong code.
     - Serious
     - EN goes through a two-flop synchronizer that EN low clears without a clock. Its
       output, BIASEN, enables keesar_bias and holds the sequencer cleared, so the
       conversion is dropped with no DONE, the plates go to VCM and the code is held.
       Cycle 0 comes at the fourth edge after EN returns, 281 ns of bias before the sample
       against the 106 to 213 ns VBP needs.
     - logic bench (rows logic_bench and logic_reset, Icarus: a 20 ns pulse mid-conversion,
       EN low for five clocks, RST_N mid-conversion, pulses of 1, 20 and 200 ns at 22 places);
       ``make en-pulse`` at tt, recorded in runs/en_pulse.md
   * - R11
     - The mismatch rows never exercise the trim: the combined models draw the MIM at
       0.47 %um, the kit's per-device figure is 2.8 %um, and at 0.47 the codes stay at 0 or
       +-1.
     - Minor
     - CI keeps the combined models. ``make mismatch-sweep`` runs the trim bench's 20 seeds
       at the three corners with the MIM alone raised to 2.8 %um and records trimmed and
       untrimmed DNL and the codes used. Every mismatch figure in the README names its
       coefficient.
     - runs/mismatch_sweep.md
   * - R12
     - The power bench read VREF's current at the board source behind 10 ohm and 100 nF,
       which had supplied only about 84 % of the pin's charge (1.71 uA for about 2.0 uA).
     - Minor
     - Zero-volt sources between the decoupled nodes and the VREF and VCM pins; the current
       is averaged over whole conversions.
     - current row (power bench, i_vref_ua)

Review of one array a cell
--------------------------

keesar_cdac became one array (C8 to C0 as 256 units, the trim's four capacitors behind their
coupling capacitor, a dummy ring at VCM), instantiated twice in keesar_core and signed off on
its own in signoff/keesar_cdac.toml. A reviewer given only the KEESAR specification, the plan
and the kit's models worked the cases below before the drawing started, by hand and with short
ngspice 45 decks on the combined models (two whole arrays over 20 seeds at 0.47 and 2.8 %um,
with a 4.62 fF B8 to TOP strap and with the units merged by m; the trim step against X's
load; a substrate node reached only through capacitors). Those decks were run outside the
repository and are not kept in it. The reviewer did not run Magic, netgen or signoff, so the
answers below that rest on signoff's behaviour were settled here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A1
     - Do the two instances and all units draw their own mismatch? The model draws in each
       cap_mim_m3_1 instance; over 20 seeds e_P and e_N correlated by +0.035.
     - None
     - Holds: each unit of each instance draws on its own.
     - trim bench (trim_p and trim_n differ over the seeds)
   * - A2
     - The draws repeat only with ``.option seed``; any re-extraction that reorders the
       devices redraws every seed, so the 20-seed figures move between layout revisions.
     - Minor
     - signoff writes ``.option seed=N`` in every header. Figures are compared within one
       layout revision only.
     - the sign-off run's headers
   * - A3
     - If the extraction wrote a bit as one device with m = N, the bit would draw once and
       sigma of the MSB error would grow ninefold (3 sigma 0.66 to 1.08 LSB); LVS merges
       parallel MIMs and cannot see it.
     - Minor
     - The extraction keeps one device per drawn unit; a test counts them against the
       drawing and the schematic and refuses m= and mult=.
     - tests/test_layout.py
   * - A4
     - The major-carry DNL is e_P + e_N; at 0.47 %um the sum's 3 sigma is 0.15 LSB, and each
       side's trim leaves at most 1/16 LSB.
     - None
     - Holds. The production trim now picks both codes together, so the sum's residue is
       the smallest reachable.
     - dnl_major_trimmed, dnl_major_untrimmed; tests/test_trim.py
   * - A5
     - A figure of 3 standard deviations alone cannot see a systematic error: a 4.62 fF
       strap moved the mean from +0.01 to +0.51 LSB and left 3 sigma at 0.12 LSB.
     - None here
     - signoff's 3sigma statistic is taken about the mean: it judges mean - 3 sigma and
       mean + 3 sigma against the limits and prints both, so a shifted mean is seen.
     - array_msb_error_3sigma with planted fault F3
   * - A6
     - At 0.47 %um the random part is about 0.12 LSB, so the locked row lets through a
       systematic error of up to 0.75 LSB (about 7 fF on C8), while the plan's budget
       (0.68 LSB of random error at 2.8 %um inside the 0.875 LSB reach) leaves 0.19 LSB
       for it.
     - Serious
     - A row of our own, array_msb_error_nominal, holds the drawn array's MSB error with no
       mismatch within +-0.19 LSB at every corner. F3 stays a slip of the size the locked
       row catches.
     - array_msb_error_nominal (signoff/keesar_cdac.toml)
   * - A7
     - At 2.8 %um the hand figure of 3 sigma is 0.62 to 0.67 LSB, and 20 seeds scatter it
       up to about 0.82 LSB; no row runs this case.
     - Minor
     - ``make mismatch-sweep`` runs the trim bench's 20 seeds at 2.8 %um at three corners;
       ``make array-mismatch-sweep`` runs the array bench over 200 seeds at 2.8 %um.
     - runs/mismatch_sweep.md, runs/array_mismatch.md
   * - A8
     - The trim step Cc / (15 Cu + Cc + Cx) falls with X's parasitic: the positive reach
       of seven steps drops below 0.875 LSB at 0.5 unit on X at tt and at any load with the
       capacitors high.
     - Minor
     - The coupling capacitor is sized against X's extracted load, for a step a few
       percent over 1/8 LSB at tt.
     - the array's extraction; the trim bench's codes at three corners
   * - A9
     - The top plate's parasitic scales input and DAC alike, so it moves neither gain nor
       DNL, provided TOP is the MIM's top plate (on m3 it would be 4.8 % of C_total).
     - None
     - TOP is the capm plate of every unit, reached through mimcc on m4.
     - netgen LVS of keesar_cdac (device terminals)
   * - A10
     - The routes between the two arrays, to the comparator and to the switch boxes lie in
       no extracted netlist; a 1 fF TOP to B8 coupling there would move e by 0.11 LSB
       unseen.
     - Minor
     - Only the array is drawn. Until the core is, keesar_core carries estimated loads for
       those routes (15 fF from each top plate to VCM, equal on both sides; 3 to 10 fF on
       each plate, trim and X net), and no coupling between them is modelled.
     - convert, steps, trims and power benches (keesar_core); the couplings stay unchecked
       until the core is drawn
   * - A11
     - A common centroid inside each array cancels a linear gradient in e_P and e_N
       separately; no centroid across both arrays is needed. The kit has no gradient model.
     - None
     - Holds, with C1 and C0 point-symmetric about the array's centre.
     - the placement in scripts/keesar_cdac.tcl (not simulated)
   * - A12
     - With the shield and dummies at VCM, VSS has no geometry; the substrate capacitance
       lands on a node of its own and ngspice recovers from the singular matrix without an
       error.
     - Minor
     - A substrate tap ring labelled VSS surrounds the array, so VSS is a real net for LVS
       and the substrate capacitance lands on it.
     - netgen LVS of keesar_cdac
   * - A13
     - Dummies pass LVS only if the schematic lists the same ones with both plates at VCM.
     - None
     - cells/gen_cdac.py writes the dummies the drawing has.
     - netgen LVS of keesar_cdac
   * - A14
     - A systematic error is the same on both instances, so it doubles in e_P + e_N before
       trim.
     - None
     - The untrimmed row is a stretch row; the nominal row of A6 bounds the systematic part.
     - dnl_major_untrimmed, array_msb_error_nominal
   * - A15
     - The capacitor corner does not move e but moves C_total by +22 and -19 % and the trim
       step; the kit's stock mismatch sections carry nominal capacitors.
     - None here
     - signoff composes each corner's header from the kit's parameter files (ss_cold with
       cap high, ff_hot with cap low), so the corners carry their capacitors.
     - the sign-off run's headers; settle at ss_cold
   * - A16
     - The plan's hand figures (0.04 LSB a side at 0.47 %um, 0.22 LSB at 2.8 %um, 2.37 pF a
       side) agree with the model.
     - None
     - Holds.
     - array bench
   * - A17
     - CPU: two whole arrays simulate in seconds; the MIM model adds no nodes.
     - None
     - Holds.
     - the CPU table in the README

Findings of the model and the logic's bench and flow
----------------------------------------------------

The error-and-noise model, the logic's self-checking bench and the stock flow were built in
the plan's third step and found these. None changes the architecture, so no second review was
held.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R13
     - A 498 kHz sine at 500 LSB, ss, -20 C, 1.6 V: near 0.88 V both gates of every track
       switch sit at threshold (R2), and a pin's tracking delay grows from 8 ns to 15 ns.
       The held input then bends where each pin crosses 0.88 V, and the model's SNDR falls
       to 49.6 dB against the stretch row's 57 (61 dB at tt and ff_hot). The transistors
       show the same delay on the eight-sample sine.
     - Minor (stretch row)
     - None in this step. Track gates two and four times as wide reach 53.8 and 56.2 dB,
       because their junctions add to the delay everywhere. The bootstrapped sampling switch
       of the plan's later work removes the dead zone.
     - model_sndr (model bench at ss_cold); runs/sampler_width.md
   * - R14
     - The plan counted about 60 flip-flops and 2016 um2 of logic. Through the stock flow
       keesar_sar is 48 flip-flops and 265 cells, 19 of them timing repair buffers, 2698 um2
       with tap cells, on a 67 x 67 um die.
     - Minor
     - The macro's area estimate in the README takes the flow's die.
     - flow bench (flow_violations, flow_setup_slack, flow_hold_slack)
   * - R15
     - EN falling in cycle 13 clears DONE half way through its clock while SIGN and MAG
       already hold the new code, so a reader that samples DONE on rising edges sees a new
       code with no DONE.
     - Minor
     - The code is complete and right, and the logic holds it through EN low. The datasheet
       tells integrators to take the code on DONE only.
     - logic bench (EN low in every cycle of a conversion)

Review of the built converter and of the bootstrap plan
-------------------------------------------------------

One fresh reviewer read the built converter's netlists, RTL and records and ran short decks at
ff, 1.95 V, 85 C (R16). A second read the plan for the bootstrapped sampler and the drawn
comparator against the whole plan and the built design, by hand (R17 to R21). R16 to R18 are
answered by the bootstrapped sampler. R19 to R21 belong to the comparator's step and stay open
until it is built; they are on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R16
     - SAMPE opened the top plates at cycle 2.5 and SAMP the track gates at 3, so for half a
       clock each floating top plate followed its pin. Both pins at full scale swapped at
       2.6 T with a 1 ns edge put TOPP at -0.51 V at ff_hot, the top-plate reset conducted,
       and the whole converter came out 28 LSB short at ff_hot, 14 at tt and 6 at ss_cold.
     - Serious
     - The track enable is now SAMP and SAMPE, formed inside keesar_sampler from the same
       SAMPE inverter that opens the top-plate switch, so the track gates open after the
       top plate whatever the wiring above. The bottom plates float until the boxes take
       them to VCM at cycle 3. The datasheet gives the input hold time.
       Before the change the swap case gave 14 LSB at tt and 28 at ff_hot on this bench.
     - swap_after_sample (swap bench, tt and ff_hot)
   * - R17
     - With bootstrapped nfets the track pfets at their old width still add about 0.5 pF of
       channel charge as the pin passes their threshold, a delay step of 0.5 to 0.7 ns
       behind 1 kOhm at every corner, against the 0.3 ns bar.
     - Serious
     - Track pfets at a tenth of their old width (the kit's least on C1 and C0), with their
       gates on the sampler's own TRACK inverter so that they open with the nfets.
     - sampler_delay_spread (sampler bench, every corner and the crossings)
   * - R18
     - A stress bar at 1.95 V fails a correct design at ff_hot, because every rail-driven
       device sits at VDD and edges overshoot by tens of mV.
     - Minor
     - The bar is VDD + 0.1 V at each corner, read from every device's own gate-source and
       drain-source voltages, so a bootstrap fault (VIN + VDD across a device) exceeds it by
       a volt or so. Fault F5 checks that it does.
     - sampler_stress (sampler bench); F5_pass_gate_on_vss
   * - R19
     - Noise and decision time do not bound a cut in the comparator's current; the preamp's
       pole does (90 MHz at ss, 1.6 V, 85 C today).
     - Minor
     - A bandwidth row of our own, with the comparator's drawing.
     - pending (comparator step)
   * - R20
     - A cut in the bias current slows the bias's start-up past the first sample after EN.
     - Minor
     - Cut the tail by its mirror ratio and keep the bias branch, with the comparator's
       drawing. The EN-pulse case now runs at ss_cold as well as tt.
     - pending (comparator step); make en-pulse at tt and ss_cold
   * - R21
     - A drawn preamp's DC offset with no mismatch cannot fail, since a capacitance-only
       extraction of two equal halves is symmetric.
     - Minor
     - The drawn comparator's row is the strobed threshold with no mismatch.
     - pending (comparator step)

Review of the bootstrapped sampler as built
-------------------------------------------

The built keesar_boot and keesar_sampler changed the plan in their detail: the track pfets open
with TRACK rather than with SAMP, the track nfets are half their old width, the boost capacitor
is 1.8 pF, and the boot sequences its bottom plate, pass pfet and GATE pull-down from TRACK. A
fresh reviewer, given only the KEESAR specification, the plan and a written account of these
changes, rebuilt the sampler and boot in decks of its own on the kit's models (its logic sizes
and some loads were its own guesses) and worked the cases below. Its decks were not kept. It
found the drive, the stress of the boot's core devices, the recharge, the current (1.3 to 2.4 uA
a side against 3 uA) and the first conversion after power-up sound.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B1
     - A pin falling from 1.2 V to 0 V with a 1 ns edge 0.5 to 3 ns after SAMPE falls: GATE
       still sits near the boost alone, the track nfets conduct again as the pin falls, the
       floating bottom plates pull the top plate to -0.58 V, the top-plate switch conducts
       and the held charge moves by 14 to 29 LSB. The swap row at 0.1 clock (6.25 ns) passed
       because GATE had fallen by then.
     - Serious
     - GATE falls sooner: the pass pfet now opens before the pull-down acts (B2), and TRACK
       falls a stage after the top-plate switch (B3). Some window remains while GATE falls to
       the boost alone, so the datasheet gives the input hold time, and a recorded sweep
       measures the window at each corner.
     - swap_after_sample (0.1 clock); make sampler-hold (runs/sampler_hold.md)
   * - B2
     - When the pull-down took GATE down, Z stayed on the bottom plate and the pass pfet stayed
       on, so GATE could only fall together with the capacitor's top plate CT: CT fell to
       1.13 V at ss_cold, GATE took 6 ns to reach 0.5 V, the charger's VDD junction was
       forward biased by up to 0.73 V over its well on CT, and the recharge cost 55 % of the
       boot's current at ff_hot.
     - Minor
     - A 1 um pfet from VDD to Z on pdd opens the pass pfet as pdd falls, and Z's hold on the
       bottom plate is weakened so that it yields. CT now keeps the boost (1.52 V at ss_cold
       in the project's decks) and is only topped up. A second GATE pull-down on a later
       signal keeps GATE at VSS through the turn-on kick, so the first can stay weak and keep
       the channel charge off the bottom plates.
     - sampler_stress; sampler_delay_spread; runs/en_pulse.md (charge before each sample)
   * - B3
     - The track pfets' gates and the top switch's nfet changed on the same stage, so which
       opened first was a race of 6 to 124 ps, and 31 mV of level-dependent pfet kick would be
       sampled if it went the wrong way.
     - Minor
     - TRACK now falls on sampe3, one stage after sampei opens the top switch's nfet.
     - sampler_delay_spread (each level's held error)
   * - B4
     - At the end of tracking the bottom plate of the boost capacitor goes to VSS while its
       link to VIN is on, dragging the pin from 1.2 V to 0.73 V at ff_hot for about 3 ns
       (0.47 mA through the 1 kOhm source), after the top plate has opened.
     - Minor
     - No charge is lost. The datasheet says the pins see this kick.
     - swap_after_sample; the datasheet's timing section
   * - R27
     - Tried as a new user would, in a clone under a folder named with capitals, ``make demo``
       stopped with "conversion 0: DONE never rose". ngspice lowercases d_cosim's sim_args,
       so the absolute path of the compiled logic named a folder that does not exist. It
       printed "Unable to open input file" and ran on with no logic, and the bench's error
       marks did not include that line.
     - Serious
     - Every deck names its program by its own lowercase file name, and the batch runner and
       the libngspice session link build/logic's programs into the run folder first. That
       line now stops the bench with a message naming the program, and a deck that shows it
       is stopped at once instead of running on.
     - tests/test_cosim_path.py (a cosimulated deck from a folder with capitals, and one
       whose program is missing); ``make demo`` once in a clone under a folder with capitals
   * - R28
     - The datasheet's 4 ns hold after CLK's fall left out the logic's clock-to-output delay;
       at ss, 1.6 V a pin falling then moved the held input.
     - Serious
     - The input holds until cycle 3.
     - none; the datasheet's timing section

Review of the on-chip trim search
---------------------------------

One reviewer read the specification, the plan's on-chip trim search, the built logic, array and
production trim, and worked the calibration frame through by hand on recorded mismatch samples.
Nothing was simulated. The plan was fixed before the logic was written.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R22
     - Halving the code sum is not the production trim's rule. At e_P = +0.327 and
       e_N = -0.240 LSB the production trim gives (-3, +2), and a half split of
       round(-8 (e_P + e_N)) = -1 gives (0, -1), three codes apart.
     - Serious
     - Each code is round(-8 e) clamped to -8 to +7, and then the side whose own residue lies
       furthest the way of the sum steps until the sum is round(-8 (e_P + e_N)) clamped to
       -16 to +14. The logic forms the result at once: with neither code clamped it is one
       step at most, and a clamped code leaves every step to the other.
     - logic bench (unequal errors of both signs, the clamps, ties); tests/test_calibration.py;
       calibration_agreement; ``make calibration-model`` (runs/calibration_model.md)
   * - R23
     - One calibration with K = 4 is 17 frames of the whole converter on transistors, about
       17 CPU-minutes at one corner, more than CI has left.
     - Minor
     - K is a parameter of keesar_sar, 4 in the macro. The CI calibration bench runs a build
       with K = 1 (five frames) and says so, the logic bench checks K = 4 and K = 1, and
       ``make calibration-sweep`` runs K = 4 on the whole converter.
     - logic bench; calibration bench; runs/calibration.md; the README's CPU table
   * - R24
     - At the combined models' 0.47 %um every production code is 0 or +-1, so a search stuck
       at (0, 0), with e_N's sign inverted or at twice the scale lands within one code.
     - Serious
     - The calibration bench runs at the kit's per-device 2.8 %um on a fixed seed whose
       production codes are unequal and of opposite signs.
     - calibration_agreement; F7_unreversed_flip on the logic bench
   * - R25
     - Mismatch draws follow netlist order, so the production trim's own array deck and the
       whole converter give the arrays different draws on the same seed, about 2.3 codes rms
       apart at 2.8 %um.
     - Serious
     - The reference e_P and e_N are read in the same run, from the calibration deck's own
       arrays: each measured top plate's flip in units of the same array's C4 step.
     - calibration_agreement
   * - R26
     - Flipping side N moves TOPN by -2 e_N, so the differential moves by +2 e_N. One formula
       on the nulled differential inverts e_N, and at e_P = -0.204, e_N = -0.340 LSB the
       trimmed DNL is -0.675 LSB.
     - Serious
     - Each result is the measuring array's own plate movement r, positive when its caps go
       up, and e = (r(-) - r(+)) / 4 on both sides.
     - logic bench (both pairs of errors); tests/test_calibration.py (a swapped side);
       calibration_agreement
