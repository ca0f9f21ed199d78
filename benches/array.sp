KEESAR array: the MSB's error of one capacitor array against its lower bits plus one unit

* Each bottom plate is driven through the on-resistance of its switch box's VREF gate at tt
* (runs/switch_ron.md), so the plates see the drive they have in the converter.
* The top plate and X float on 1 Tohm to VCM, a leak of 2.4 s against a 420 ns run.
Vcm vcm 0 {vcm}

* controls
* C0 steps to VREF at 100 ns and back at 200 ns; at 300 ns C8 goes to VREF and C7 to C0 to VSS.
Vunit unit 0 PWL(0 {vcm} 100n {vcm} 100.2n {vref} 200n {vref} 200.2n {vcm} 300n {vcm} 300.2n 0)
Vmsb msb 0 PWL(0 {vcm} 300n {vcm} 300.2n {vref})
Vrest rest 0 PWL(0 {vcm} 300n {vcm} 300.2n 0)

* bottom plates through R_on of their boxes (k = 16, 8, 4, 2, 1)
R8 msb b8 282
R7 rest b7 562
R6 rest b6 1.11k
R5 rest b5 2.25k
R4 rest b4 4.52k
R3 rest b3 4.52k
R2 rest b2 4.52k
R1 rest b1 4.52k
R0 unit b0 4.52k

* trim plates held at VCM
Rt3 vcm tb3 4.52k
Rt2 vcm tb2 4.52k
Rt1 vcm tb1 4.52k
Rt0 vcm tb0 4.52k

Rtop top vcm 1T
Rx x vcm 1T

Xarray top b8 b7 b6 b5 b4 b3 b2 b1 b0 tb3 tb2 tb1 tb0 x vcm 0 keesar_cdac

.control
set num_threads=1
save top
tran 1n 420n

* A failed measure leaves its old value, so each starts from a value that fails the row.
let before_unit = 0
let after_unit = 0
let before_msb = 0
let after_msb = 1e3
meas tran before_unit find v(top) at=95n
meas tran after_unit find v(top) at=195n
meas tran before_msb find v(top) at=295n
meas tran after_msb find v(top) at=415n

* one unit moved the top plate by unit_mv; the MSB step is read in those units
let unit_mv = (after_unit - before_unit) * 1e3
let msb_error_lsb = (after_msb - before_msb) * 1e3 / unit_mv
echo "unit_mv = $&unit_mv"
echo "msb_error_lsb = $&msb_error_lsb"
.endc
.end
