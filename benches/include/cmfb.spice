* common-mode loop gain bench, needs .param eeg (0 or 1) in the deck

* The loops are broken between each CMFB output and the source gates it drives
* (the cmc ports of lpf_core and the calibrator) by a 0 V source
* (vbreak) and a 0 A current source (ibreak), so the operating point is the closed
* loop's own. Two AC runs per loop, one injecting voltage and one current, give the
* loop gain with the loading of both sides (double injection):
*   tv = -v(driver) / v(load) with voltage injection
*   ti = i(vbreak) / (1 - i(vbreak)) with current injection
*   T  = (tv ti - 1) / (tv + ti + 2)
* The Miller capacitors of the loop sit in the transconductors, on the load side of the
* break. A break with them on the CMFB side leaves the CMFB and Miller path closed as a
* positive local loop, and the return ratio there gives no usable margin.

.include spice/calibrator.spice

* SUPPLY, BIAS, MODE AND CODE 13
vdd vdd 0 {vdd}
veeg eeg 0 {vdd * eeg}
veegn eegn 0 {vdd * (1 - eeg)}
vvcm vcm 0 0.6
ibias ibias 0 100n
xbias ibias pbias vdd 0 bias
vcode0 code0 0 {vdd}
vcode1 code1 0 0
vcode2 code2 0 {vdd}
vcode3 code3 0 {vdd}
vcode4 code4 0 0

* INPUT FROM 10 KOHM A SIDE
vinp sourcep 0 0.6
vinn sourcen 0 0.6
rinp sourcep inp 10k
rinn sourcen inn 10k

* ADC LOAD
cloadp outp 0 2p
cloadn outn 0 2p

* FILTER
* lpf_core with its two CMFBs, wired as in the filter cell, with the breaks added
xcore inp inn outp outn n1p n1n cmc1 cmc2 pbias eeg code0 code1 code2 code3 code4 vdd 0 lpf_core
xcmfb1 n1p n1n vcm drive1 pbias vdd vdd 0 cmfb
vbreak1 cmc1 drive1 dc 0 ac 0
ibreak1 0 cmc1 dc 0 ac 0
xcmfb2 outp outn vcm drive2 pbias vdd vdd 0 cmfb
vbreak2 cmc2 drive2 dc 0 ac 0
ibreak2 0 cmc2 dc 0 ac 0

* REPLICA
* The calibrator as it integrates: rep_en high, chop, precharge and strobe low. Both
* references sit at 0.6 V so the floating C_rep has an operating point; in a window
* the outputs ramp slowly around it.
vrefp vrefp 0 0.6
vrefn vrefn 0 0.6
xcal vrefp vrefn code0 code1 code2 code3 code4 vdd 0 0 vdd 0 vdd eeg eegn 0
+ vcm pbias cmp drive3 cmcr vdd 0 calibrator
vbreak3 cmcr drive3 dc 0 ac 0
ibreak3 0 cmcr dc 0 ac 0

.control
* vectors live in the plot of their analysis (op1, then ac1 to ac6), so results are read back by plot name
op
let cm1 = (v(n1p) + v(n1n)) / 2
let cm2 = (v(outp) + v(outn)) / 2
echo "cm_node1_v = $&cm1"
echo "cm_output_v = $&cm2"
let cmc1 = v(cmc1)
let cmc2 = v(cmc2)
echo "cmc_node1_v = $&cmc1"
echo "cmc_output_v = $&cmc2"

* NODE 1
alter @vbreak1[acmag] = 1
ac dec 20 1m 100meg
let tv = -v(drive1) / v(cmc1)
alter @vbreak1[acmag] = 0
alter @ibreak1[acmag] = 1
ac dec 20 1m 100meg
let ti = i(vbreak1) / (1 - i(vbreak1))
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
* a negative feedback loop has its low-frequency phase near 0 (mod 360)
let tph = tph - 360 * floor((tph[0] + 180) / 360)
meas ac fc_node1 when tdb=0 fall=1
meas ac ph_node1 find tph at=fc_node1
let pm_node1 = 180 + ph_node1
let dc_node1 = tdb[0]
alter @ibreak1[acmag] = 0

* OUTPUT NODE
alter @vbreak2[acmag] = 1
ac dec 20 1m 100meg
let tv = -v(drive2) / v(cmc2)
alter @vbreak2[acmag] = 0
alter @ibreak2[acmag] = 1
ac dec 20 1m 100meg
let ti = i(vbreak2) / (1 - i(vbreak2))
let t = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
* a negative feedback loop has its low-frequency phase near 0 (mod 360)
let tph = tph - 360 * floor((tph[0] + 180) / 360)
meas ac fc_output when tdb=0 fall=1
meas ac ph_output find tph at=fc_output
let pm_output = 180 + ph_output
let dc_output = tdb[0]

alter @ibreak2[acmag] = 0

* REPLICA
alter @vbreak3[acmag] = 1
ac dec 20 1m 100meg
let tv = -v(drive3) / v(cmcr)
alter @vbreak3[acmag] = 0
alter @ibreak3[acmag] = 1
ac dec 20 1m 100meg
let ti = i(vbreak3) / (1 - i(vbreak3))
let t = (ac5.tv * ti - 1) / (ac5.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let tph = tph - 360 * floor((tph[0] + 180) / 360)
meas ac fc_replica when tdb=0 fall=1
meas ac ph_replica find tph at=fc_replica
let pm_replica = 180 + ph_replica
let dc_replica = tdb[0]

echo "loop_db_node1 = $&ac2.dc_node1"
echo "fc_hz_node1 = $&ac2.fc_node1"
echo "pm_deg_node1 = $&ac2.pm_node1"
echo "loop_db_output = $&ac4.dc_output"
echo "fc_hz_output = $&ac4.fc_output"
echo "pm_deg_output = $&ac4.pm_output"
echo "loop_db_replica = $&dc_replica"
echo "fc_hz_replica = $&fc_replica"
echo "pm_deg_replica = $&pm_replica"
let pm = ac2.pm_node1
if ac4.pm_output < pm
  let pm = ac4.pm_output
end
if pm_replica < pm
  let pm = pm_replica
end
echo "pm_deg = $&pm"
.endc
