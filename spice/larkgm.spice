* larkgm

.include spice/filter.spice
.include spice/calibrator.spice
.include spice/cal_logic.spice

.subckt larkgm vdd vss inp inn outp outn vcm ibias vrefp vrefn clk en eeg done
+ code0 code1 code2 code3 code4

* BIAS
xbias ibias pbias vdd vss bias

* FILTER
* mode is cal_search's registered copy of eeg, so filter, replica and precharge switch together
xfilter inp inn outp outn vcm pbias mode code0 code1 code2 code3 code4 vdd vss filter

* CALIBRATION LOOP
xcal vrefp vrefn code0 code1 code2 code3 code4 rep_en rep_enn chop chopn
+ precharge prechargen mode moden strobe vcm pbias cmp cmcr cmcr vdd vss calibrator
xlogic clk en eeg cmp done chop chopn strobe precharge prechargen mode moden rep_en rep_enn
+ code0 code1 code2 code3 code4 vdd vss cal_logic

.ends
