VDDL-presence detector, slow VDDH ramp up and down with VDDL held

* SUPPLIES
* VDDH rises from 0 V to the corner's value over tramp and falls back over the same time. VDDL is
* held at vddl_level, the corner's VDDL in the first run and 0.85 V in the second.
.param tramp=10m tedge=0.1m thold=0.2m vddl_level={vdd}
vddl vddl 0 {vddl_level}
vddh vddh 0 pwl(0 0 {tedge} 0 {tedge+tramp} {vddh} {tedge+tramp+thold} {vddh}
+ {tedge+2*tramp+thold} 0 {2*tedge+2*tramp+thold} 0)
.csparam tstop={2*tedge+2*tramp+thold}

xdut valid validl vddl 0 vddh 0 ls_det

* LOADS
* NAND2 input of the release channel's driver plus wire, and the sequencer's reset pin
cvalid valid 0 10f
cvalidl validl 0 5f

.control
set wr_singlescale
set wr_vecnames
save v(vddl) v(vddh) v(valid)
tran 2u $&tstop
wrdata vddh_sweep.txt v(vddl) v(vddh) v(valid)

alterparam vddl_level=0.85
reset
tran 2u $&tstop
wrdata vddh_sweep_low.txt v(vddl) v(vddh) v(valid)
.endc
.end
