transconductor alpha at 300 mV and Gm / gout, codes 0, 13 and 31
.param eeg = 0
.include benches/include/alpha.spice
.end
