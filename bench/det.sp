VDDL-presence detector, slow VDDL ramp up and down

* VDDL ramp, slow from 0.8 V so that the trip reads within 1 mV
.param tstart=0.2m tfast=0.1m tslow=20m thold=1m
vddl vddl 0 pwl(0 0 {tstart} 0 {tstart+tfast} 0.8 {tstart+tfast+tslow} {vdd}
+ {tstart+tfast+tslow+thold} {vdd} {tstart+tfast+2*tslow+thold} 0.8
+ {tstart+2*tfast+2*tslow+thold} 0 {2*tstart+2*tfast+2*tslow+thold} 0)

* VDDH through its own current probe
vddh vddh_supply 0 {vddh}
vdet vddh_supply vddh 0

xdut valid validl vddl 0 vddh 0 ls_det

* NAND2 input of one driver plus wire, sequencer reset pin
cvalid valid 0 10f
cvalidl validl 0 5f

.control
save v(vddl) v(vddh) v(valid) vdet#branch
tran 5u 41.6m
let half = v(vddh)[0]/2
meas tran vtrip_v find v(vddl) when v(valid)=half rise=1
meas tran vtrip_fall_v find v(vddl) when v(valid)=half fall=1
let hyst_v = vtrip_v - vtrip_fall_v
print hyst_v

* bias with VDDL absent, then with VDDL present
let idet = vdet#branch*1e6
meas tran ibias_ua avg idet from=0.05m to=0.15m
meas tran ibias_ua avg idet from=20.7m to=21.3m
.endc
.end
