Oxide stress: one channel held high and low after 50 MHz edges, then VDDL removed, REL from the detector and the release channel

* SUPPLIES
* VDDL falls to 0 V over 3 us after the held-low state and stays there with VDDH up.
vvddl vddl 0 pwl(0 {vdd} 4.6u {vdd} 7.6u 0)
vvddh vddh 0 {vddh}

* SOURCES
* Three edges at 50 MHz, then the input held high for 2.25 us, three more edges, and held low.
* EN falls with VDDL, as the sequencer's outputs would.
ven en_source 0 pwl(0 {vdd} 4.6u {vdd} 7.6u 0)
ren en_source en 1k
vin in_source 0 pwl(0 0 10n 0 10.2n {vdd} 20n {vdd} 20.2n 0 30n 0 30.2n {vdd}
+ 2.28u {vdd} 2.2802u 0 2.29u 0 2.2902u {vdd} 2.3u {vdd} 2.3002u 0)
rin in_source in 1k

* DETECTOR, RELEASE CHANNEL, CHANNEL AND LOADS
* REL comes from a release channel as in the bank. VALID driving REL inputs straight rests a
* few millivolts above VDDH after each edge.
xdet valid validl vddl 0 vddh 0 ls_det
xrel en en valid rel vddl 0 vddh 0 ls_chan
xchan in en rel out vddl 0 vddh 0 ls_chan
crel rel 0 67f
cload out 0 100f
cvalidl validl 0 5f

* Gear integration, because the trapezoidal rule rings by a millivolt a step on the long holds.
.options method=gear

* Every node, because measure.tcl finds each thick device's terminals in cells.spice.
.control
tran 1n 10u
set wr_singlescale
set wr_vecnames
wrdata oxide.txt allv
.endc
.end
