KEESAR sampler: the pin's delay to the held sample, the track gates' drive, and device stress
.include ../cells/keesar_plates.spice
.include ../cells/keesar_comparator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Conversions open at 100 ns and every 1 us after. The boost capacitor starts empty and
* charges in the first 100 ns of hold. The pin ramps at slope (V/ns) for its last 50 ns
* before the sample and reaches level at the edge; step is added to it at cycle 1 of the
* first conversion and taken off at cycle 1 of the second. The plate boxes are open while
* tracking, at VCM from cycle 3, and from cycle 4 to 13 at VREF (up) or VSS (dn) as a
* conversion of the held level would leave them: 8 for C8, rest for C7 to C0, a or b for
* the first or second conversion.
.param level={vcm} slope=0 step=0 plate={vcm}
.param up8a=0 dn8a=0 uprsa=0 dnrsa=0 up8b=0 dn8b=0 uprsb=0 dnrsb=0

* board and the P side, its plate boxes on the level plate
.include sampler_side.spice
Xplates bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 up8 uprs uprs uprs uprs uprs uprs uprs uprs
+ dn8 dnrs dnrs dnrs dnrs dnrs dnrs dnrs dnrs vref plate vdd 0 keesar_plates

* the level that the plate boxes' VCM gates take the plates to
* A ramp's plates go back to its own level, so the top plate is read near VCM, where the
* comparator and the switch junctions load it as in a conversion's last decisions. Near
* 0.9 V at ss, -20 C the boxes' VCM gates are slow, so the read waits 160 ns.
Vplate plate_src 0 {plate}
Rplate plate_src plate 10

* pin through 1 kOhm
Vramp ramp 0 PWL(0 {level-50*slope} 206.25n {level-50*slope} 256.25n {level})
Vstep pin_src ramp PWL(0 0 162.5n 0 163.5n {step} 1162.5n {step} 1163.5n 0)
Rpin pin_src vinp 1k

* SAMP and SAMPE through the logic's kit buffers
Vsamp_in samp_in 0 PWL(0 0 99.995n 0 100.005n {vdd} 287.495n {vdd} 287.505n 0
+ 1099.995n 0 1100.005n {vdd} 1287.495n {vdd} 1287.505n 0)
Xdrive_samp samp_in 0 0 vdd vdd samp sky130_fd_sc_hd__buf_4
Cw_samp samp 0 20f
Vsampe_in sampe_in 0 PWL(0 {vdd} 256.245n {vdd} 256.255n 0 912.495n 0 912.505n {vdd}
+ 1256.245n {vdd} 1256.255n 0 1912.495n 0 1912.505n {vdd})
Xdrive_sampe sampe_in 0 0 vdd vdd sampe sky130_fd_sc_hd__buf_4
Cw_sampe sampe 0 20f

* plate box controls through 100 ohm
Vup8 up8_src 0 PWL(0 0 100n 0 100.2n {vdd} 287.5n {vdd} 287.7n 0 350n 0 350.2n {vdd*up8a}
+ 912.5n {vdd*up8a} 912.7n 0 1100n 0 1100.2n {vdd} 1287.5n {vdd} 1287.7n 0
+ 1350n 0 1350.2n {vdd*up8b} 1912.5n {vdd*up8b} 1912.7n 0)
Vdn8 dn8_src 0 PWL(0 0 100n 0 100.2n {vdd} 287.5n {vdd} 287.7n 0 350n 0 350.2n {vdd*dn8a}
+ 912.5n {vdd*dn8a} 912.7n 0 1100n 0 1100.2n {vdd} 1287.5n {vdd} 1287.7n 0
+ 1350n 0 1350.2n {vdd*dn8b} 1912.5n {vdd*dn8b} 1912.7n 0)
Vuprs uprs_src 0 PWL(0 0 100n 0 100.2n {vdd} 287.5n {vdd} 287.7n 0 350n 0 350.2n {vdd*uprsa}
+ 912.5n {vdd*uprsa} 912.7n 0 1100n 0 1100.2n {vdd} 1287.5n {vdd} 1287.7n 0
+ 1350n 0 1350.2n {vdd*uprsb} 1912.5n {vdd*uprsb} 1912.7n 0)
Vdnrs dnrs_src 0 PWL(0 0 100n 0 100.2n {vdd} 287.5n {vdd} 287.7n 0 350n 0 350.2n {vdd*dnrsa}
+ 912.5n {vdd*dnrsa} 912.7n 0 1100n 0 1100.2n {vdd} 1287.5n {vdd} 1287.7n 0
+ 1350n 0 1350.2n {vdd*dnrsb} 1912.5n {vdd*dnrsb} 1912.7n 0)
Rup8 up8_src up8 100
Rdn8 dn8_src dn8 100
Ruprs uprs_src uprs 100
Rdnrs dnrs_src dnrs 100
Vlow low 0 0

