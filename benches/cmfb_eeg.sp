common-mode loop gain of node 1, the output node and the replica, code 13, EEG mode
.param eeg = 1
.include benches/include/cmfb.spice
.end
