Level-shifter bank: 300 mV bounce on VDDL and VSSL after the wake

.include ../spice/ls_bank.spice

* SUPPLIES
* Each 30 ns slot from 1.3 us holds one case: VDDL up, VDDL down, VSSL up, VSSL down, both up,
* both down, then the two apart and together. Edges are 0.5 ns and each step lasts 5 ns.
vvddl vddl vddl_bounce {vdd}
vvddl_bounce vddl_bounce 0 pwl(0 0
+ 1300n 0 1300.5n 0.3 1305.5n 0.3 1306n 0
+ 1330n 0 1330.5n -0.3 1335.5n -0.3 1336n 0
+ 1420n 0 1420.5n 0.3 1425.5n 0.3 1426n 0
+ 1450n 0 1450.5n -0.3 1455.5n -0.3 1456n 0
+ 1480n 0 1480.5n 0.3 1485.5n 0.3 1486n 0
+ 1510n 0 1510.5n -0.3 1515.5n -0.3 1516n 0)
vvssl vssl 0 pwl(0 0
+ 1360n 0 1360.5n 0.3 1365.5n 0.3 1366n 0
+ 1390n 0 1390.5n -0.3 1395.5n -0.3 1396n 0
+ 1420n 0 1420.5n 0.3 1425.5n 0.3 1426n 0
+ 1450n 0 1450.5n -0.3 1455.5n -0.3 1456n 0
+ 1480n 0 1480.5n -0.3 1485.5n -0.3 1486n 0
+ 1510n 0 1510.5n 0.3 1515.5n 0.3 1516n 0)
vvddh vddh 0 {vddh}
vvssh vssh 0 0

* CONTROL
* The drivers of PD, CLK and the inputs sit on the bouncing rails, as the row logic does.
vpd source_pd vssl pwl(0 {vdd} 100n {vdd} 100.2n 0)
vclk source_clk vssl pulse(0 {vdd} 25n 200p 200p 24.8n 50n 24)
rpd source_pd pd 1k
rclk source_clk clk 1k

* ADDRESS INPUTS
* measure.tcl reads the outputs from 1.29 us to the end (signoff/levelshift.toml).
* Half the outputs high and half low
rin0 vddl in0 1k
rin1 vddl in1 1k
rin2 vddl in2 1k
rin3 vddl in3 1k
rin4 vssl in4 1k
rin5 vssl in5 1k
rin6 vssl in6 1k
rin7 vssl in7 1k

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
save v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
tran 0.1n 1.55u
set wr_singlescale
set wr_vecnames
wrdata bounce.txt v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
.endc
.end
