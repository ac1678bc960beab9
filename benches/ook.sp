ook pattern of the pulse generator into 2 x 100 ohm
.param vdd=1.8

vsupply vdd 0 {vdd}
vmode mode 0 0

* clock at 250 MHz, rising edges at 1 ns + 4 ns k, low through the operating point
vclk clk 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)

* data moves at the falling edge of the clock. the 4 settling bits are 0, so nothing fires until
* the first judged slot, which is a 1 after the idle of the operating point. 24 judged bits with
* 16 ones: 110110111010110110101101
vdata data 0 pwl(0 0 15n 0 15.05n {vdd} 23n {vdd} 23.05n 0 27n 0 27.05n {vdd} 35n {vdd} 35.05n 0
+ 39n 0 39.05n {vdd} 51n {vdd} 51.05n 0 55n 0 55.05n {vdd} 59n {vdd} 59.05n 0 63n 0 63.05n {vdd}
+ 71n {vdd} 71.05n 0 75n 0 75.05n {vdd} 83n {vdd} 83.05n 0 87n 0 87.05n {vdd} 91n {vdd} 91.05n 0
+ 95n 0 95.05n {vdd} 103n {vdd} 103.05n 0 107n 0 107.05n {vdd})

xdut clk data mode outp outn vdd 0 uwb_tx
rloadp outp vdd 100
rloadn outn vdd 100

.tran 5p 113.2n 0 5p

.control
set num_threads=1
run

let diff = v(outp) - v(outn)
let clk = v(clk)
let data = v(data)
let isupply = -i(vsupply)
let vdd = v(vdd)
let win = v(xdut.win)
set wr_singlescale
set wr_vecnames
wrdata pulse.dat diff clk data isupply vdd win

quit
.endc

.end
