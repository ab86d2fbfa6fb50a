VDDL-presence detector, slow VDDL ramp up and down

* The model bench (model/characterise.tcl) reads the detector's trips on the same circuit.
.include det_circuit.inc

* measure.tcl reads the bias over 0.05 to 0.15 ms and 20.7 to 21.3 ms (signoff/levelshift.toml).
.control
save v(vddl) v(valid) i(vsense)
tran 5u 41.6m
set wr_singlescale
set wr_vecnames
wrdata det.txt v(vddl) v(valid) i(vsense)
.endc
.end
