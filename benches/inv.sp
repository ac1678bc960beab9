inv FO4 delay skew of the inverter and gate-stage cells
.param vdd=1.8

vsupply vdd 0 {vdd}
vstimulus in 0 pwl(0 0 200p 0 250p {vdd} 2200p {vdd} 2250p 0)

* each device under test is driven by a copy of its own cell and loaded by four more.
* on nand2 and nand3 input A switches, the top of the N stack, with the other inputs at vdd.
* inv_sg has AP and AN tied to one input in every copy.

xdrive_inv_s in a_inv_s vdd 0 inv_s
xdut_inv_s a_inv_s y_inv_s vdd 0 inv_s
xload1_inv_s y_inv_s z1_inv_s vdd 0 inv_s
xload2_inv_s y_inv_s z2_inv_s vdd 0 inv_s
xload3_inv_s y_inv_s z3_inv_s vdd 0 inv_s
xload4_inv_s y_inv_s z4_inv_s vdd 0 inv_s

xdrive_inv_m in a_inv_m vdd 0 inv_m
xdut_inv_m a_inv_m y_inv_m vdd 0 inv_m
xload1_inv_m y_inv_m z1_inv_m vdd 0 inv_m
xload2_inv_m y_inv_m z2_inv_m vdd 0 inv_m
xload3_inv_m y_inv_m z3_inv_m vdd 0 inv_m
xload4_inv_m y_inv_m z4_inv_m vdd 0 inv_m

xdrive_inv_l in a_inv_l vdd 0 inv_l
xdut_inv_l a_inv_l y_inv_l vdd 0 inv_l
xload1_inv_l y_inv_l z1_inv_l vdd 0 inv_l
xload2_inv_l y_inv_l z2_inv_l vdd 0 inv_l
xload3_inv_l y_inv_l z3_inv_l vdd 0 inv_l
xload4_inv_l y_inv_l z4_inv_l vdd 0 inv_l

xdrive_inv_sg in in a_inv_sg vdd 0 inv_sg
xdut_inv_sg a_inv_sg a_inv_sg y_inv_sg vdd 0 inv_sg
xload1_inv_sg y_inv_sg y_inv_sg z1_inv_sg vdd 0 inv_sg
xload2_inv_sg y_inv_sg y_inv_sg z2_inv_sg vdd 0 inv_sg
xload3_inv_sg y_inv_sg y_inv_sg z3_inv_sg vdd 0 inv_sg
xload4_inv_sg y_inv_sg y_inv_sg z4_inv_sg vdd 0 inv_sg

xdrive_nand2_s in vdd a_nand2_s vdd 0 nand2_s
xdut_nand2_s a_nand2_s vdd y_nand2_s vdd 0 nand2_s
xload1_nand2_s y_nand2_s vdd z1_nand2_s vdd 0 nand2_s
xload2_nand2_s y_nand2_s vdd z2_nand2_s vdd 0 nand2_s
xload3_nand2_s y_nand2_s vdd z3_nand2_s vdd 0 nand2_s
xload4_nand2_s y_nand2_s vdd z4_nand2_s vdd 0 nand2_s

xdrive_nand2_m in vdd a_nand2_m vdd 0 nand2_m
xdut_nand2_m a_nand2_m vdd y_nand2_m vdd 0 nand2_m
xload1_nand2_m y_nand2_m vdd z1_nand2_m vdd 0 nand2_m
xload2_nand2_m y_nand2_m vdd z2_nand2_m vdd 0 nand2_m
xload3_nand2_m y_nand2_m vdd z3_nand2_m vdd 0 nand2_m
xload4_nand2_m y_nand2_m vdd z4_nand2_m vdd 0 nand2_m

xdrive_nand2_l in vdd a_nand2_l vdd 0 nand2_l
xdut_nand2_l a_nand2_l vdd y_nand2_l vdd 0 nand2_l
xload1_nand2_l y_nand2_l vdd z1_nand2_l vdd 0 nand2_l
xload2_nand2_l y_nand2_l vdd z2_nand2_l vdd 0 nand2_l
xload3_nand2_l y_nand2_l vdd z3_nand2_l vdd 0 nand2_l
xload4_nand2_l y_nand2_l vdd z4_nand2_l vdd 0 nand2_l

xdrive_nand3_s in vdd vdd a_nand3_s vdd 0 nand3_s
xdut_nand3_s a_nand3_s vdd vdd y_nand3_s vdd 0 nand3_s
xload1_nand3_s y_nand3_s vdd vdd z1_nand3_s vdd 0 nand3_s
xload2_nand3_s y_nand3_s vdd vdd z2_nand3_s vdd 0 nand3_s
xload3_nand3_s y_nand3_s vdd vdd z3_nand3_s vdd 0 nand3_s
xload4_nand3_s y_nand3_s vdd vdd z4_nand3_s vdd 0 nand3_s

xdrive_nand3_m in vdd vdd a_nand3_m vdd 0 nand3_m
xdut_nand3_m a_nand3_m vdd vdd y_nand3_m vdd 0 nand3_m
xload1_nand3_m y_nand3_m vdd vdd z1_nand3_m vdd 0 nand3_m
xload2_nand3_m y_nand3_m vdd vdd z2_nand3_m vdd 0 nand3_m
xload3_nand3_m y_nand3_m vdd vdd z3_nand3_m vdd 0 nand3_m
xload4_nand3_m y_nand3_m vdd vdd z4_nand3_m vdd 0 nand3_m

