Level-shifter bank: VDDH current in power-down and at rest, and the core nodes at rest

.include ../spice/ls_bank.spice

* SUPPLIES
vvddl vddl 0 {vdd}
vvddh vddh_supply 0 {vddh}
vsense vddh_supply vddh 0
vvssl vssl 0 0
vvssh vssh 0 0

* CONTROL
* measure.tcl averages the current over 200 to 300 ns, 1.6 to 1.7 us and 1.9 to 2 us
* (signoff/levelshift.toml), and reads the core nodes at the start of the last two.
* Power-down until 300 ns, then a wake on 26 clock cycles. Every input rises at 1.4 us and
* falls at 1.7 us, and each state is read 200 ns after its edge.
vpd source_pd 0 pwl(0 {vdd} 300n {vdd} 300.2n 0)
vclk source_clk 0 pulse(0 {vdd} 25n 200p 200p 24.8n 50n 26)
vin source_in 0 pwl(0 0 1.4u 0 1.4002u {vdd} 1.7u {vdd} 1.7002u 0)
rpd source_pd pd 1k
rclk source_clk clk 1k
rin0 source_in in0 1k
rin1 source_in in1 1k
rin2 source_in in2 1k
rin3 source_in in3 1k
rin4 source_in in4 1k
rin5 source_in in5 1k
rin6 source_in in6 1k
rin7 source_in in7 1k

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

* Gear integration, because the trapezoidal rule rings by microamps on the long idle steps.
.options method=gear

* The core nodes by their names in the extracted channel, which is flat (xcore/qc becomes xcore_qc).
.control
save i(vsense) v(xbank.xch0.y) v(xbank.xch0.xcore_qc) v(xbank.xch0.xcore_qd) v(xbank.xch0.xcore_qe)
tran 0.5n 2u
set wr_singlescale
set wr_vecnames
wrdata idle.txt v(xbank.xch0.y) v(xbank.xch0.xcore_qc) v(xbank.xch0.xcore_qd) v(xbank.xch0.xcore_qe) i(vsense)
.endc
.end