* Each ramp's top plate is read once the plates are back at its level, where it sits at
* VCM + A (level - held). A rising and a falling ramp to one level then differ by
* 2 A slope delay. The array's gain A comes from two runs at the end levels with the
* plates taken to VCM instead. Every level takes a whole window, so the boost capacitor
* and the gate start as in a conversion.
.control
set num_threads=1
save vinp gatep bp8 topp vdd vcm
let vdd_v = 0
let vcm_v = 0
let levels = vector(9)
let levels[0] = 0.05
let levels[1] = 0.2
let levels[2] = 0.35
let levels[3] = 0.5
let levels[4] = 0.65
let levels[5] = 0.8
let levels[6] = 0.9
let levels[7] = 1.0
let levels[8] = 1.15
let sample_slope = 0.001
let held_up = vector(9)
let held_down = vector(9)
let gate_drive_min_v = 100
let gate_up_ns = 0

* ramps
let index = 0
while index < 9
  let this_level = levels[index]
  alterparam level = $&this_level
  alterparam plate = $&this_level
  foreach direction 1 -1
    let this_slope = sample_slope * $direction
    alterparam slope = $&this_slope
    reset
    tran 0.5n 455n
    let vdd_v = v(vdd)[0]
    let vcm_v = v(vcm)[0]
    let gate_over_pin = v(gatep) - (v(vinp) + v(bp8) + abs(v(vinp) - v(bp8))) / 2
    meas tran drive_least min gate_over_pin from=110n to=255n
    meas tran drive_end find gate_over_pin at=255n
    let drive_level = 0.95 * drive_end
    meas tran drive_up when gate_over_pin=$&drive_level rise=1
    meas tran top_read find v(topp) at=450n
    if drive_least < gate_drive_min_v
      let gate_drive_min_v = drive_least
    end
    if drive_up - 100n > gate_up_ns
      let gate_up_ns = drive_up - 100n
    end
    if $direction > 0
      let held_up[index] = top_read
    else
      let held_down[index] = top_read
    end
    destroy all
  end
  let index = index + 1
end

* the array's gain, from the end levels held still with the plates back at VCM
let ends = vector(2)
let index = 0
while index < 2
  let this_level = levels[8 * index]
  alterparam level = $&this_level
  alterparam plate = $&vcm_v
  alterparam slope = 0
  reset
  tran 0.5n 455n
  meas tran top_read find v(topp) at=450n
  let ends[index] = top_read
  destroy all
  let index = index + 1
end
let gain = (ends[0] - ends[1]) / (levels[8] - levels[0])
let delays = -(held_up - held_down) / (2 * gain * sample_slope)
let delay_spread_ns = vecmax(delays) - vecmin(delays)
let gate_up_ns = gate_up_ns * 1e9
echo "sample_slope = $&sample_slope"
echo "sampler_gain = $&gain"
let index = 0
while index < 9
  let this_level = levels[index]
  let this_up = held_up[index]
  let this_down = held_down[index]
  let this_delay = delays[index]
  echo "level_$&index = $&this_level"
  echo "held_rising_$&index = $&this_up"
  echo "held_falling_$&index = $&this_down"
  echo "delay_ns_$&index = $&this_delay"
  let index = index + 1
end
echo "delay_spread_ns = $&delay_spread_ns"
echo "gate_drive_min_v = $&gate_drive_min_v"
echo "gate_up_ns = $&gate_up_ns"

* the model bench reads no further

* stress: two conversions at each held level, then a full-scale step while tracking
* These runs integrate with Gear's method. With the trapezoidal rule at a 0.5 ns step, fast
* edges rang up to 0.05 V past the rails, which a 0.1 ns step showed to be numerical.
* Cases 0 to 2 hold the pin at 0, 0.6 and 1.2 V and leave C8 and the rest where a
* conversion of that level would. Case 3 holds 0 V and steps to 1.2 V in the first
* conversion's track, and back in the second's.
* every device of the boot and the sampler, for the stress cases
set nfets = ( xboot.xmtbn xboot.xmtkn xboot.xmpdn xboot.xmpdc xboot.xmdrn xboot.xmhbn
+ xboot.xmhbc xboot.xmhbk xboot.xmhdn xboot.xmlbn xboot.xmlbs xboot.xmlbc xboot.xmltn
+ xboot.xmbpn xboot.xmbpd xboot.xmbtn xboot.xmbot xboot.xmin xboot.xmzstart xboot.xmzhold
+ xboot.xmoff xboot.xmhold xsample.xmn8 xsample.xmn7 xsample.xmn6 xsample.xmn5 xsample.xmn4
+ xsample.xmn3 xsample.xmn2 xsample.xmn1 xsample.xmn0 xsample.xmsa0n xsample.xmsa1n
+ xsample.xms3n xsample.xmtrn xsample.xmtrd xsample.xmtbn xsample.xmtopn xsample.xmxn
+ xsample.xmse0n xsample.xmse1n )
set pfets = ( xboot.xmtbp xboot.xmtkp xboot.xmpdp xboot.xmpds xboot.xmdrp xboot.xmhbp
+ xboot.xmhbs xboot.xmhdp xboot.xmlbd xboot.xmlbp xboot.xmlbk xboot.xmltp xboot.xmbpp
+ xboot.xmbtp xboot.xmbts xboot.xmchg xboot.xmpass xboot.xmzup xboot.xmzoff xsample.xmp8
+ xsample.xmp7 xsample.xmp6 xsample.xmp5 xsample.xmp4 xsample.xmp3 xsample.xmp2 xsample.xmp1
+ xsample.xmp0 xsample.xmsa0p xsample.xmsa1p xsample.xms3p xsample.xmtrp xsample.xmtbp
+ xsample.xmtopp xsample.xmxp xsample.xmse0p xsample.xmse1p )
foreach dev $nfets
  save @m.{$dev}.msky130_fd_pr__nfet_01v8[vgs] @m.{$dev}.msky130_fd_pr__nfet_01v8[vds]
