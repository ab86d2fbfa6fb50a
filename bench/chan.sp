chan: one channel at 50 MHz, REL from the detector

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

* measure.tcl times the last whole input cycle, and strobes the output 9 ns after each edge
* from 24 ns (signoff/levelshift.toml).
.control
save in out i(vsense)
tran 10p 90n 20n
set wr_singlescale
set wr_vecnames
wrdata chan.txt v(in) v(out) i(vsense)
.endc
.end
