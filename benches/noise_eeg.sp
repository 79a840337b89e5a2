lpf_core output noise in EEG mode at the code nearest 75 Hz
.param eeg = 1
.control
set target_hz = 75
.endc
.include benches/include/noise.spice
.end