end
foreach dev $pfets
  save @m.{$dev}.msky130_fd_pr__pfet_01v8[vgs] @m.{$dev}.msky130_fd_pr__pfet_01v8[vds]
end
let stress = -100
let pins = vector(4)
let pins[0] = 0
let pins[1] = 0.6
let pins[2] = 1.2
let pins[3] = 0
let mains = vector(4)
let mains[0] = 0
let mains[1] = 1
let mains[2] = 1
let mains[3] = 0
let rests = vector(4)
let rests[0] = 0
let rests[1] = 0
let rests[2] = 1
let rests[3] = 0
alterparam slope = 0
alterparam plate = $&vcm_v
let case = 0
while case < 4
  let this_level = pins[case]
  let up_main = mains[case]
  let up_rest = rests[case]
  let down_main = 1 - up_main
  let down_rest = 1 - up_rest
  let up_second = up_main
  let down_second = down_main
  let rest_second = up_rest
  let down_rest_second = down_rest
  let step_v = 0
  if case = 3
    let up_main = 1
    let up_rest = 1
    let down_main = 0
    let down_rest = 0
    let up_second = 0
    let rest_second = 0
    let down_second = 1
    let down_rest_second = 1
    let step_v = 1.2
  end
  alterparam level = $&this_level
  alterparam step = $&step_v
  alterparam up8a = $&up_main
  alterparam dn8a = $&down_main
  alterparam uprsa = $&up_rest
  alterparam dnrsa = $&down_rest
  alterparam up8b = $&up_second
  alterparam dn8b = $&down_second
  alterparam uprsb = $&rest_second
  alterparam dnrsb = $&down_rest_second
  reset
  save vdd
  foreach dev $nfets
    set path = m.{$dev}.msky130_fd_pr__nfet_01v8
    save @{$path}[vgs] @{$path}[vds]
  end
  foreach dev $pfets
    set path = m.{$dev}.msky130_fd_pr__pfet_01v8
    save @{$path}[vgs] @{$path}[vds]
  end
  option method=gear
  tran 0.5n 2100n
  let vdd_v = v(vdd)[0]
  let worst = 0

  * every device
  foreach dev $nfets
    let gate_source = @m.{$dev}.msky130_fd_pr__nfet_01v8[vgs]
    let drain_source = @m.{$dev}.msky130_fd_pr__nfet_01v8[vds]
    let here = vecmax(abs(gate_source))
    let gate_drain = vecmax(abs(gate_source - drain_source))
    let drain = vecmax(abs(drain_source))
    if gate_drain > here
      let here = gate_drain
    end
    if drain > here
      let here = drain
    end
    if here > worst
      let worst = here
      set worst_device = $dev
    end
  end

  foreach dev $pfets
    let gate_source = @m.{$dev}.msky130_fd_pr__pfet_01v8[vgs]
    let drain_source = @m.{$dev}.msky130_fd_pr__pfet_01v8[vds]
    let here = vecmax(abs(gate_source))
    let gate_drain = vecmax(abs(gate_source - drain_source))
    let drain = vecmax(abs(drain_source))
    if gate_drain > here
      let here = gate_drain
    end
    if drain > here
      let here = drain
    end
    if here > worst
      let worst = here
      set worst_device = $dev
    end
  end
  let over = worst - vdd_v
  echo "case $&case: $&over V over VDD, on $worst_device"
  if over > stress
    let stress = over
  end
  destroy all
  let case = case + 1
end
echo "stress_over_vdd_v = $&stress"
.endc
.end
