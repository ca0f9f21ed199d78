# Design failures

## Switch box sizes written as subcircuit parameters

The first keesar_swbox computed its widths from k on local `.param` lines. In the sign-off
run ngspice reported "Mismatch: 9 formal but 1 actual params" for the box and every width came
out undefined, so the settle bench stopped before the transient. A small deck with the same
lines runs, so the cause is not isolated (the sign-off netlist also carries the box twice,
once for keesar_trim). The widths are now written as expressions of k on each device line.

## Narrow sampling gates of C3 to C0

Scaled strictly by weight, the track gates of the small bits came out at 0.75 to 3 um of nfet,
where the threshold rises with narrow width. At ss, -20 C and 1.6 V the C3 gate measured
159 kOhm at 0.87 V, giving tau = 10.0 ns against the 10 ns budget (switch sweep). C4 to C0 are
now drawn 15 to 35 % wider than their share, and the worst of them is 8.4 ns.

## Preamp gain short of 6 with a 0.35 V load drop

The first preamp used an L = 0.15 um pair and a load drop of about 0.4 V, as planned from
gain = I R / (n kT/q) with n near 1.3. It gave a gain of 3.5 at tt and 2 at ss_cold. The short
pfet has a slope factor near 2.2 and, at L = 0.15 um, a gm/gds near 9, so its own output
resistance halved the load. The pair is now L = 0.18 um (gm/gds near 20) and the load drop is
raised to about 0.75 V at tt (0.47 V at ss_cold, 1.03 V at ff_hot), which gives a gain of
6.1 to 7.2. The output common mode is therefore well above 0.35 V, and the latch takes it
because its input pair is PMOS.

## Short tail mirror lost its ratio over corners

With the tail and the bias diode both at L = 0.15 um, the tail ran at 0.25 V across it at
ss_cold and 0.75 V at ff_hot against the diode's 0.6 to 0.8 V, and drain-induced barrier
lowering moved the ratio of ten to 4.5 at ss_cold and 20 at ff_hot. Both are now L = 0.5 um
and wide enough to stay in weak inversion, and the ratio holds between 8.7 and 9.9.

## Latch memory from the set-reset gates

The NOR set-reset latch first hung straight on the StrongARM outputs. Its input loading
depended on the held state, so after a decision of one sign a 0.23 mV input of the other sign
(1.5 mV at the latch) was resolved the old way at tt. Two identical inverters now separate
the StrongARM from a NAND set-reset latch, and every 0.23 mV decision after a 300 mV or
600 mV one of the other sign is correct at the three corners.

## Cosimulated logic stalled and then aborted ngspice

The first d_cosim view of the SAR logic had no timescale, so Icarus ran in units of 1 s. The
shim advances the Verilog by whole units of SPICE time, so the logic never left time zero and
every control stayed low. With `timescale 1ns / 1ps` added, the next failure was a single
66-bit output vector, which ended ngspice without a message after the operating point. The
Icarus shim carries at most 32 bits a port. The wrapper now has one 12-bit input and four
output vectors of at most 32 bits (22, 18, 16 and 11 today), which Icarus keeps in declaration order.

## Whole-converter transient stopped with a timestep too small

The first convert deck ran its transient with a 0.1 ns step. It took 2.5 CPU-minutes a
conversion and, at the second conversion's DONE edge, stopped with "Timestep too small"
on the EN source's branch, so the last codes were never measured. The cause was not isolated;
the step limit forced every event of the cosimulated logic onto a 0.1 ns grid. With a 1 ns
step the simulator places its own breakpoints at the edges, the run completes, and one
conversion costs about one CPU-minute. The trim bench showed the same step moving a measured
MSB error by 0.006 LSB, well inside its 0.05 LSB measurement budget.

## Trim session could not read the kit's models

The trim bench first loaded its deck into libngspice from the project root, where no
.spiceinit sets the HSPICE compatibility mode, and every transistor failed on an undefined
model parameter (swx_nrds). The session now starts in the run folder, whose .spiceinit sets
ngbehavior=hsa as the sign-off runs do.

## A stuck C0 box fights the sampler

A first planted case for the dead last bit tied the P array's C0 controls to VSS, so its
box sat at VCM. During sampling that box and the sampler's gate then both drive the plate,
which loads VINP through its 1 kOhm source and cuts the converter's gain to 0.88; the levels
measurement refused the run on its gain check. The planted case now wires the C0 box to the
N array's C0 controls, which open during sampling like every other box and then hold VCM.

## A short EN-low pulse gave a wrong code with DONE high

EN went straight to keesar_bias, while the SAR logic sampled EN only on clock edges. With EN
low from 110 to 130 ns at tt, between the edges at 100 and 162.5 ns, the bias pulled VBP to
VDD and needed 140 to 170 ns to recover. The logic never saw the pulse, so the strobe at
193.75 ns decided +-0.5 and +-4 LSB the wrong way and DONE rose on a wrong code. An EN edge
inside a flip-flop's setup window could also leave DONE and MAG disagreeing. EN now enters the
logic through a two-flop synchronizer that EN low clears without a clock. Its output, BIASEN,
enables the bias and holds the sequencer cleared, so a pulse of any length drops the
conversion under way with no DONE, and the bias and the logic always agree. After EN returns,
BIASEN rises at the second clock edge and cycle 0 comes at the fourth, which leaves VBP 281 ns
before the sample is taken against the 106 to 213 ns it needs over the three corners.

