Power-up: VDDH ramps and dips with VDDL absent or low, and VDDH after VDDL

* The release channel and one address channel behind the detector. REL9, EN and IN follow
* VDDL through 1 kOhm, as if the sequencer had already released, so a false VALID reaches OUT.

* SUPPLIES
* VDDL reaches vlow plus share times vdd at 5 us, and VDDH starts its ramp of tr at 10 us. With
* dip at 1, VDDH then falls to 0 V over 0.5 us 20 us after it is up, rests there 0.5 us and
* comes back over back.
.param vlow=0 share=0 tr=1u dip=0 back=1u
vvddl vddl 0 pwl(0 0 5u {vlow + share * vdd})
vvddh vddh 0 pwl(0 0 10u 0 {10u+tr} {vddh} {30u+tr} {vddh} {30.5u+tr} {vddh*(1-dip)}
+ {31u+tr} {vddh*(1-dip)} {31u+tr+back} {vddh})

* SOURCES
rrel9 vddl rel9 1k
ren vddl en 1k
rin vddl in 1k

* DETECTOR AND CHANNELS
xdet valid validl vddl 0 vddh 0 ls_det
xrel rel9 en valid rel vddl 0 vddh 0 ls_chan
xchan in en rel out vddl 0 vddh 0 ls_chan

* LOADS
* Seven more REL inputs of about 7.5 fF and 15 fF of wiring, the sequencer's clear, the output
crel rel 0 67f
cvalidl validl 0 5f
cout out 0 100f

* One file a case. measure.tcl reads VALID and the outputs while VDDL is below 0.9 V in every
* case, and in the cases where VDDL comes first VALIDL against VDDL and the VDDL current from
* 6 to 9.5 us, while VDDH is still absent.
.control
set wr_singlescale
set wr_vecnames
set vectors = ( v(vddl) v(vddh) v(valid) v(validl) v(rel) v(out) i(vvddl) )
save $vectors

alterparam tr=1u
reset
tran 2n 20u
wrdata powerup_absent_1u.txt $vectors

alterparam tr=10u
reset
tran 10n 40u
wrdata powerup_absent_10u.txt $vectors

alterparam tr=100u
reset
tran 100n 200u
wrdata powerup_absent_100u.txt $vectors

alterparam tr=1m
reset
tran 1u 1.2m
wrdata powerup_absent_1m.txt $vectors

alterparam vlow=0.8
alterparam tr=1u
reset
tran 2n 20u
wrdata powerup_low_1u.txt $vectors

alterparam tr=1m
reset
tran 1u 1.2m
wrdata powerup_low_1m.txt $vectors

alterparam vlow=0
alterparam dip=1
alterparam tr=10u
alterparam back=1u
reset
tran 5n 70u
wrdata powerup_dip_absent_1u.txt $vectors

alterparam back=10u
reset
tran 5n 80u
wrdata powerup_dip_absent_10u.txt $vectors

alterparam vlow=0.8
alterparam back=1u
reset
tran 5n 70u
wrdata powerup_dip_low_1u.txt $vectors

alterparam back=10u
reset
tran 5n 80u
wrdata powerup_dip_low_10u.txt $vectors

alterparam dip=0
alterparam vlow=0
alterparam share=1
alterparam tr=1u
reset
tran 2n 20u
wrdata powerup_first_1u.txt $vectors

alterparam tr=1m
reset
tran 1u 1.2m
wrdata powerup_first_1m.txt $vectors
.endc
.end
