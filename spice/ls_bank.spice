* Eight-channel level-shifter bank with its release channel, detector and sequencer

.include ../build/ls_seq/ls_seq.spice

.subckt ls_bank IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 PD CLK
+ OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 VDDL VSSL VDDH VSSH

* DETECTOR AND SEQUENCER
xdet VALID VALIDL VDDL VSSL VDDH VSSH ls_det
* The sequencer sits in a deep n-well on VDDL, so its taps tie an isolated p-well to VSSL.
xseq CLK PD VALIDL EN REL9 VDDL VSSL VDDL VSSL ls_seq

* RELEASE CHANNEL
xch8 REL9 EN VALID REL VDDL VSSL VDDH VSSH ls_chan

* ADDRESS CHANNELS
xch0 IN0 EN REL OUT0 VDDL VSSL VDDH VSSH ls_chan
xch1 IN1 EN REL OUT1 VDDL VSSL VDDH VSSH ls_chan
xch2 IN2 EN REL OUT2 VDDL VSSL VDDH VSSH ls_chan
xch3 IN3 EN REL OUT3 VDDL VSSL VDDH VSSH ls_chan
xch4 IN4 EN REL OUT4 VDDL VSSL VDDH VSSH ls_chan
xch5 IN5 EN REL OUT5 VDDL VSSL VDDH VSSH ls_chan
xch6 IN6 EN REL OUT6 VDDL VSSL VDDH VSSH ls_chan
xch7 IN7 EN REL OUT7 VDDL VSSL VDDH VSSH ls_chan

* ESTIMATED WIRING
* EN and REL run the length of the nine channels, about 150 um of metal 1 each.
cwire_en EN VSSL 15f
cwire_rel REL VSSH 15f
.ends ls_bank
