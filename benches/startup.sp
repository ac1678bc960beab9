startup of the bias block with the supply ramped from 0 to vdd in 1 us
.param vdd=1.8 ramp=1u

vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vsense vdd vddbias 0
xdut ibias_sense vbp vbn vb vddbias 0 uwb_bias

* ibias into both tail reference diodes of the real driver, tails off, gates held at 1.2 V
vsense_ibias ibias_sense ibias 0
vgates gates 0 1.2
xdriver gates gates 0 0 vdd vdd ibias vdd vdd 0 uwb_driver

* starving devices of dly_m cells (xns 2 um, xps 5.6 um, l = 0.5). with A high only the n path
* conducts and with A low only the p path. one pair has its outputs at mid supply, the other at
* the gate voltage, where each device sees the drain voltage of the bias diode it copies
vmid mid 0 0.9
vsense_n mid outn 0
xloadn vdd outn vbp vbn vdd 0 dly_m
vsense_p mid outp 0
xloadp 0 outp vbp vbn vdd 0 dly_m
bdiode_n diode_n 0 v = v(vbn)
vsense_dn diode_n doutn 0
xdioden vdd doutn vbp vbn vdd 0 dly_m
bdiode_p diode_p 0 v = v(vbp)
vsense_dp diode_p doutp 0
xdiodep 0 doutp vbp vbn vdd 0 dly_m

* replica of the ptat resistor, both groups in series as in the block. bias_res is taken from the
* block's schematic netlist, so an extracted run needs the cell listed on its own
vforce force 0 0.1
xreplica force rmid rmid 0 0 bias_res

.tran 1n 3u 0 2n

.control
set num_threads=1
run

* settled values 2 us after the ramp
meas tran ibias_now find i(vsense_ibias) at=3u
meas tran idd_now find i(vsense) at=3u
meas tran isink_n find i(vsense_n) at=3u
meas tran isource_p find i(vsense_p) at=3u
meas tran isink_dn find i(vsense_dn) at=3u
meas tran isource_dp find i(vsense_dp) at=3u
meas tran vres find v(xdut.rtop) at=3u
meas tran vlow find v(xdut.emit8) at=3u
meas tran vemit1 find v(xdut.emit1) at=3u
meas tran vb_v find v(vb) at=3u
meas tran vibias_v find v(ibias) at=3u
meas tran vbn_v find v(vbn) at=3u
meas tran vbp_v find v(vbp) at=3u
meas tran vtail_v find v(xdut.tail) at=3u
meas tran vpbias_v find v(xdut.pbias) at=3u
meas tran voload_v find v(xdut.oload) at=3u
meas tran vbase_v find v(xdut.base) at=3u
let rptat = 0.1 / -i(vforce)[0]

let ibias_ua = 1e6 * ibias_now
let idd_ua = 1e6 * idd_now
let iref_ua = 1e6 * (vres - vlow) / rptat
let emit_diff_mv = 1000 * (vemit1 - vres)
let vbn_density = 1e6 * isink_dn / 2
let vbp_density = -1e6 * isource_dp / 2
let vbn_density_mid = 1e6 * isink_n / 2
let vbp_density_mid = -1e6 * isource_p / 2
print ibias_ua iref_ua idd_ua emit_diff_mv vb_v
print vbn_density vbp_density vbn_density_mid vbp_density_mid
print vibias_v vbn_v vbp_v vtail_v vbase_v

* headroom of the error amplifier: its tail, and the drain-source voltage of each pair device
let amp_tail_vds_v = vtail_v
let pair_vds = vector(2)
let pair_vds[0] = vpbias_v - vtail_v
let pair_vds[1] = voload_v - vtail_v
let amp_pair_vds_v = vecmin(pair_vds)
print amp_tail_vds_v amp_pair_vds_v

quit
.endc

.end
