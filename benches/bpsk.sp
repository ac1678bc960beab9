bpsk pattern of the pulse generator into 2 x 100 ohm
.param vdd=1.8

vsupply vdd 0 {vdd}
vmode mode 0 {vdd}

* clock at 250 MHz, rising edges at 1 ns + 4 ns k, low through the operating point
vclk clk 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)

* data moves at the falling edge of the clock; 4 settling bits 1010, then 16 judged bits
* 1001110100011010
vdata data 0 pwl(0 {vdd} 3n {vdd} 3.05n 0 7n 0 7.05n {vdd} 11n {vdd} 11.05n 0 15n 0 15.05n {vdd}
+ 19n {vdd} 19.05n 0 27n 0 27.05n {vdd} 39n {vdd} 39.05n 0 43n 0 43.05n {vdd} 47n {vdd} 47.05n 0
+ 59n 0 59.05n {vdd} 67n {vdd} 67.05n 0 71n 0 71.05n {vdd} 75n {vdd} 75.05n 0)

xdut clk data mode outp outn vdd 0 uwb_tx
rloadp outp vdd 100
rloadn outn vdd 100

.tran 5p 81.2n 0 5p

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