## VREF current read at the board source

The power bench took VREF's current from the board's source, behind 10 ohm and 100 nF (a
1 us time constant). Over the measured window the source had supplied only about 84 % of the
charge the pin drew, so the bench read 1.71 uA for about 2.0 uA. A zero-volt source now sits
between the decoupled node and each reference pin, and the bench averages its current over
whole conversions (1.93 uA at tt with the schematic array).

## Bottom-plate tracks coupled to the top plate

The first drawing of keesar_cdac ran the bottom-plate tracks on metal2 over a metal1 shield.
Where they crossed the gaps between unit rows they lay open to the metal4 top-plate straps
and picked up about 7 aF from TOP at each crossing. Summed over the lower bits this gave the
array a nominal MSB error of -0.39 LSB with no mismatch, beyond the 0.19 LSB that the budget
leaves for the drawing's own error. The tracks now run on metal1 under a metal2 shield tied to
VCM, and the nominal error is -0.011 to -0.016 LSB over the three corners.

## Stacked shield holes broke a metal2 rule

Magic's full rules flagged met2.3a where two holes in the metal2 shield, one for each trim
unit's via, stacked exactly one pitch apart. Each trim unit now takes a track offset
different from the unit below it.

## Model: the held charge read after a large swing of the top plate

The model's first sampling deck held a level, moved every bottom plate back to VCM and read
the top plate there, as a conversion does before its sign decision. The top plate then sits
up to 0.5 V from VCM, where the comparator's input and the switch junctions load it
differently, and that readout error (2 LSB at 250 LSB, tt) entered the model as a held error
that the converter never sees, since it takes its decisions near balance. The deck now stops
the pin at the level after the edge and leaves the bottom plates on it, so the floating top
plate ends within millivolts of VCM.

## Model: three sampling levels at ss, -20 C

The first sampling deck ramped the differential input through three levels (0 and
+-0.9 V). At ss, -20 C and 1.6 V the model then missed the transistors by 4 LSB on the
eight-sample sine. Near 0.88 V both gates of every track switch sit at threshold, and a pin's
delay grows from 8 ns to 15 ns within 0.1 V, which three differential levels could not
resolve, while a rising ramp alone mixed each side's level with its direction. The deck now
runs the P side alone, rising and falling through nine pin levels crowded around 0.88 V, and
the model takes the N side from the same table at its own pin's level.

## Flow: two clocks on the STROBE net

With the ports left unbuffered, a second generated clock declared on the STROBE port sat on
the same net as the one on the gate's output, and the clock tree step stopped with CTS-0114.
The SDC now declares one combinational clock on the gate's output, found as the driver of
the STROBE net.

## Bootstrap: GATE pulled down first

The first keesar_boot pulled GATE to VSS as soon as TRACK fell, through an nfet whose gate
sits at VDD. GATE was still at the pin plus the boost, so that nfet held 1.94 V from drain to
source at tt with the pin at 1.2 V. The capacitor's bottom plate now goes to VSS first, GATE
comes down with it to the boost alone, and the pull-down turns on about a ns later.

## Bootstrap: the bottom plate's link dragged the pin

With the bottom plate going to VSS first and a 4 um nfet linking it to VIN, the pin and the
still-connected bottom plates were pulled down by up to 0.95 V for a ns, and the floating top
plate reached -0.28 V at ff_hot. A 0.5 um link with L = 0.5 um held the top plate above 0 V
but left the bottom plate floating while the capacitor lifted GATE, and the gate's charge
pushed it to -0.55 V. The link is now 1 um, and the bottom plate is held at VSS until GATE is
up, which keeps it within 0.04 V of VSS.

## Bootstrap: long devices and stacked gates kicked their nodes

The sequencing waits were first set by inverters with long devices on their inputs, whose gate
charge kicked their outputs 0.6 V past the rails, and by NAND and NOR gates, whose floating
middle nodes were kicked 0.2 V past them. Both broke the stress row. The waits now come from
long devices with their gates on the rails in series with short switching devices, the ANDs
from pass gates, and MOS capacitors steady the slow nodes. The logic nets carry 5 fF of
estimated wire in place of 2 fF, and the first inverter on TRACK is the kit's least size, so
that fast edges overshoot by 0.08 V at most.

## Bootstrap: channel charge kicked the floating bottom plates

A 4 um GATE pull-down turned the track nfets off in a fraction of a ns, and their channel
charge took the floating bottom plates 0.25 V below VSS at ff_hot with the pin at 0 V. The
pull-down is now 1 um, so GATE falls over about a ns and the charge leaves mostly through the
pin, and the track nfets are half their first width (0.375 um per unit), which the bootstrapped
drive allows. The plates now stay within 0.07 V of VSS.

