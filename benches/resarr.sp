resarr group resistance mismatch of the three resistor array cells

* each array is placed twice. one copy has 0.1 V across group A and the other
* across group B, with every other terminal and the body at 0 V, so both groups
* see the same bias and the same voltage coefficient.

* resarr_s, two series units of 2 um per group
vfa_resarr_s fa_resarr_s 0 0.1
xa_resarr_s fa_resarr_s 0 0 0 0 resarr_s
vfb_resarr_s fb_resarr_s 0 0.1
xb_resarr_s 0 0 fb_resarr_s 0 0 resarr_s

* resarr_m, four series units of 4 um per group
vfa_resarr_m fa_resarr_m 0 0.1
xa_resarr_m fa_resarr_m 0 0 0 0 resarr_m
vfb_resarr_m fb_resarr_m 0 0.1
xb_resarr_m 0 0 fb_resarr_m 0 0 resarr_m

* resarr_l, eight parallel units of 1 um per group
vfa_resarr_l fa_resarr_l 0 0.1
xa_resarr_l fa_resarr_l 0 0 0 0 resarr_l
vfb_resarr_l fb_resarr_l 0 0.1
xb_resarr_l 0 0 fb_resarr_l 0 0 resarr_l

.op

.control
set num_threads=1
run

* group resistances, with the source currents turned positive
let ra_resarr_s = v(fa_resarr_s) / -i(vfa_resarr_s)
let rb_resarr_s = v(fb_resarr_s) / -i(vfb_resarr_s)
let ra_resarr_m = v(fa_resarr_m) / -i(vfa_resarr_m)
let rb_resarr_m = v(fb_resarr_m) / -i(vfb_resarr_m)
let ra_resarr_l = v(fa_resarr_l) / -i(vfa_resarr_l)
let rb_resarr_l = v(fb_resarr_l) / -i(vfb_resarr_l)

* mismatch per array in percent
let mismatch_resarr_s = 100 * abs(ra_resarr_s / rb_resarr_s - 1)
let mismatch_resarr_m = 100 * abs(ra_resarr_m / rb_resarr_m - 1)
let mismatch_resarr_l = 100 * abs(ra_resarr_l / rb_resarr_l - 1)
print mismatch_resarr_s
print mismatch_resarr_m
print mismatch_resarr_l
compose mismatches values mismatch_resarr_s mismatch_resarr_m mismatch_resarr_l
let mismatch_pct = vecmax(mismatches)
print mismatch_pct

* unit value from the two series units of resarr_s group A
let unit_ohm = ra_resarr_s / 2
print unit_ohm

quit
.endc

.end
