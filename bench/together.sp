Level-shifter bank: VDDL and VDDH ramping together from 0 V with PD low, then the wake

.include ../spice/ls_bank.spice

* SUPPLIES
* Both supplies rise together over tr. The clock starts once they are up.
.param tr=10u
vvddl vddl 0 pwl(0 0 {tr} {vdd})
vvddh vddh 0 pwl(0 0 {tr} {vddh})
vvssl vssl 0 0
vvssh vssh 0 0

* CONTROL
vpd pd 0 0
vclk source_clk 0 pulse(0 {vdd} {tr + 25n} 200p 200p 24.8n 50n)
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

* One file a ramp. measure.tcl reads VALID, REL and the outputs while VDDL is below 0.9 V.
.control
set wr_singlescale
set wr_vecnames
set vectors = ( v(vddl) v(xbank.valid) v(xbank.rel) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) )
save $vectors
tran 2n 12u
wrdata together_10u.txt $vectors

alterparam tr=1m
reset
tran 1u 1m
wrdata together_1m.txt $vectors
.endc
.end
