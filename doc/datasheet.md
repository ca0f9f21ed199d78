# KEESAR datasheet

KEESAR is a 10-bit, 1 MS/s fully differential SAR ADC hard macro in SKY130 for image-sensor and
sensor-hub readout. It samples a 2.4 Vpp differential input on the bottom plates of two binary
MIM arrays, resolves the sign with nothing switched and then one magnitude bit a clock, so a
conversion takes 16 clocks of a 16 MHz clock. The output is sign-magnitude with a done flag.
Each array's MSB has a signed 4-bit trim on pins, set once per part by the production trim, and
with it the major-carry DNL stays within 0.5 LSB at 1.6 V from -20 to 85 C.

Every figure here names its source: the whole converter on transistors with the drawn array
extracted and the other blocks as schematics ("extracted array"), a block deck, or the
error-and-noise model fed by block decks at the same corner ("model"). Unless a line says
otherwise, figures come from the sign-off run recorded in runs/signoff_2026-12-25d (commit 2a6ea4d).

## Operating conditions

| Quantity | Min | Typical | Max | Unit |
|---|---|---|---|---|
| VDD | 1.6 | 1.8 | 1.95 | V |
| Temperature | -20 | 27 | 85 | C |
| VREF | | 1.2 | | V, from the board through 10 ohm with 100 nF at the pin |
| VCM | | 0.6 | | V, as VREF |
| Input, differential | -1.2 | | 1.2 | V about VCM, each pin through 1 kOhm |
| CLK | | 16 | | MHz, 50 % duty |
| Conversion rate | | 1 | | MS/s |

One LSB is 2.4 V / 1024 = 2.34 mV differential.

