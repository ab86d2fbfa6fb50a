* VDDL ramp, slow from 0.8 V so that the trip reads within 1 mV
.param tstart=0.2m tfast=0.1m tslow=20m thold=1m
vddl vddl 0 pwl(0 0 {tstart} 0 {tstart+tfast} 0.8 {tstart+tfast+tslow} {vdd}
+ {tstart+tfast+tslow+thold} {vdd} {tstart+tfast+2*tslow+thold} 0.8
+ {tstart+2*tfast+2*tslow+thold} 0 {2*tstart+2*tfast+2*tslow+thold} 0)

* VDDH through its own current probe
vddh vddh_supply 0 {vddh}
vsense vddh_supply vddh 0

xdut valid validl vddl 0 vddh 0 ls_det

* NAND2 input of one driver plus wire, sequencer reset pin
cvalid valid 0 10f
cvalidl validl 0 5f
