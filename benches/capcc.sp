capcc capacitance of each array half and their mismatch, from the charge of a step
.param vdd=1.8

vstep step 0 pwl(0 0 100p 0 200p {vdd})

* each array is placed twice, with the step on TOPA and then on TOPB. the bottom plate under test is
* held at 0 V by its own source, and the integral of that current is the charge sent through the half.
* every other port sits at 0 V, so coupling to the other half, to VSS and to the substrate is not counted.

xa_capcc_s step sensea_capcc_s 0 0 0 capcc_s
vsensea_capcc_s sensea_capcc_s 0 0
xb_capcc_s 0 0 step senseb_capcc_s 0 capcc_s
vsenseb_capcc_s senseb_capcc_s 0 0

xa_capcc_m step sensea_capcc_m 0 0 0 capcc_m
vsensea_capcc_m sensea_capcc_m 0 0
xb_capcc_m 0 0 step senseb_capcc_m 0 capcc_m
vsenseb_capcc_m senseb_capcc_m 0 0

xa_capcc_l step sensea_capcc_l 0 0 0 capcc_l
vsensea_capcc_l sensea_capcc_l 0 0
xb_capcc_l 0 0 step senseb_capcc_l 0 capcc_l
vsenseb_capcc_l senseb_capcc_l 0 0

* a transient, because the figure is defined as the charge of a step divided by its height.
* the 1 ps step is needed on the ramp, where a 10 ps step reads the charge 0.08 % high.
.tran 1p 1n 0 1p

.control
set num_threads=1
run

* step height and charge per half
meas tran step_low find v(step) at=50p
meas tran step_high find v(step) at=1n
meas tran qa_capcc_s integ i(vsensea_capcc_s) from=0 to=1n
meas tran qb_capcc_s integ i(vsenseb_capcc_s) from=0 to=1n
meas tran qa_capcc_m integ i(vsensea_capcc_m) from=0 to=1n
meas tran qb_capcc_m integ i(vsenseb_capcc_m) from=0 to=1n
meas tran qa_capcc_l integ i(vsensea_capcc_l) from=0 to=1n
meas tran qb_capcc_l integ i(vsenseb_capcc_l) from=0 to=1n

* capacitance in fF and mismatch in percent per array
let ca_capcc_s = 1e15 * qa_capcc_s / (step_high - step_low)
let cb_capcc_s = 1e15 * qb_capcc_s / (step_high - step_low)
let ca_capcc_m = 1e15 * qa_capcc_m / (step_high - step_low)
let cb_capcc_m = 1e15 * qb_capcc_m / (step_high - step_low)
let ca_capcc_l = 1e15 * qa_capcc_l / (step_high - step_low)
let cb_capcc_l = 1e15 * qb_capcc_l / (step_high - step_low)
let mismatch_capcc_s = 100 * abs(ca_capcc_s / cb_capcc_s - 1)
let mismatch_capcc_m = 100 * abs(ca_capcc_m / cb_capcc_m - 1)
let mismatch_capcc_l = 100 * abs(ca_capcc_l / cb_capcc_l - 1)
print ca_capcc_s
print cb_capcc_s
print ca_capcc_m
print cb_capcc_m
print ca_capcc_l
print cb_capcc_l
print mismatch_capcc_s
print mismatch_capcc_m
print mismatch_capcc_l
compose mismatches values mismatch_capcc_s mismatch_capcc_m mismatch_capcc_l
let mismatch_pct = vecmax(mismatches)
print mismatch_pct

quit
.endc

.end
