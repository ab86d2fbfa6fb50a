Level-shifter bank: the wake, then both supplies sag together, rest, recover and wake again

.include ../spice/ls_bank.spice

* SUPPLIES
* The run starts with both supplies up, as the brown-out bench does. From tsag both fall over
* tramp to vddl_low and vddh_low, rest there for trest and ramp back over tramp.
.param tsag=1.5u tramp=10u trest=20u vddl_low=0.8 vddh_low=2.0
.param trecover={tsag + tramp + trest}
vvddl vddl 0 pwl(0 {vdd} {tsag} {vdd} {tsag + tramp} {vddl_low}
+ {trecover} {vddl_low} {trecover + tramp} {vdd})
vvddh vddh 0 pwl(0 {vddh} {tsag} {vddh} {tsag + tramp} {vddh_low}
+ {trecover} {vddh_low} {trecover + tramp} {vddh})
vvssl vssl 0 0
vvssh vssh 0 0

* SEQUENCER ACTIVITY
* About 1 V while the sequencer synchronises or counts (VALIDL high, REL9 low), else 0 V.
bcounting counting 0 v = 0.25 * (1 + tanh(20 * (v(xbank.validl) - 0.5 * v(vddl))))
+ * (1 - tanh(20 * (v(xbank.rel9) - 0.5 * v(vddl))))

* STEP LIMIT
* The hd flops drop a count edge at a 1 ns step, and one tran can't change its maximum step. A
* 2.3 GHz sine on a capacitor of its own therefore holds the step near 0.1 ns while the sequencer
* counts after tlimit, and the rest of the run takes 1 ns (50 ns in the slow sag). The frequency
* is kept off a multiple of 1 GHz, so that steps of 1 ns don't sample the sine at its zeros.
* Outside the count the 1 ns step can still drop REL9 while VALIDL is high. A 0.1 ns step did not
* (fnsp_hot, first 8 us), so read such a drop in the saved REL9 as the step's and not the design's.
.param fstep=2.3g tlimit={tsag}
bstep step_drive 0 v = (time > {tlimit}) * v(counting) * sin(6.283185 * {fstep} * time)
rstep step_drive step_node 1
cstep step_node 0 1p

* CONTROL
* A wake from PD at 100 ns, then PD stays low. The 20 MHz clock follows VDDL. In the slow sag it
* runs only while the sequencer is active (clock_gated=1), because 40,000 idle cycles would
* dominate the run. The sequencer then holds REL9, the worst case for the outputs.
.param fclk=20meg clock_gated=0
vpd source_pd 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
rpd source_pd pd 1k
bclk source_clk 0 v = v(vddl) * 0.5 * (1 + tanh(80 * sin(6.283185 * {fclk} * time - 1.570796)))
+ * (1 - {clock_gated} + {clock_gated} * min(v(counting), 1))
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

* One file a sag. measure.tcl reads VALID and the outputs from the first fall of VDDL below 0.9 V.
.control
set wr_singlescale
set wr_vecnames
set vectors = ( v(vddl) v(vddh) v(xbank.valid) v(xbank.validl) v(xbank.rel9) v(xbank.rel) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) )
save $vectors
tran 1n 44u
wrdata sag_2v0.txt $vectors

alterparam vddh_low=1.2
reset
tran 1n 44u
wrdata sag_1v2.txt $vectors

alterparam vddh_low=3.0
reset
tran 1n 44u
wrdata sag_3v0.txt $vectors

alterparam vddh_low=2.0
alterparam tramp=1m
alterparam clock_gated=1
alterparam tlimit=0
reset
tran 10n 2.0245m 0 50n
wrdata sag_2v0_1m.txt $vectors
.endc
.end
