Level-shifter bank: power-down entry with outputs high, and an input edge at the same instant

.include ../spice/ls_bank.spice

* SUPPLIES
vvddl vddl 0 {vdd}
vvddh vddh 0 {vddh}
vvssl vssl 0 0
vvssh vssh 0 0

* CONTROL
* PD is released at 100 ns and the wake ends near 1 us. PD rises again at 1.25 us, on the same
* instant as IN1's rising edge, while the other seven outputs are high.
vpd source_pd 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 1.25u 0 1.2502u {vdd})
vclk source_clk 0 pulse(0 {vdd} 25n 200p 200p 24.8n 50n)
rpd source_pd pd 1k
rclk source_clk clk 1k

* ADDRESS INPUTS
vhigh source_high 0 pwl(0 0 1.1u 0 1.1002u {vdd})
vlate source_late 0 pwl(0 0 1.25u 0 1.2502u {vdd})
rin0 source_high in0 1k
rin1 source_late in1 1k
rin2 source_high in2 1k
rin3 source_high in3 1k
rin4 source_high in4 1k
rin5 source_high in5 1k
rin6 source_high in6 1k
rin7 source_high in7 1k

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
save v(pd) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
tran 0.1n 1.3u 1.2u
set wr_singlescale
set wr_vecnames
wrdata pdentry.txt v(pd) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
.endc
.end