## Sampler bench: node pairs did not see a miswired device

The first stress measurement took every pair of nodes that the intended netlist puts across a
device. With the pass pfet's gate wired to VSS (fault F5) the deck still read the intended
nodes and passed at 0.09 V over VDD. It now reads each device's own gate-source and
drain-source voltages, which caught F5 at 0.65 V over VDD at tt. A reset in the control
script drops the saved device vectors, so the deck saves them again before each case and
stops with an error if a vector was not kept through the transient.

## Sampler bench: reading the top plate far from VCM

The bench first read each ramp's top plate with the bottom plates back at VCM, as after a
sample, where the top plate sits up to 0.55 V from VCM. The held error then grew from 0.5 mV
to 2.3 mV at the high levels at ss_cold, which is the readout's own bend (see "Model: the held
charge read after a large swing of the top plate" above) and not the sampler's. The bottom
plates can no longer stay on the pin after the sample, because the track gates now open with
it, so the plate boxes' VCM gates take them to the ramp's own level instead. At 0.9 V at ss,
-20 C those gates are slow, and a read 37 ns after them was 3.4 mV off; the read now waits
160 ns.

## Noise bench: the latch's balanced point is the end of its evaluation

With STROBE high and both inputs equal, the latch's DC point is where its regeneration ends,
with the input pair nearly off (81 uS of gm against 343 uS at the start). Its .noise referred
to the converter's input was 0.88 mV and would have taken the total to 0.39 LSB. The deck now
holds the latch's internal nodes at VSS, where the reset leaves them, which is the start of
the evaluation.

## Logic bench: calibration cases that missed the step rule's corners

The first calibration cases (unequal errors, both offsets, the clamps at -8 and +7, noise and
K = 1) all passed with the logic changed to lower N instead of P on equal residues, or with the
target left unclamped at 14, because none of them reached those branches. Three cases now do:
both errors at -1.05 LSB (both codes at +7 and a target of 17), and equal errors of +1/16 and
-5/32 LSB, whose residues tie above and below the target. The +1/16 case needs an offset of
1/32 LSB, which puts the plus and minus results in the middle of their steps, so that each
side's sum lands on a tie. Each of the two slips now fails the bench.

## Logic bench: an error pair whose target lands on a half code

We first expected (7, 0) for errors of -1.2 and +0.3 LSB, as the rule gives on the exact
errors. The search resolves each error to 1/32 LSB, and these two come out as -1.21875 and
+0.28125, whose sum makes the target exactly 7.5, rounded up to 8, so N steps to +1. The case
is kept with (7, 1), and a pair of -1.2 and +0.35 LSB checks the clamp at +7 with N stepping
to 0.

## Calibration bench: a seed set after signoff's header is ignored

The calibration bench draws its own mismatch sample in a row without samples, where signoff's
header has `.param MC_MM_SWITCH=0` and `.option seed=1`. A `.param MC_MM_SWITCH=1` after the
header does turn the draws on, but a second `.option seed` there only gives the warning
"Multiple 'option seed=val|random' found!", and seeds 7 and 8 drew the same capacitors as
seed 1. ngspice keeps the first seed it reads, so the bench's header now sets the seed first
and includes signoff's after it. Seeds 1 and 2 then give e_P = +0.041 and -0.129 LSB on the
same deck.

## Power bench: a logic net that no cell touches

With the calibration logic, the power deck's operating point failed ("singular matrix: check
node xlogic.residue_n_10", then "Transient op failed"). Yosys keeps some named wires whose bits
no cell drives or reads once the unused upper bits of a comparison are optimised away, and the
transistor view gave every named wire a 2 fF load, which left those nodes with nothing but a
capacitor. scripts/logic_spice.py now puts a wire load only on nets that a cell or a buffer
touches.

## A deck whose logic did not load ran on for good

With its program missing, d_cosim prints "Unable to open input file" and the deck runs on
with no logic. A short logic-only deck never finished its 1 us transient, so a batch runner
that waited for ngspice to exit before reading the log would have hung the whole bench. The
runner now reads each running deck's first lines and stops a deck that shows the message, and
that line is an error with a message of its own.

## Power bench: the first calibration logic did not finish in 30 minutes

The first calibration logic stepped its codes one a clock in the result frame, compared two
15-bit residues to choose the side, kept its own registers for N's boxes and synthesised to
931 cells against the conversion logic's 176. The power bench simulates the logic as
transistors, and its deck ran past the bench's 30 minutes at tt (logic alone, 2.26 us took
3.6 CPU-minutes with 176 cells and over 11 with 931). The logic now forms the codes at once from
the two counts: each count holds 4K - 64K e, so a code is a shift of it, and with neither code
clamped the rule takes one step at most, chosen by the two fractions, while a clamped code
leaves every step to the other. The measured arrays' states have registers of their own, one
set of probe registers serves whichever array measures, and N's conversion boxes mirror P's
registers again. It is 757 cells, with the same codes (the logic bench and
tests/test_calibration_rtl.py).
