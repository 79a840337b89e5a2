transconductor alpha at 300 mV and Gm / gout, codes 0, 13 and 31 in EEG mode
.param eeg = 1
.include benches/include/alpha.spice
.end
