split: VDDH energy of the core and the driver of one channel at 50 MHz

* SUPPLIES
vvddl vddl 0 {vdd}
vvddh vddh 0 {vddh}
vcore vddh vddh_core 0
vdrv vddh vddh_drv 0

* SOURCES
ven en_source 0 {vdd}
ren en_source en 1k
vin in_source 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
rin in_source in 1k

* CHANNEL AND LOAD
xin in en a ab vddl 0 0 ls_in
xcore a ab y vddl vddh_core 0 ls_core
xdrv y rel out vddh_drv 0 ls_drv
cload out 0 100f

* RELEASE
xdet rel validl vddl 0 vddh 0 ls_det
cvalidl validl 0 5f

* The input rises at 65 ns and falls at 75 ns. Each window runs to the next input edge.
.control
save i(vcore) i(vdrv) vddh
tran 10p 90n 20n
meas tran core_rise integ i(vcore) from=65n to=75n
meas tran core_fall integ i(vcore) from=75n to=85n
meas tran driver integ i(vdrv) from=65n to=85n
meas tran supply avg v(vddh) from=65n to=85n
let core_pj = (core_rise + core_fall) * supply * 1e12
let driver_pj = driver * supply * 1e12
let core_rise_fc = core_rise * 1e15
let core_fall_fc = core_fall * 1e15
print core_pj driver_pj core_rise_fc core_fall_fc
.endc
.end
