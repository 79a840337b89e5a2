lpf_core differential output offset in EEG mode at code 13, untrimmed
.options klu
.param code = 13
.param vdiff = 0
.param eeg = 1
.include benches/include/filter_fixture.spice
vdd vdd 0 {vdd}
vvcm vcm 0 0.6

.control
op
let vos_mv = (v(outp) - v(outn)) * 1e3
let cm_out = (v(outp) + v(outn)) / 2
echo "vos_mv = $&vos_mv"
echo "cm_out_v = $&cm_out"
.endc
.end
