* the filter with its bias cell, bench sources and the ADC load
* needs .param code, vdiff and eeg (0 or 1), and the vdd and vcm sources, in the deck

.include spice/filter.spice

* CODE BITS
.param bit0 = {code - 2 * floor(code / 2)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}
.param bit3 = {floor(code / 8) - 2 * floor(code / 16)}
.param bit4 = {floor(code / 16) - 2 * floor(code / 32)}
vcode0 code0 0 {vdd * bit0}
vcode1 code1 0 {vdd * bit1}
vcode2 code2 0 {vdd * bit2}
vcode3 code3 0 {vdd * bit3}
vcode4 code4 0 {vdd * bit4}

* BIAS FROM THE BENCH
ibias ibias 0 100n

* INPUT FROM THE AMPLIFIER
vinp sourcep 0 dc {0.6 + vdiff / 2} ac 0.5
vinn sourcen 0 dc {0.6 - vdiff / 2} ac -0.5
rinp sourcep inp 10k
rinn sourcen inn 10k

* ADC LOAD
cloadp outp 0 2p
cloadn outn 0 2p

xbias ibias pbias vdd 0 bias
veeg eeg 0 {vdd * eeg}
xfilter inp inn outp outn vcm pbias eeg code0 code1 code2 code3 code4 vdd 0 filter
