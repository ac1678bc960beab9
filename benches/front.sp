front end of the pulse generator into both driver legs
.param vdd=1.8

vsupply vdd 0 {vdd}
vbias vb 0 1.2
vfire fire 0 {vdd}

* clock held low through the operating point, so the first pulse follows an idle of any length
vclk clk 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
xdut clk fire vb yp yn vdd 0 uwb_front

* each Y node drives both legs as the driver connects them, leg A on and leg B off
ibias vdd ibias 100u
xload yp yn vdd 0 0 vdd ibias outp outn 0 uwb_driver
rloadp outp vdd 100
rloadn outn vdd 100

.tran 1p 17.2n 0 5p

.control
set num_threads=1
run

let diff = v(yp) - v(yn)
let isupply = -i(vsupply)
let clk = v(clk)
let vdd = v(vdd)
let xp = v(xdut.xp)
let xn = v(xdut.xn)
let yp = v(yp)
let yn = v(yn)
let vb = v(vb)
let impn = v(xdut.impn)
set wr_singlescale
set wr_vecnames
wrdata front.dat diff clk vdd isupply xp xn yp yn vb impn

quit
.endc

.end
