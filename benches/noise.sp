KEESAR comparator noise
.include ../cells/keesar_comparator.spice

* supplies and references
VDD vdd 0 {vdd}
VCM vcm 0 {vcm}
VEN en 0 {vdd}

* latch held in reset, so it loads the preamp with its input capacitance
VSTROBE strobe 0 0

* top plates during a comparison
* Each array is 2.37 pF from the top plate to bottom plates held by the switch boxes
* (about 1.2 k for the whole array, from their 3 ns time constant). VDIFF is the
* differential test source.
VDIFF vcmp vcm dc 0 ac 1
XRSP vcmp botp sky130_fd_pr__res_generic_po w=1 l=24
XRSN vcm botn sky130_fd_pr__res_generic_po w=1 l=24
XCP topp botp sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCN topn botn sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* top plate DC level
* A floating top plate has no operating point, and with only the off reset switch the pair's
* gate leakage pulls it to about 25 mV, so a noiseless 1 G resistor holds it at VCM instead.
RDCP topp vcm 1g noisy=0
RDCN topn vcm 1g noisy=0
VSS vss 0 0

XCOMP topp topn strobe en dec decb vdd vss keesar_comparator

* one array in track, for kT/C
* SAMP and SAMPE are held high, so every bottom plate follows VIN through its gate and the top
* plate sits on VCM through its reset switch. The sampled charge noise is that of the voltage
* across the array, taken here across C8, which holds half of it.
VSIG vsig vcm dc 0 ac 1
RSRC vsig vin 1k
VSAMP samp 0 {vdd}
XSAMPLE vin tb8 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 ttop tx samp samp vcm vdd vss keesar_sampler
XARRAY ttop tb8 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 vcm vcm vcm vcm tx vcm vss keesar_cdac

* the held decision starts on one side
.nodeset v(dec)=0 v(decb)={vdd}

* Estimate from .noise with the latch in reset: ngspice has no periodic noise analysis, so
* the latch's own noise during regeneration is not in this figure. Noise is integrated at the
* preamp output from 1 kHz (slower noise moves the offset, which is reported on its own) to
* 10 GHz, far past its bandwidth, and referred to the input by the gain at 100 kHz.
* The plots are found through $curplot, so other analyses may run before or after this part.
.control
set num_threads=1

* comparator gain and bandwidth
ac dec 20 1k 10g
set comparator_ac = $curplot
let comp_gain = abs(v(xcomp.outp) - v(xcomp.outn))
meas ac comparator_gain find comp_gain at=100k
let comp_half = comparator_gain / sqrt(2)
meas ac comparator_bw_hz when comp_gain=comp_half fall=1

* comparator noise, input referred
noise v(xcomp.outp, xcomp.outn) VDIFF dec 20 1k 10g
set comparator_noise = $curplot
setplot $comparator_noise
let comparator_gain_v = {$comparator_ac}.comparator_gain
let comparator_bw_v = {$comparator_ac}.comparator_bw_hz
let comparator_noise_v = onoise_total / comparator_gain_v
let comparator_noise_uv = comparator_noise_v * 1e6
let comparator_lsb_v = comparator_noise_v / 2.34e-3
echo "comparator_gain = $&comparator_gain_v"
echo "comparator_bw_hz = $&comparator_bw_v"
echo "comparator_noise_uv = $&comparator_noise_uv"
echo "comparator_lsb = $&comparator_lsb_v"

* sampled noise of one array; both arrays add, uncorrelated
noise v(tb8, ttop) VSIG dec 20 1k 10g
set ktc_noise = $curplot
setplot $ktc_noise
let ktc_side_uv = onoise_total * 1e6
let ktc_lsb_v = sqrt(2) * onoise_total / 2.34e-3
let total_lsb_v = sqrt(ktc_lsb_v^2 + {$comparator_noise}.comparator_lsb_v^2)
echo "ktc_side_uv = $&ktc_side_uv"
echo "ktc_lsb = $&ktc_lsb_v"
echo "total_lsb = $&total_lsb_v"
.endc

.end
