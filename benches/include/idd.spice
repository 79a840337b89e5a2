* supply current with the replica off, needs .param eeg (0 or 1) in the deck
.options klu
.param code = 13
.param vdiff = 0
.include benches/include/filter_fixture.spice
vdd vdd 0 {vdd}
vvcm vcm 0 0.6
.include spice/calibrator.spice

* CALIBRATOR AT REST
vmode mode 0 {vdd * eeg}
vmoden moden 0 {vdd * (1 - eeg)}
* rep_en and chop low, chopn high. The operating point leaves the comparator's
* output latch at its metastable middle, so one precharge and strobe set it
* first, as the last trial does.
xcal vrefp vrefn code0 code1 code2 code3 code4 0 vdd 0 vdd precharge prechargen mode moden strobe
+ vcm pbias cmp cmcr cmcr vdd 0 calibrator
vprecharge precharge_source 0 pwl(0 0 50u 0 50.005u {vdd} 150u {vdd} 150.005u 0)
rprecharge precharge_source precharge 1k
vprechargen prechargen_source 0 pwl(0 {vdd} 50u {vdd} 50.005u 0 150u 0 150.005u {vdd})
rprechargen prechargen_source prechargen 1k
vstrobe strobe_source 0 pwl(0 0 100u 0 100.005u {vdd} 130u {vdd} 130.005u 0)
rstrobe strobe_source strobe 1k
vrefp vrefp 0 0.8
vrefn vrefn 0 0.4

.control
tran 10u 3m
* the bench's 100 nA bias flows from vdd through the bias diode, so it is taken off
meas tran supply avg i(vdd) from=2m to=3m
let idd_ua = (-supply - 100e-9) * 1e6
echo "idd_ua = $&idd_ua"
.endc
