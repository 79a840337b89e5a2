larkgm supply current in operation with the replica off in EEG mode
.param eeg = 1
.include benches/include/idd.spice
.end
