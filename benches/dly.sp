dly stage delay of the three delay-stage cells at the bias current of the launch delay
.param vdd=1.8

vsupply vdd 0 {vdd}
vstimulus in 0 pwl(0 0 200p 0 250p {vdd} 6200p {vdd} 6250p 0)

* bias chain
* 50 uA into the diode of mirror_s sets vbn, and its 1:1 copy through the diode of mirror_m sets vbp.
* the copy reads about 47 uA at tt, because its drain sits at vbp (0.43 V) and not at vbn (0.86 V).
* both references are 4 um wide at l = 0.5 um, like the starving devices, so at tt each starving
* device carries its width / 4 um times the current of its reference:
*   dly_s  xns 1 um  12.5 uA  xps 2.8 um   33 uA
*   dly_m  xns 2 um    25 uA  xps 5.6 um   66 uA
*   dly_l  xns 4 um    50 uA  xps 11.2 um 132 uA
* the 1:4 output of mirror_m is tied to vdd, where it carries no current.
ibias vdd ref_n 50u
vsense_n ref_n vbn 0
xbias_n vbn copy_n 0 mirror_s
vsense_p vbp copy_n 0
xbias_p vbp vdd vdd mirror_m

* chains
* each size has its own chain of a driver and four stages. stage 2 is measured, driven by stage 1
* and loaded by stage 3, which stage 4 loads in turn.
xdrive_dly_s in n1_dly_s vbp vbn vdd 0 dly_s
xstage1_dly_s n1_dly_s n2_dly_s vbp vbn vdd 0 dly_s
xstage2_dly_s n2_dly_s n3_dly_s vbp vbn vdd 0 dly_s
xstage3_dly_s n3_dly_s n4_dly_s vbp vbn vdd 0 dly_s
xstage4_dly_s n4_dly_s n5_dly_s vbp vbn vdd 0 dly_s

xdrive_dly_m in n1_dly_m vbp vbn vdd 0 dly_m
xstage1_dly_m n1_dly_m n2_dly_m vbp vbn vdd 0 dly_m
xstage2_dly_m n2_dly_m n3_dly_m vbp vbn vdd 0 dly_m
xstage3_dly_m n3_dly_m n4_dly_m vbp vbn vdd 0 dly_m
xstage4_dly_m n4_dly_m n5_dly_m vbp vbn vdd 0 dly_m

xdrive_dly_l in n1_dly_l vbp vbn vdd 0 dly_l
xstage1_dly_l n1_dly_l n2_dly_l vbp vbn vdd 0 dly_l
xstage2_dly_l n2_dly_l n3_dly_l vbp vbn vdd 0 dly_l
xstage3_dly_l n3_dly_l n4_dly_l vbp vbn vdd 0 dly_l
xstage4_dly_l n4_dly_l n5_dly_l vbp vbn vdd 0 dly_l

.tran 1p 10n 0 2p

.control
set num_threads=1
run

* bias currents at the operating point
let ibias_ua = 1e6 * i(vsense_n)[0]
let ibias_p_ua = 1e6 * i(vsense_p)[0]
print ibias_ua
print ibias_p_ua

* delays of stage 2 at half the supply
let half = v(vdd)[0] / 2
meas tran tphl_dly_s trig v(n2_dly_s) val=$&half rise=1 targ v(n3_dly_s) val=$&half fall=1
meas tran tplh_dly_s trig v(n2_dly_s) val=$&half fall=1 targ v(n3_dly_s) val=$&half rise=1
meas tran tphl_dly_m trig v(n2_dly_m) val=$&half rise=1 targ v(n3_dly_m) val=$&half fall=1
meas tran tplh_dly_m trig v(n2_dly_m) val=$&half fall=1 targ v(n3_dly_m) val=$&half rise=1
meas tran tphl_dly_l trig v(n2_dly_l) val=$&half rise=1 targ v(n3_dly_l) val=$&half fall=1
meas tran tplh_dly_l trig v(n2_dly_l) val=$&half fall=1 targ v(n3_dly_l) val=$&half rise=1

* stage delays in ps
let dly_s_tphl_ps = 1e12 * tphl_dly_s
let dly_s_tplh_ps = 1e12 * tplh_dly_s
let dly_s_stage_ps = (dly_s_tphl_ps + dly_s_tplh_ps) / 2
let dly_m_tphl_ps = 1e12 * tphl_dly_m
let dly_m_tplh_ps = 1e12 * tplh_dly_m
let dly_m_stage_ps = (dly_m_tphl_ps + dly_m_tplh_ps) / 2
let dly_l_tphl_ps = 1e12 * tphl_dly_l
let dly_l_tplh_ps = 1e12 * tplh_dly_l
let dly_l_stage_ps = (dly_l_tphl_ps + dly_l_tplh_ps) / 2
print dly_s_tphl_ps dly_s_tplh_ps dly_s_stage_ps
print dly_m_tphl_ps dly_m_tplh_ps dly_m_stage_ps
print dly_l_tphl_ps dly_l_tplh_ps dly_l_stage_ps

* in batch mode ngspice would otherwise run the transient a second time
quit
.endc

.end
