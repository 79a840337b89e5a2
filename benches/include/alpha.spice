* transconductor alpha and Gm / gout bench, needs .param eeg (0 or 1) in the deck
.options klu

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vvcm vcm 0 0.6
ibias ibias 0 100n
xbias ibias pbias vdd 0 bias

* CODE BITS
* the control block sets these to 0 or vdd for each code
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0

* INPUT FROM 10 KOHM A SIDE
vdiff diff 0 0
vicm icm 0 0.6
einp sourcep icm diff 0 0.5
einn sourcen icm diff 0 -0.5
rinp sourcep inp 10k
rinn sourcen inn 10k

* CELL UNDER TEST
* vsense holds the outputs at a differential voltage while the CMFB sets their common mode
veeg eeg 0 {vdd * eeg}
xgm inp inn outp outn cmc pbias vdd eeg code0 code1 code2 code3 code4 vdd 0 transconductor
xcmfb outp outn vcm cmc pbias vdd vdd 0 cmfb
vsense outp outn 0

.control
* vectors live in the plot of their analysis, so results that cross analyses are kept as variables
op
let supply = v(vdd)
set supply = "$&supply"
set worst_alpha = 0
set worst_ratio = 1000

foreach code 0 13 31
  let bits = $code
  let level0 = $supply * (bits - 2 * floor(bits / 2))
  let level1 = $supply * (floor(bits / 2) - 2 * floor(bits / 4))
  let level2 = $supply * (floor(bits / 4) - 2 * floor(bits / 8))
  let level3 = $supply * (floor(bits / 8) - 2 * floor(bits / 16))
  let level4 = $supply * (floor(bits / 16) - 2 * floor(bits / 32))
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  alter vcode2 dc = $&level2
  alter vcode3 dc = $&level3
  alter vcode4 dc = $&level4

  * input sweep, current leaving outp through vsense
  * A coarse sweep gives the large-signal points and a fine one the slope at
  * zero, so only the points that the figures use are solved. The coarse sweep
  * runs one step past 0.3 V, because rounding leaves its last grid point just
  * short of it.
  alter vsense dc = 0
  dc vdiff -0.3 0.35 0.05
  meas dc ineg find i(vsense) at=-0.3
  meas dc izero find i(vsense) at=0
  meas dc ipos find i(vsense) at=0.3
  set ineg = "$&ineg"
  set izero = "$&izero"
  set ipos = "$&ipos"
  dc vdiff -0.005 0.005 0.005
  meas dc ilow find i(vsense) at=-0.005
  meas dc ihigh find i(vsense) at=0.005
  let gm0 = (ihigh - ilow) / 0.01
  let alpha_pos = 100 * (1 - (($ipos) - ($izero)) / (gm0 * 0.3))
  let alpha_neg = 100 * (1 - (($ineg) - ($izero)) / (gm0 * -0.3))
  let alpha_code = max(abs(alpha_pos), abs(alpha_neg))
  let gm_ns = gm0 * 1e9
  echo "gm_ns_code$code = $&gm_ns"
  echo "alpha_pos_pct_code$code = $&alpha_pos"
  echo "alpha_neg_pct_code$code = $&alpha_neg"
  echo "alpha_pct_code$code = $&alpha_code"
  let worst = $worst_alpha
  if alpha_code > worst
    set worst_alpha = "$&alpha_code"
  end
  set gm0 = "$&gm0"

  * output sweep at zero input
  alter vdiff dc = 0
  dc vsense -0.01 0.01 0.01
  meas dc olow find i(vsense) at=-0.01
  meas dc ohigh find i(vsense) at=0.01
  let gout = -(ohigh - olow) / 0.02
  let ratio = 20 * log10($gm0 / abs(gout))
  let gout_ns = gout * 1e9
  echo "gout_ns_code$code = $&gout_ns"
  echo "gm_gout_db_code$code = $&ratio"
  let worst = $worst_ratio
  if ratio < worst
    set worst_ratio = "$&ratio"
  end
end

* worst of the three codes and both signs, alpha as a magnitude
echo "alpha_pct = $worst_alpha"
echo "gm_gout_db = $worst_ratio"
.endc