xdrive_nand3_l in vdd vdd a_nand3_l vdd 0 nand3_l
xdut_nand3_l a_nand3_l vdd vdd y_nand3_l vdd 0 nand3_l
xload1_nand3_l y_nand3_l vdd vdd z1_nand3_l vdd 0 nand3_l
xload2_nand3_l y_nand3_l vdd vdd z2_nand3_l vdd 0 nand3_l
xload3_nand3_l y_nand3_l vdd vdd z3_nand3_l vdd 0 nand3_l
xload4_nand3_l y_nand3_l vdd vdd z4_nand3_l vdd 0 nand3_l

.tran 1p 4.4n 0 2p

* the measures run in the control section, since only there does ngspice keep their results as vectors.
* a measure that finds no crossing leaves no vector, so the lets that use it fail and no skew is printed.
.control
set num_threads=1
run

* delays at half the supply
let half = v(vdd)[0] / 2
meas tran tplh_inv_s trig v(a_inv_s) val=$&half fall=1 targ v(y_inv_s) val=$&half rise=1
meas tran tphl_inv_s trig v(a_inv_s) val=$&half rise=1 targ v(y_inv_s) val=$&half fall=1
meas tran tplh_inv_m trig v(a_inv_m) val=$&half fall=1 targ v(y_inv_m) val=$&half rise=1
meas tran tphl_inv_m trig v(a_inv_m) val=$&half rise=1 targ v(y_inv_m) val=$&half fall=1
meas tran tplh_inv_l trig v(a_inv_l) val=$&half fall=1 targ v(y_inv_l) val=$&half rise=1
meas tran tphl_inv_l trig v(a_inv_l) val=$&half rise=1 targ v(y_inv_l) val=$&half fall=1
meas tran tplh_inv_sg trig v(a_inv_sg) val=$&half fall=1 targ v(y_inv_sg) val=$&half rise=1
meas tran tphl_inv_sg trig v(a_inv_sg) val=$&half rise=1 targ v(y_inv_sg) val=$&half fall=1
meas tran tplh_nand2_s trig v(a_nand2_s) val=$&half fall=1 targ v(y_nand2_s) val=$&half rise=1
meas tran tphl_nand2_s trig v(a_nand2_s) val=$&half rise=1 targ v(y_nand2_s) val=$&half fall=1
meas tran tplh_nand2_m trig v(a_nand2_m) val=$&half fall=1 targ v(y_nand2_m) val=$&half rise=1
meas tran tphl_nand2_m trig v(a_nand2_m) val=$&half rise=1 targ v(y_nand2_m) val=$&half fall=1
meas tran tplh_nand2_l trig v(a_nand2_l) val=$&half fall=1 targ v(y_nand2_l) val=$&half rise=1
meas tran tphl_nand2_l trig v(a_nand2_l) val=$&half rise=1 targ v(y_nand2_l) val=$&half fall=1
meas tran tplh_nand3_s trig v(a_nand3_s) val=$&half fall=1 targ v(y_nand3_s) val=$&half rise=1
meas tran tphl_nand3_s trig v(a_nand3_s) val=$&half rise=1 targ v(y_nand3_s) val=$&half fall=1
meas tran tplh_nand3_m trig v(a_nand3_m) val=$&half fall=1 targ v(y_nand3_m) val=$&half rise=1
meas tran tphl_nand3_m trig v(a_nand3_m) val=$&half rise=1 targ v(y_nand3_m) val=$&half fall=1
meas tran tplh_nand3_l trig v(a_nand3_l) val=$&half fall=1 targ v(y_nand3_l) val=$&half rise=1
meas tran tphl_nand3_l trig v(a_nand3_l) val=$&half rise=1 targ v(y_nand3_l) val=$&half fall=1

* skew per cell in percent of the mean delay
let skew_inv_s = 200 * abs(tplh_inv_s - tphl_inv_s) / (tplh_inv_s + tphl_inv_s)
let skew_inv_m = 200 * abs(tplh_inv_m - tphl_inv_m) / (tplh_inv_m + tphl_inv_m)
let skew_inv_l = 200 * abs(tplh_inv_l - tphl_inv_l) / (tplh_inv_l + tphl_inv_l)
let skew_inv_sg = 200 * abs(tplh_inv_sg - tphl_inv_sg) / (tplh_inv_sg + tphl_inv_sg)
let skew_nand2_s = 200 * abs(tplh_nand2_s - tphl_nand2_s) / (tplh_nand2_s + tphl_nand2_s)
let skew_nand2_m = 200 * abs(tplh_nand2_m - tphl_nand2_m) / (tplh_nand2_m + tphl_nand2_m)
let skew_nand2_l = 200 * abs(tplh_nand2_l - tphl_nand2_l) / (tplh_nand2_l + tphl_nand2_l)
let skew_nand3_s = 200 * abs(tplh_nand3_s - tphl_nand3_s) / (tplh_nand3_s + tphl_nand3_s)
let skew_nand3_m = 200 * abs(tplh_nand3_m - tphl_nand3_m) / (tplh_nand3_m + tphl_nand3_m)
let skew_nand3_l = 200 * abs(tplh_nand3_l - tphl_nand3_l) / (tplh_nand3_l + tphl_nand3_l)
compose skews values skew_inv_s skew_inv_m skew_inv_l skew_inv_sg skew_nand2_s skew_nand2_m skew_nand2_l skew_nand3_s skew_nand3_m skew_nand3_l
let skew_pct = vecmax(skews)
print skew_pct

* in batch mode ngspice would otherwise run the transient a second time
quit
.endc

.end
