lpf_core output common mode after the supply ramp and after a vcm step
.options klu
.param code = 13
.param vdiff = 0
.param eeg = 0
.param ramp = 100u
.include benches/include/filter_fixture.spice

* supply and vcm ramp together from zero, then vcm steps by 50 mV at 3 ms
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vvcm vcm 0 pwl(0 0 {ramp} 0.6 3m 0.6 3.001m 0.65)

.control
tran 2u 5m uic
set wr_singlescale
set wr_vecnames
let cm_error = (v(outp) + v(outn)) / 2 - v(vcm)
wrdata startup.txt cm_error
.endc
.end
