mirror current ratio error of the four mirror cells
.param vdd=1.8

vsupply vdd 0 {vdd}

* each reference current puts the reference device near 0.2 V of overdrive at tt, and between
* 0.15 and 0.27 V over the corners. vin_* and vout_* sense the currents. each output is held at
* the voltage of its input, so both devices see the same drain voltage.

* mirror_s, nfet 4 : 4, 10 uA per um of width at l = 0.5
iref_mirror_s vdd ref_mirror_s 40u
vin_mirror_s ref_mirror_s in_mirror_s 0
xmirror_s in_mirror_s out_mirror_s 0 mirror_s
ehold_mirror_s hold_mirror_s 0 in_mirror_s 0 1
vout_mirror_s hold_mirror_s out_mirror_s 0

* mirror_m, pfet 4 : 16, 3.75 uA per um of width at l = 0.5
iref_mirror_m ref_mirror_m 0 15u
vin_mirror_m in_mirror_m ref_mirror_m 0
xmirror_m in_mirror_m out_mirror_m vdd mirror_m
ehold_mirror_m hold_mirror_m 0 in_mirror_m 0 1
vout_mirror_m out_mirror_m hold_mirror_m 0

* mirror_l, nfet 4 : 32, 6.25 uA per um of width at l = 1
iref_mirror_l vdd ref_mirror_l 25u
vin_mirror_l ref_mirror_l in_mirror_l 0
xmirror_l in_mirror_l out_mirror_l 0 mirror_l
ehold_mirror_l hold_mirror_l 0 in_mirror_l 0 1
vout_mirror_l hold_mirror_l out_mirror_l 0

* mirror_sw, nfet 4 : 8 with the enable switch on (EN at vdd), 10 uA per um of width at l = 0.5.
* OUT is the switch drain, so the output device sits below the input by the switch's drop.
iref_mirror_sw vdd ref_mirror_sw 40u
vin_mirror_sw ref_mirror_sw in_mirror_sw 0
xmirror_sw in_mirror_sw out_mirror_sw vdd 0 mirror_sw
ehold_mirror_sw hold_mirror_sw 0 in_mirror_sw 0 1
vout_mirror_sw hold_mirror_sw out_mirror_sw 0

.op

.control
set num_threads=1
run

* sensed currents, positive in the intended direction
let iin_mirror_s = i(vin_mirror_s)
let iout_mirror_s = i(vout_mirror_s)
let iin_mirror_m = i(vin_mirror_m)
let iout_mirror_m = i(vout_mirror_m)
let iin_mirror_l = i(vin_mirror_l)
let iout_mirror_l = i(vout_mirror_l)
let iin_mirror_sw = i(vin_mirror_sw)
let iout_mirror_sw = i(vout_mirror_sw)

* error per mirror in percent of its ideal output
let error_mirror_s = 100 * abs(iout_mirror_s / (1 * iin_mirror_s) - 1)
let error_mirror_m = 100 * abs(iout_mirror_m / (4 * iin_mirror_m) - 1)
let error_mirror_l = 100 * abs(iout_mirror_l / (8 * iin_mirror_l) - 1)
let error_mirror_sw = 100 * abs(iout_mirror_sw / (2 * iin_mirror_sw) - 1)
compose errors values error_mirror_s error_mirror_m error_mirror_l error_mirror_sw
let ratio_error_pct = vecmax(errors)
print ratio_error_pct

quit
.endc

.end
