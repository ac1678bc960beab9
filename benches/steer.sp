driver legs against an ideal monocycle on the Y nodes, leg A on and leg B off
.param vdd=1.8 vb=1.2 amp=0.07 tcentre=2.2n sigma=66.845p early=0

vsupply vdd 0 {vdd}
vbias vb 0 {vb}

* ptat reference, 100 uA into the driver at tt and 27 C, scaled by the absolute temperature and the poly
* resistance of the corner (4943.1 ohm is the 4 um group of resarr_s at tt and 27 C)
vforce rforce 0 1
xrref rforce 0 0 0 0 resarr_s
bref vdd ibias i = 100u * ((temper + 273.15) / 300.15) * (-i(vforce)) * 4943.1

* monocycle of opposite sign on each Y node, with a differential offset for the steering curve
vdiff offset 0 0
byp yp 0 v = v(vb) + v(offset)/2 - amp*1.6487212707*((time-tcentre)/sigma)*exp(-((time-tcentre)/sigma)^2/2)
byn yn 0 v = v(vb) - v(offset)/2 + amp*1.6487212707*((time-tcentre)/sigma)*exp(-((time-tcentre)/sigma)^2/2)

* enable of leg A 1 ns ahead of the first lobe, or high from the start for the settled figures
venable ena 0 pwl(0 {early*vdd} 1n {early*vdd} 1.05n {vdd})
venablen enan 0 pwl(0 {vdd-early*vdd} 1n {vdd-early*vdd} 1.05n 0)
xdrv yp yn ena 0 enan vdd ibias outp outn 0 uwb_driver

* output currents are sensed at the loads
vsensep sensep outp 0
vsensen sensen outn 0
rloadp vdd sensep 100
rloadn vdd sensen 100

.tran 1p 3.2n 0 1p

.control
set num_threads=1
run

* tail current at the first lobe with the enable 1 ns ahead
let isum = i(vsensep) + i(vsensen)
meas tran itail_lobe find isum at=1.9n
set lobe = "$&itail_lobe"

* settled tail and steering curve
alterparam early = 1
reset
dc vdiff -0.3 0.3 5m
let itail = i(vsensep) + i(vsensen)
let steering = (i(vsensen) - i(vsensep)) / itail
meas dc itail_settled find itail at=0
meas dc vtail_settled find v(xdrv.taila) at=0
meas dc steer_dc_100 find steering at=0.1
meas dc steer_dc_140 find steering at=0.14
meas dc steer_dc_200 find steering at=0.2
meas dc offset_steer60 when steering=0.6 cross=1
let tail_kick_pct = 100 * ($lobe / itail_settled - 1)
let itail_ma = 1000 * itail_settled
let vtail_v = vtail_settled
let offset_steer60_mv = 1000 * offset_steer60
print tail_kick_pct itail_ma vtail_v steer_dc_100 steer_dc_140 steer_dc_200 offset_steer60_mv

* output against the y peak with the tail settled
foreach peak 40 55 70 85 100
  alterparam amp = {$peak * 1e-3}
  reset
  tran 1p 3.2n 0 5p
  let out = v(outp) - v(outn)
  let steer = abs(i(vsensep) - i(vsensen)) / (i(vsensep) + i(vsensen))
  meas tran high max out from=1.7n to=2.8n
  meas tran low min out from=1.7n to=2.8n
  meas tran steer_peak max steer from=1.9n to=2.5n
  let vpp = 1000 * (high - low)
  let vpp_$peak = vpp
  let steer_$peak = steer_peak
  print vpp_$peak steer_$peak
  set keep_$peak = "$&vpp"
end
let vpp_40 = $keep_40
let vpp_55 = $keep_55
let vpp_70 = $keep_70
let vpp_85 = $keep_85
let vpp_100 = $keep_100

* smallest y peak for 360 mV peak-to-peak, between the two peaks that bracket it
let y_floor_mv = 0
if vpp_40 >= 360
  let y_floor_mv = 40
end
if (vpp_40 < 360) & (vpp_55 >= 360) & (y_floor_mv = 0)
  let y_floor_mv = 40 + (360 - vpp_40) / (vpp_55 - vpp_40) * 15
end
if (vpp_55 < 360) & (vpp_70 >= 360) & (y_floor_mv = 0)
  let y_floor_mv = 55 + (360 - vpp_55) / (vpp_70 - vpp_55) * 15
end
if (vpp_70 < 360) & (vpp_85 >= 360) & (y_floor_mv = 0)
  let y_floor_mv = 70 + (360 - vpp_70) / (vpp_85 - vpp_70) * 15
end
if (vpp_85 < 360) & (vpp_100 >= 360) & (y_floor_mv = 0)
  let y_floor_mv = 85 + (360 - vpp_85) / (vpp_100 - vpp_85) * 15
end
* no floor up to 100 mV leaves the figure out
if y_floor_mv > 0
  print y_floor_mv
end

quit
.endc

.end
