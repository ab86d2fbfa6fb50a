VDDL-presence detector, 10 us VDDL ramp from 0 V with VDDH up

* SUPPLIES
vddl vddl 0 pwl(0 0 0.5u 0 10.5u {vdd})
vddh vddh 0 {vddh}

xdut valid validl vddl 0 vddh 0 ls_det

* LOADS
* As in the bank: the release channel's driver plus wire on VALID, the sequencer on VALIDL
cvalid valid 0 10f
cvalidl validl 0 5f

.control
set wr_singlescale
set wr_vecnames
save v(vddl) v(valid)
tran 1n 14u
wrdata valid_ramp.txt v(vddl) v(valid)
.endc
.end
