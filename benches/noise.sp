lpf_core output noise at the code nearest 150 Hz
.param eeg = 0
.control
set target_hz = 150
.endc
.include benches/include/noise.spice
.end
