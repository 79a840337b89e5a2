larkgm supply current in operation with the replica off
.param eeg = 0
.include benches/include/idd.spice
.end
