Level-shifter bank: wake, then 100 cycles of a 50 MHz address pattern

.include ../spice/ls_bank.spice
.include pattern.inc

* SUPPLIES
vvddl vddl 0 {vdd}
vvddh vddh 0 {vddh}
vvssl vssl 0 0
vvssh vssh 0 0

* CONTROL
* PD is released at 100 ns. The 20 MHz clock runs through the whole pattern, as it does on the
* chip, so the sequencer switches beside the channels.
vpd source_pd 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
vclk source_clk 0 pulse(0 {vdd} 25n 200p 200p 24.8n 50n)
rpd source_pd pd 1k
rclk source_clk clk 1k

* ADDRESS INPUTS
* measure.tcl strobes every output 18 ns into each cycle from 1.2 us (signoff/levelshift.toml).
rin0 source_in0 in0 1k
rin1 source_in1 in1 1k
rin2 source_in2 in2 1k
rin3 source_in3 in3 1k
rin4 source_in4 in4 1k
rin5 source_in5 in5 1k
rin6 source_in6 in6 1k
rin7 source_in7 in7 1k

xbank in0 in1 in2 in3 in4 in5 in6 in7 pd clk
+ out0 out1 out2 out3 out4 out5 out6 out7 vddl vssl vddh vssh ls_bank

* LOADS
cout0 out0 vssh 100f
cout1 out1 vssh 100f
cout2 out2 vssh 100f
cout3 out3 vssh 100f
cout4 out4 vssh 100f
cout5 out5 vssh 100f
cout6 out6 vssh 100f
cout7 out7 vssh 100f

.control
save v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7)
+ v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
tran 0.2n 3.2u
set wr_singlescale
set wr_vecnames
wrdata bank.txt v(in0) v(out0) v(in1) v(out1) v(in2) v(out2) v(in3) v(out3)
+ v(in4) v(out4) v(in5) v(out5) v(in6) v(out6) v(in7) v(out7)
.endc
.end
