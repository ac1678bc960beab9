supply energy of a pulsed resistor load in the pulse bench format
vsupply vdd 0 dc 1.8
vclk clk 0 pulse(0 1.8 1n 50p 50p 1.95n 4n)
vdata data 0 pulse(0 1.8 3n 50p 50p 3.95n 8n)
vload load 0 pulse(1.8 0 1.5n 50p 50p 1n 4n)
rload vdd load 200
.control
set num_threads=1
run
let diff = v(load) - v(vdd)
let isupply = -i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata pulse.dat diff clk data isupply vdd
quit
.endc
.tran 1p 34n 0 5p
.end
