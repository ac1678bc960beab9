energy split of the bpsk pattern: a supply for each block and sensed enable inputs
.param vdd=1.8

vctrl vddctrl 0 {vdd}
vfront vddfront 0 {vdd}
vbias vddbias 0 {vdd}
vload vddload 0 {vdd}
vmode mode 0 {vdd}

* clock at 250 MHz, rising edges at 1 ns + 4 ns k, low through the operating point
vclk clk 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)

* data moves at the falling edge of the clock; 4 settling bits 1010, then 16 judged bits
* 1001110100011010
vdata data 0 pwl(0 {vdd} 3n {vdd} 3.05n 0 7n 0 7.05n {vdd} 11n {vdd} 11.05n 0 15n 0 15.05n {vdd}
+ 19n {vdd} 19.05n 0 27n 0 27.05n {vdd} 39n {vdd} 39.05n 0 43n 0 43.05n {vdd} 47n {vdd} 47.05n 0
+ 59n 0 59.05n {vdd} 67n {vdd} 67.05n 0 71n 0 71.05n {vdd} 75n {vdd} 75.05n 0)


* the blocks of uwb_tx wired as in the top, with the four enable inputs of the driver sensed
xctrl clk data mode vbp vbn clkd fire win enac enbc enanc enbnc vddctrl 0 uwb_ctrl
vsensea enac en_a 0
vsenseb enbc en_b 0
vsensean enanc en_an 0
vsensebn enbnc en_bn 0
xfront clkd fire vb yp yn vddfront 0 uwb_front
xdriver yp yn en_a en_b en_an en_bn ibias outp outn 0 uwb_driver
xbias ibias vbp vbn vb vddbias 0 uwb_bias
rloadp outp vddload 100
rloadn outn vddload 100

.tran 5p 81.2n 0 5p

.control
set num_threads=1
run

let diff = v(outp) - v(outn)
let clk = v(clk)
let data = v(data)
let ictrl = -i(vctrl)
let ifront = -i(vfront)
let iref = -i(vbias)
let iload = -i(vload)
let isupply = ictrl + ifront + iref + iload
let vdd = v(vddctrl)
let win = v(win)

* a driver input draws from VDD only while its current flows into it
let ien = (i(vsensea) + abs(i(vsensea))) / 2 + (i(vsenseb) + abs(i(vsenseb))) / 2
let ien = ien + (i(vsensean) + abs(i(vsensean))) / 2 + (i(vsensebn) + abs(i(vsensebn))) / 2
set wr_singlescale
set wr_vecnames
wrdata pulse.dat diff clk data isupply vdd win ien ictrl ifront iref iload

quit
.endc

.end
