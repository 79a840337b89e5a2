common-mode loop gain of node 1, the output node and the replica, code 13
.param eeg = 0
.include benches/include/cmfb.spice
.end
