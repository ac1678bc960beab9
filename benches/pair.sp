pair systematic input offset of the four differential pair cells
.param vdd=1.8

vsupply vdd 0 {vdd}

* inputs shared by every pair (differential input v(ina) - v(inb))
vcommon inb 0 1.1
vdiff ina inb 0

* each n tail sets 10 uA per um of width in the pair devices, about 0.2 V of overdrive at tt.
* each load drops 0.7 V at balance at every corner, so the drains sit at the input common mode
* and the gain around balance is about 5 to 7.

* pair_s, 8 + 8 um
xpair_s ina inb da_pair_s db_pair_s s_pair_s 0 pair_s
itail_pair_s s_pair_s 0 160u
rloada_pair_s vdd da_pair_s 8.75k
rloadb_pair_s vdd db_pair_s 8.75k

* pair_m, 16 + 16 um
xpair_m ina inb da_pair_m db_pair_m s_pair_m 0 pair_m
itail_pair_m s_pair_m 0 320u
rloada_pair_m vdd da_pair_m 4.375k
rloadb_pair_m vdd db_pair_m 4.375k

* pair_l, 32 + 32 um
xpair_l ina inb da_pair_l db_pair_l s_pair_l 0 pair_l
itail_pair_l s_pair_l 0 640u
rloada_pair_l vdd da_pair_l 2.1875k
rloadb_pair_l vdd db_pair_l 2.1875k

* the p pair sees the same differential input through two equal level shifts, at a common mode
* of 0.3 V, which keeps its source below vdd at ss_cold. its tail from vdd sets 2 uA per um of
* width, about 0.2 V of overdrive at tt, and each load to ground takes 0.7 V at balance.

* pair_p, 16 + 16 um of pfet at l = 1
vshifta_pair_p ina ina_pair_p 0.8
vshiftb_pair_p inb inb_pair_p 0.8
xpair_p ina_pair_p inb_pair_p da_pair_p db_pair_p s_pair_p vdd pair_p
itail_pair_p vdd s_pair_p 64u
rloada_pair_p da_pair_p 0 21.875k
rloadb_pair_p db_pair_p 0 21.875k

* the sweep reaches ten times the limit in 10 uV steps. a larger offset leaves its measure empty.
.dc vdiff -10m 10m 10u

.control
set num_threads=1
run

* differential input at balance
meas dc vos_pair_s when v(da_pair_s)=v(db_pair_s)
meas dc vos_pair_m when v(da_pair_m)=v(db_pair_m)
meas dc vos_pair_l when v(da_pair_l)=v(db_pair_l)
meas dc vos_pair_p when v(da_pair_p)=v(db_pair_p)

* offset per pair in mV
let offset_pair_s = 1000 * abs(vos_pair_s)
let offset_pair_m = 1000 * abs(vos_pair_m)
let offset_pair_l = 1000 * abs(vos_pair_l)
let offset_pair_p = 1000 * abs(vos_pair_p)
compose offsets values offset_pair_s offset_pair_m offset_pair_l offset_pair_p
let offset_mv = vecmax(offsets)
print offset_mv

quit
.endc

.end
