KEESAR sampler hold: the charge the top plate keeps when the pin moves just after the sample
.include ../cells/keesar_plates.spice
.include ../cells/keesar_comparator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The conversion opens at 100 ns and SAMPE's buffer input falls at 256.25 ns (cycle 2.5).
* The pin sits at level until delay after that and then moves by step over 1 ns. The plate
* boxes are open while tracking and at VCM from cycle 3 on.
.param level=1.2 step=0 delay=0

* board and the P side
.include sampler_side.spice
Xplates bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 up8 uprs uprs uprs uprs uprs uprs uprs uprs
+ dn8 dnrs dnrs dnrs dnrs dnrs dnrs dnrs dnrs vref vcm vdd 0 keesar_plates

* pin through 1 kOhm
Vpin pin_src 0 PWL(0 {level} {256.25e-9+delay} {level} {257.25e-9+delay} {level+step})
Rpin pin_src vinp 1k

* SAMP and SAMPE through the logic's kit buffers
Vsamp_in samp_in 0 PWL(0 0 99.995n 0 100.005n {vdd} 287.495n {vdd} 287.505n 0)
Xdrive_samp samp_in 0 0 vdd vdd samp sky130_fd_sc_hd__buf_4
Cw_samp samp 0 20f
Vsampe_in sampe_in 0 PWL(0 {vdd} 256.245n {vdd} 256.255n 0)
Xdrive_sampe sampe_in 0 0 vdd vdd sampe sky130_fd_sc_hd__buf_4
Cw_sampe sampe 0 20f

* plate box controls through 100 ohm, every box open while tracking
Vopen open_src 0 PWL(0 0 100n 0 100.2n {vdd} 287.5n {vdd} 287.7n 0)
Rup8 open_src up8 100
Rdn8 open_src dn8 100
Ruprs open_src uprs 100
Rdnrs open_src dnrs 100
Vlow low 0 0

* The top plate is read at 450 ns, with the plates back at VCM, where it sits at
* VCM + A (VCM - held) on the charge it kept. Each falling step's reading is held against
* the run without a step at 1.2 V, and the rising step's against the run at 0 V. The two
* unstepped runs also give the array's gain A.
.control
set num_threads=1
let lsb = 2.4/1024
let delays = vector(8)
let delays[0] = 0.5
let delays[1] = 1
let delays[2] = 1.5
let delays[3] = 2
let delays[4] = 3
let delays[5] = 4
let delays[6] = 5
let delays[7] = 6.25

* runs: 0 to 7 falling, 8 unstepped at 1.2 V, 9 unstepped at 0 V, 10 rising at 0.5 ns
let levels = 0 * vector(11)
let steps = 0 * vector(11)
let starts = 0 * vector(11)
let index = 0
while index < 8
  let levels[index] = 1.2
  let steps[index] = -1.2
  let starts[index] = delays[index]
  let index = index + 1
end
let levels[8] = 1.2
let steps[10] = 1.2
let starts[10] = 0.5
let reads = vector(11)
let lows = vector(11)
let highs = vector(11)

let index = 0
while index < 11
  let this_level = levels[index]
  let this_step = steps[index]
  let this_delay = starts[index] * 1e-9
  alterparam level = $&this_level
  alterparam step = $&this_step
  alterparam delay = $&this_delay
  reset

  * The options go after reset, which drops them. Gear's method, because the trapezoidal rule
  * rang past the rails on the sampler bench's fast edges. At the default reltol the shift at
  * 3 ns, ss_cold read 0.23 mV, against 0.18 mV with reltol=1e-4 or a 0.025 ns step.
  save topp
  option method=gear reltol=1e-4
  tran 0.1n 455n

  * A measure that fails keeps the value it had, so each starts from one caught below.
  let top_read = 1e3
  let top_low = 1e3
  let top_high = 1e3
  meas tran top_read find v(topp) at=450n > /dev/null
  meas tran top_low min v(topp) from=256.25n to=450n > /dev/null
  meas tran top_high max v(topp) from=256.25n to=450n > /dev/null
  if top_read gt 100 or top_low gt 100 or top_high gt 100
    echo "Error: a top-plate measure of run $&index did not run"
    quit 1
  end
  let reads[index] = top_read
  let lows[index] = top_low
  let highs[index] = top_high
  destroy all
  let index = index + 1
end

* One LSB of differential input moves the difference of the top plates by A times 2.34 mV,
* so a shift on one top plate alone is shift / (A lsb) LSB.
let gain = (reads[9] - reads[8]) / 1.2
let shifts = reads - reads[8]
let shifts_lsb = shifts / (gain * lsb)
let rising = reads[10] - reads[9]
let rising_lsb = rising / (gain * lsb)

* hold: the least delay from which every later one shifts by under 0.05 LSB
let hold = -1
let index = 7
while index >= 0
  if abs(shifts_lsb[index]) ge 0.05
    break
  end
  let hold = delays[index]
  let index = index - 1
end

let reference = reads[8]
let reference_low = lows[8]
echo "array_gain = $&gain"
echo "top_reference_v = $&reference"
echo "top_min_v_reference = $&reference_low"
let index = 0
while index < 8
  let this_delay = delays[index]
  let this_shift = shifts[index] * 1e3
  let this_lsb = shifts_lsb[index]
  let this_low = lows[index]
  echo "step_delay_ns_$&index = $&this_delay"
  echo "shift_mv_$&index = $&this_shift"
  echo "shift_lsb_$&index = $&this_lsb"
  echo "top_min_v_$&index = $&this_low"
  let index = index + 1
end
let rising_mv = rising * 1e3
let rising_high = highs[10]
echo "shift_mv_rising = $&rising_mv"
echo "shift_lsb_rising = $&rising_lsb"
echo "top_max_v_rising = $&rising_high"
if hold < 0
  echo "Error: the top plate still shifts by 0.05 LSB or more at 6.25 ns"
  quit 1
end
echo "hold_ns = $&hold"
.endc
.end
