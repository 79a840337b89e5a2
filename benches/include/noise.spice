* filter output noise at the code nearest the target, needs .param eeg and
* target_hz set by a .control section ahead of this file
.param code = 13
.param vdiff = 0
.include benches/include/filter_fixture.spice
vdd vdd 0 {vdd}
vvcm vcm 0 0.6

.control
* CODE NEAREST THE TARGET
* The cutoff rises with the code, so a bisection finds the two codes around
* the target and the nearer one is kept. Control variables carry the results
* from one AC plot to the next.
set low = 0
set high = 31
let span = 31
while span > 1
  let middle = floor(($low + $high) / 2)
  set step = "$&middle"
  alterparam code = $step
  reset
  ac dec 20 10 2k
  let gain = db(v(outp) - v(outn))
  meas ac gain_low find gain at=10
  let target = gain_low - 3.0103
  let fc_step = 0
  meas ac fc_step when gain=$&target
  if fc_step < $target_hz
    set low = $step
  else
    set high = $step
  end
  let span = $high - $low
end

set best = -1
set best_error = 1e9
foreach step $low $high
  alterparam code = $step
  reset
  ac dec 20 10 2k
  let gain = db(v(outp) - v(outn))
  meas ac gain_low find gain at=10
  let target = gain_low - 3.0103
  let fc_step = 0
  meas ac fc_step when gain=$&target
  let miss = abs(fc_step - $target_hz)
  if miss < $best_error
    set best_error = "$&miss"
    set best = $step
  end
end
echo "noise_code = $best"
if $best < 0
  echo "noise: no code reaches a 3 dB point near $target_hz Hz"
  quit 1
end

* INTEGRATED NOISE
* the points-per-summary count of 1 makes ngspice list each device's total
alterparam code = $best
reset
noise v(outp, outn) vinp dec 20 0.5 1k 1
print all
let vn_uv = onoise_total * 1e6
echo "vn_uv = $&vn_uv"

* DENSITY FOR THE DATASHEET
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt onoise_spectrum
.endc