VREF and VCM must not rise before VDD, because the VREF switches' n-wells sit on VDD and
conduct from VREF while VDD is low. After power-up, codes are valid once VREF and VCM have
settled at their pins (the board network's time constant is 1 us).

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | core supply and ground |
| VREF, VCM | input | references; VREF draws the switched array charge, VCM the plate resets |
| VINP, VINN | input | differential input about VCM |
| CLK | input | conversion clock |
| RST_N | input | asynchronous reset, active low; clears the sequencer and the code |
| EN | input | enable; synchronised by two flip-flops that EN low clears at once |
| CAL | input | calibration request, read at the rising edge that opens each frame |
| TRIMP[3:0], TRIMN[3:0] | input | signed two's complement trim of each array's MSB, 1/8 LSB a step (-8 to +7) |
| SIGN | output | 1 for a negative input |
| MAG[8:0] | output | magnitude; the code stands for (-1)^SIGN x (MAG + 1/2) LSB |
| DONE | output | high for one clock when a new code is out |
| CAL_DONE | output | high for one clock when a calibration's trim codes are out on MAG[7:0] |

## Timing

A conversion is 16 clocks. Cycle k starts at the k-th rising edge of CLK.

| Cycle | What happens |
|---|---|
| 0-2 | the bottom plates track the input through bootstrapped switches; the top plates sit at VCM |
| 2.5 | the falling edge opens the top-plate switches: the input is held, and the track switches open a few gate delays later |
| 3 | the bottom plates go to VCM; the sign is decided at 3.5 |
| 4-12 | each rising edge moves the next capacitor (C8 at 4 ... C0 at 12), each falling edge strobes the comparator |
| 13 | SIGN and MAG change, DONE is high for this clock |
| 13-15 | idle, every plate at VCM |

The input must hold until the rising edge that starts cycle 3 and may then change freely
without touching the held input. Both pins swapped from full scale one way to full scale the
other 0.1 clock (6.25 ns) after SAMPE's buffer input falls, with a 1 ns edge, still give the
held input's code at tt and at ff, 1.95 V, 85 C (the swap row, whole converter). A sweep of
one side, a pin falling from 1.2 V to 0 V over 1 ns at delays from 0.5 to 6.25 ns after
SAMPE's buffer input falls (runs/sampler_hold.md), moves the held input by under 0.05 LSB
from 2 ns on at tt, 4 ns at ss_cold and 3 ns at ff_hot, with the extracted array and the
other blocks as schematics. The logic's clock-to-output delay comes before that, and at ss,
1.6 V a pin that falls 4 ns after the falling edge of CLK fails. A pin that falls sooner
pulls the floating bottom plates down while the track switches are still closing, and the
top plate below VSS loses charge to the top-plate switch. A rising pin does no harm. The pins
see the sampler's own kicks through their 1 kOhm sources: the bottom plates, left at VCM,
pull each pin towards VCM when tracking starts at cycle 0, and each pin dips for a ns or two
when the track switches open after cycle 2.5. Both settle long before the next sample.

Read the code on the rising edge that ends cycle 13, or any time until cycle 13 of the next
conversion. TRIMP and TRIMN are registered at the rising edge that starts cycle 0 and held for
that conversion, so a new trim word takes effect at the next conversion that starts after it.

The held input is the input pins' voltage a little before the SAMPE edge, because each pin
charges its array through the 1 kOhm source, the track gates and the top-plate switch. The
track nfets' gates are bootstrapped to about 0.9 VDD above the pin, so the delay hardly moves
with the level. The sampler bench measures it on the P side through whole sampling windows at
nine pin levels from 0.05 to 1.15 V:

| Corner | Delay of the held input before SAMPE's buffer input falls | Spread over the pin's range |
|---|---|---|
| tt, 1.8 V, 27 C | 4.55 to 4.59 ns | 0.042 ns |
| ss, 1.6 V, -20 C | 7.15 to 7.20 ns | 0.050 ns |
| ff, 1.95 V, 85 C | 3.73 to 3.76 ns | 0.027 ns |

For a slow input the delay is a plain time shift. Near Nyquist only its change with level
would bend the input, and at these spreads that costs less than 0.1 dB.

EN low stops the converter at once, whatever the clock: the bias turns off, every plate goes to
VCM, DONE goes low and the conversion under way is dropped. SIGN and MAG keep the last code.
After EN rises, the first conversion starts at the fourth rising edge, so the bias has two
whole clocks to settle before the input is held, and the first code is a whole one once VREF
and VCM have settled. If EN falls during cycle 13, SIGN and MAG may already carry the new code
while DONE is cut short, so take a code only with DONE. RST_N low clears the code as well.

## Production trim

Each array's MSB error against the rest of its array, e = (C8 - (C7 + ... + C0)) / C0 in LSB,
shifts every threshold of both signs, and the major-carry DNL is e_P + e_N. The trim is found
once per part at 27 C and 1.8 V: a short array bench measures both errors, the pair of codes
that cancels their sum best is applied, the errors are measured again, and one code steps once
if the residue is above 1/16 LSB. The codes are then held on TRIMP and TRIMN. A code t adds t/8
LSB to its own array's C8. Offset and gain error are reported and never trimmed.

## On-chip calibration

The macro can find both trim codes itself, so a tester needs no separate array measurement. It
measures each array's e with its own arrays and comparator and gives the codes by the
production trim's rule.

| Step | What the tester does |
|---|---|
| 1 | With EN high, set CAL high before a rising edge that opens a frame (cycle 0), as for TRIMP and TRIMN. |
| 2 | Wait for CAL_DONE, 17 frames (17 us at 16 MHz) after that edge. DONE stays low and no input is sampled meanwhile. |
| 3 | Read TRIMP from MAG[7:4] and TRIMN from MAG[3:0] (two's complement) while CAL_DONE is high; SIGN and MAG[8] are low. |
| 4 | Set CAL low before the third rising edge after the one that raised CAL_DONE, so that the next frame is a conversion. |
| 5 | Write the codes to TRIMP and TRIMN (or to the fuses that drive them). |

Each of the first 16 frames measures one array with one polarity, in the order P+, P-, N+, N-,
four times over:

| Cycle | Action |
|---|---|
| 0-2 | the measured array's C8 at VREF and C7 to C0 at VSS (polarity +), or the reverse (polarity -); both top plates at VCM; the inputs are not sampled |
| 2.5 | both top plates float |
| 3 | the measured array swaps VREF and VSS, so its top plate moves by -2e LSB (+) or +2e LSB (-) |
| 4-11 | the other array follows it with C4, C3, C2, C1 and its trim caps 3 to 0, one a clock |
| 12 | the last decision resolves the other array's movement r to 1/16 LSB |
| 13-15 | every plate to VCM |

e = (r(-) - r(+)) / 4 for either array, so the comparator's offset and the charge injected at
2.5 cancel. The 17th frame turns the four sums into the two codes: each is round(-8e),
clamped to -8 to +7, and the codes are then stepped until they add up to
round(-8 (e_P + e_N)), so the major-carry DNL is trimmed as the production trim trims it.
A frame that starts with CAL low is a conversion, and EN or RST_N low drops a calibration
under way, without CAL_DONE. A calibration should be run where the production trim is, at
27 C and 1.8 V, and the codes held.

The search resolves each e to 1/32 LSB, and the measuring array's own C4 to C1 and trim caps
set its accuracy. In the model, over 1000 MIM mismatch samples at the kit's per-device 2.8 %um
at each corner (runs/calibration_model.md, `make calibration-model`, from the block results of
runs/signoff_2026-12-25c), the major-carry DNL after the search was at most 0.26 LSB and after
the production trim at most 0.11 LSB, with no sample above 0.5 LSB either way. The found codes
were more than one code from the production trim's on 2, 0 and 4 samples of 1000 at tt, ss_cold
and ff_hot.

On transistors the whole converter, the extracted arrays and every other block its schematic,
was run through calibrations with the MIM at 2.8 %um, and each run's own arrays were measured
for the reference: each measured top plate's flip in units of the same array's C4 step, with the
production trim's rule applied. Over 10 seeds at tt and 5 at each of ss_cold and ff_hot with the
macro's logic (K = 4, `make calibration-sweep`, runs/calibration.md), the found codes equalled
the production rule's in 13 runs and lay one code from them in 7, never further. The reference
errors agreed with the errors computed from the drawn MIM capacitances to 0.0006 LSB. The
sign-off run's calibration bench, with the logic built for K = 1 to fit CI's time and seed 2,
found +1 and -2, the production rule's codes on the same arrays (reference e_P = -0.129 and
e_N = +0.256 LSB).

![Major-carry DNL after the production trim and after the on-chip search, model](keesar_calibration_dnl.png)

Drawn by scripts/calibration_model.py from the model, fed by the block decks of
runs/signoff_2026-12-25c (extracted array, other blocks schematic).

## Performance

All from the sign-off run. "Extracted array" means the whole converter on transistors, with
both arrays extracted from the drawing and every other block its schematic.

| Figure | tt | ss_cold | ff_hot | Limit | Source |
|---|---|---|---|---|---|
| Six static levels within +-480 LSB, worst error after endpoint fit and trim (LSB) | 0 | 0 | 0 | 1 at tt, 2 at every corner | extracted array |
| Offset, endpoint fit (LSB) | 0 | 0 | 0 | reported | extracted array |
| Gain error, endpoint fit (%) | 0 | 0 | 0 | reported | extracted array |
| Major-carry DNL after trim, worst of 20 mismatch seeds at 1.6 V (LSB) | 0.079 | 0.056 | 0.083 | 0.5 | extracted array, short array bench |
| Major-carry DNL before trim, the same seeds (LSB) | 0.110 | 0.115 | 0.114 | 0.5 (stretch) | extracted array, short array bench |
| MSB step error after one clock (LSB) | | 0.00026 | | 0.25 at ss_cold | extracted array and switch boxes |
| Model against the transistors, eight-sample sine (LSB) | 1 | 0 | 0 | 1 | model and extracted array |
| SNDR, 497.8 kHz at 500 LSB (dB) | 61.2 | 61.1 | 61.0 | 57 (stretch) | model |
| ENOB from that SNDR | 9.87 | 9.86 | 9.84 | | model |
| DNL, worst code, nominal arrays (LSB) | 0.031 | 0.031 | 0.047 | | model |
| INL, worst code, nominal arrays (LSB) | 0.047 | 0.031 | 0.062 | | model |
| Both pins swapped at full scale 0.1 clock after the sample: wrong codes | 0 | | 0 | 0 | extracted array |
| Comparator decision time at 0.5 LSB (ns) | 0.81 | 1.37 | 0.59 | | comparator deck |

The converter's own arrays draw no mismatch in the levels and model rows, so their offset and
gain error read zero and the trim codes are 0. With the combined models' mismatch, the
comparator's threshold has a sigma of 3.5 mV (1.5 LSB) over 20 seeds at tt
(runs/comparator_offset.md), and that is the offset an integrator should expect: it is reported,
never trimmed. The trim bench's figures use the kit's combined models, which draw the MIM at
0.47 %um. With the MIM at the kit's per-device 2.8 %um the major-carry DNL reached 0.52 to
0.56 LSB before trim and at most 0.096 LSB after it (runs/mismatch_sweep.md, an earlier commit).

The SNDR near Nyquist is within 1 dB of the ideal 61.96 dB at every corner. The model's
spectrum holds kT/C and the comparator's noise, and its held input takes each pin's delay at
its own level from the sampler bench.

## Current

At tt, 1.8 V, 27 C and 1 MS/s on a mid-scale sine, averaged over whole conversions, with the
logic synthesised to sky130_fd_sc_hd and simulated as transistors on a supply of its own
(extracted array, other blocks schematic):

| Supply | Current (uA) |
|---|---|
| VDD, analog (with both samplers' boot cells) | 29.475 |
| VDD, logic | 38.560 |
| VREF, at the pin | 2.250 |
| Total counted by the specification (VDD and VREF) | 70.285 (limit 100) |
| VCM, at the pin (not counted) | 1.314 |

The logic's share includes the calibration mode's registers, which are clocked in every
conversion: before the calibration mode the logic drew 23.6 uA. At ss_cold and ff_hot the same
bench gave 41.3 and 81.0 uA in all on the design before the calibration mode
(runs/power_corners.md, commit be565f8); they were not run again. EN low turns the comparator's bias off.

## Noise

A .noise estimate on the schematic blocks with the extracted array, since ngspice has no
periodic noise analysis. It holds the preamp's input noise with the latch in reset, the
latch's own noise at the start of its evaluation referred through the preamp's gain, and the
kT/C of one array in track, all referred to the input. It leaves out the latch's noise once
regeneration is under way and the switches' noise beyond kT/C.

| Corner | Preamp (uV rms) | Latch (uV rms) | Comparator (LSB rms) | kT/C (LSB rms) | Total (LSB rms) | Limit |
|---|---|---|---|---|---|---|
| tt | 194 | 107 | 0.095 | 0.029 | 0.099 | 0.3 |
| ss_cold | 188 | 128 | 0.097 | 0.024 | 0.100 | 0.3 |
| ff_hot | 219 | 132 | 0.109 | 0.034 | 0.114 | 0.3 |

## Area

| Part | Area | Source |
|---|---|---|
| One capacitor array, keesar_cdac | 6868 um2 (75.2 x 91.4 um), used twice | the drawing, signoff's LVS check |
| SAR logic with the calibration mode, routed | 112.84 x 112.84 um = 12732 um2, 923 cells (101 flip-flops) | the stock flow, flow bench |
| Switch boxes, samplers, comparator | about 4000 um2 | estimate, not drawn |
| Two boost capacitors (three 17 x 17 um MIM units a side) and their switches | about 1300 um2 | estimate, not drawn |
| Macro | about 0.038 mm2 | the above and a fifth more for routing |

## Curves

The curves are drawn by scripts/datasheet_plots.py (`make datasheet-plots`) from the model
records of runs/signoff_2026-12-25c and from the settle deck at ss_cold.

![DNL and INL from the model at the three corners](keesar_dnl_inl.png)

DNL and INL of the model on a full-code ramp, noiseless, with the production trim applied and the
arrays as drawn and extracted with no mismatch. The few hundredths of an LSB are the ramp's
step (1/64 LSB) and the extracted array's own MSB error of about -0.013 LSB a side.

![Spectrum of the model near Nyquist at tt and ss_cold](keesar_spectrum.png)

The model's spectrum of 4096 conversions of a 497.8 kHz sine at 500 LSB (-0.2 dBFS), with kT/C
and comparator noise drawn from a fixed seed. The harmonics fold back towards Nyquist. The
largest bin outside the signal is 83.1 dB below full scale at tt and 84.5 dB below at
ss_cold, so the bootstrapped sampler leaves the spectrum to the noise at both corners.

![MSB step at ss_cold on the extracted array](keesar_msb_settling.png)

C8 steps from VCM to VREF on the P array and to VSS on the N array at ss, 1.6 V, -20 C,
through its switch boxes and the board's reference pins (the settle deck, rerun by
`make datasheet-plots` to write the waveform). The comparator strobes half a clock after the
step; the specification's limit is read at one clock.

![The drawn capacitor array](keesar_cdac_layout.png)

The array is one cell, drawn by scripts/keesar_cdac.tcl in Magic and placed twice: 256 units on
a common-centroid 16 x 16 grid, the trim and coupling capacitors in two rows above it, a ring
of dummies at VCM and a metal2 shield at VCM under the bottom-plate tracks.

## What is not covered

- The converter's arrays carry no mismatch in the whole-converter rows; mismatch is in the trim
  bench's short arrays and the comparator's offset runs.
- Noise is an estimate from .noise; the latch's own noise once regeneration is under way is
  not in it.
- Only keesar_cdac is drawn; the switch boxes, samplers and their boot cells, the comparator
  and the macro's top level are schematics with estimated wire loads.
- The boost capacitors start full in every transient (from the operating point), so a first
  charge from empty after power-up is not simulated.
- The model's SNDR, DNL and INL are the model's; no long transistor record was run.
- The logic's flow is the stock OpenROAD flow on its own block; its connection to the analog
  core is not drawn.
- The on-chip calibration runs on transistors in CI with the logic built for K = 1 on one seed at
  tt; the macro's K = 4 is checked on transistors by the recorded sweep (20 seeds) and in the
  logic bench. The calibration's registers are not clock-gated, so they draw about 15 uA of the
  logic's current in every conversion.
