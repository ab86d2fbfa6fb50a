Level-shifter bank: VDDL and VDDH brown-outs with PD low, each followed by the ramp back and the wake

.include ../spice/ls_bank.spice

* SUPPLIES
* One supply falls to 0 V over 0.5 us from 1.5 us, rests there 0.5 us, and ramps back in 10 us,
* VDDL in the first run and VDDH in the second. A share of 1 keeps a supply up.
.param keep_vddl=0 keep_vddh=1
vvddl vddl 0 pwl(0 {vdd} 1.5u {vdd} 2u {keep_vddl * vdd} 2.5u {keep_vddl * vdd} 12.5u {vdd})
vvddh vddh 0 pwl(0 {vddh} 1.5u {vddh} 2u {keep_vddh * vddh} 2.5u {keep_vddh * vddh} 12.5u {vddh})
vvssl vssl 0 0
vvssh vssh 0 0

* CONTROL
* A first wake from PD at 100 ns. PD then stays low and the 20 MHz clock runs on.
vpd source_pd 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
rpd source_pd pd 1k
vclk source_clk 0 pulse(0 {vdd} 25n 200p 200p 24.8n 50n)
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
set wr_singlescale
set wr_vecnames
set vectors = ( v(vddh) v(xbank.valid) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) )
save $vectors
tran 1n 13.5u 0 0.1n
wrdata brownout_vddl.txt $vectors

alterparam keep_vddl=1
alterparam keep_vddh=0
reset
tran 1n 13.5u 0 0.1n
wrdata brownout_vddh.txt $vectors
.endc
.end
