Level-shifter bank: VDDL ramp from 0 V in 10 us with PD and inputs high, then PD release

.include ../spice/ls_bank.spice

* SUPPLIES
vvddl vddl 0 pwl(0 0 10u {vdd})
vvddh vddh 0 {vddh}
vvssl vssl 0 0
vvssh vssh 0 0

* CONTROL
* PD and the inputs follow VDDL up. The clock starts once VDDL is up, and PD falls at 10.5 us.
vpd source_pd 0 pwl(0 0 10u {vdd} 10.5u {vdd} 10.5002u 0)
vclk source_clk 0 pulse(0 {vdd} 10.025u 200p 200p 24.8n 50n)
rpd source_pd pd 1k
rclk source_clk clk 1k

* ADDRESS INPUTS
rin0 vddl in0 1k
rin1 vddl in1 1k
rin2 vddl in2 1k
rin3 vddl in3 1k
rin4 vddl in4 1k
rin5 vddl in5 1k
rin6 vddl in6 1k
rin7 vddl in7 1k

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

* A 1 ns step lets the sequencer's flops ring across their sampling window, and the count
* then drops an edge at snfp_cold. ngspice keeps one step limit for a whole run, so the limit
* of 0.1 ns holds from the start.
.control
save v(pd) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
tran 1n 13u 0 0.1n
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(pd) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
.endc
.end
