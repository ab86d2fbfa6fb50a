chan: one channel at 50 MHz, REL from the detector
.include ../spice/ls_chan.spice

* SUPPLIES
vvddl vddl 0 {vdd}
vvddh vddh 0 {vddh}
vsense vddh vddh_chan 0

* SOURCES
ven en_source 0 {vdd}
ren en_source en 1k
vin in_source 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
rin in_source in 1k

* CHANNEL AND LOAD
xchan in en rel out vddl 0 vddh_chan 0 ls_chan
cload out 0 100f

* RELEASE
* The detector takes VDDH ahead of the channel's sense source, so its bias stays out of the energy.
xdet rel validl vddl 0 vddh 0 ls_det
cvalidl validl 0 5f

.csparam low_supply = {vdd}
.csparam high_supply = {vddh}

.control
save in out vsense#branch
tran 10p 80n 20n

let low_half = low_supply / 2
let high_half = high_supply / 2

* An edge that never comes (REL held low) leaves these at -1 ns, so the delay cannot pass.
let tpd_rise = -1e-9
let tpd_fall = -1e-9
meas tran tpd_rise trig v(in) val=$&low_half rise=1 td=60n targ v(out) val=$&high_half rise=1 td=60n
meas tran tpd_fall trig v(in) val=$&low_half fall=1 td=60n targ v(out) val=$&high_half fall=1 td=60n
meas tran charge integ vsense#branch from=60n to=80n

let tpd_rise_ns = tpd_rise * 1e9
let tpd_fall_ns = tpd_fall * 1e9
let e_cycle_pj = charge * high_supply * 1e12
print tpd_rise_ns tpd_fall_ns e_cycle_pj

set wr_singlescale
set wr_vecnames
wrdata chan.txt v(in) v(out)
.endc
.end
