pnparr dVBE of unit 1 against the N-unit group of the three PNP arrays
.param iemitter=1u

* base and collector at ground. unit 1 and the group take the same emitter current, so
* each group unit carries 1/N of it. 1 uA keeps unit 1 far below the high-injection knee
* (ikf = 0.39 mA) with microvolts across its emitter resistance, and keeps the group units
* above the currents where base recombination (ne = 1.64) bends their VBE.

* simulation temperature in degrees C, as a node voltage
btemperature temperature 0 v=temper

* pnparr_s, 1 : 2
xpnparr_s e1_pnparr_s en_pnparr_s 0 0 pnparr_s
ie1_pnparr_s 0 e1_pnparr_s {iemitter}
ien_pnparr_s 0 en_pnparr_s {iemitter}

* pnparr_m, 1 : 8
xpnparr_m e1_pnparr_m en_pnparr_m 0 0 pnparr_m
ie1_pnparr_m 0 e1_pnparr_m {iemitter}
ien_pnparr_m 0 en_pnparr_m {iemitter}

* pnparr_l, 1 : 14
xpnparr_l e1_pnparr_l en_pnparr_l 0 0 pnparr_l
ie1_pnparr_l 0 e1_pnparr_l {iemitter}
ien_pnparr_l 0 en_pnparr_l {iemitter}

.op

.control
set num_threads=1
run

* kT/q in volts
let vt = 8.617333262e-5 * (v(temperature) + 273.15)

* dVBE per array in mV
let dvbe_mv_pnparr_s = 1000 * (v(e1_pnparr_s) - v(en_pnparr_s))
let dvbe_mv_pnparr_m = 1000 * (v(e1_pnparr_m) - v(en_pnparr_m))
let dvbe_mv_pnparr_l = 1000 * (v(e1_pnparr_l) - v(en_pnparr_l))

* error against kT/q ln N in percent
let dvbe_error_pct_pnparr_s = 100 * abs(dvbe_mv_pnparr_s / (1000 * vt * ln(2)) - 1)
let dvbe_error_pct_pnparr_m = 100 * abs(dvbe_mv_pnparr_m / (1000 * vt * ln(8)) - 1)
let dvbe_error_pct_pnparr_l = 100 * abs(dvbe_mv_pnparr_l / (1000 * vt * ln(14)) - 1)
print dvbe_mv_pnparr_s
print dvbe_mv_pnparr_m
print dvbe_mv_pnparr_l
print dvbe_error_pct_pnparr_s
print dvbe_error_pct_pnparr_m
print dvbe_error_pct_pnparr_l

compose errors values dvbe_error_pct_pnparr_s dvbe_error_pct_pnparr_m dvbe_error_pct_pnparr_l
let dvbe_error_pct = vecmax(errors)
print dvbe_error_pct

quit
.endc

.end
