strongarm input offset by bisection, one mismatch sample
.options klu
.param vd = 0
vdd vdd 0 {vdd}
vss vss 0 0

* STROBE FROM A KIT BUFFER
vclk clk_source 0 pulse(0 {vdd} 20n 1n 1n 4u 8u)
rclk clk_source clk 1k
xbuf clk vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2

* INPUTS ON C_REP
vip inp_source 0 {0.6 + vd / 2}
vin inn_source 0 {0.6 - vd / 2}
rip inp_source inp 10k
rin inn_source inn 10k
xcrep inp inn vss integrator_crep
cbottom_p inp 0 0.5p
cbottom_n inn 0 0.5p

* COMPARATOR AND ITS LOAD
xdut inp inn strobe outp outn vdd vss strongarm
xload outp vss vss vdd vdd load_out sky130_fd_sc_hd__buf_2

.control
save v(outp) v(outn)
let low = -8m
let high = 8m
repeat 13
  let middle = (low + high) / 2
  alterparam vd = $&middle
  reset
  tran 1n 3u
  let n = length(time) - 1
  if v(outp)[n] > v(outn)[n]
    let high = middle
  else
    let low = middle
  end
  destroy all
end

* an offset at either end of the search range is out of range, so no figure is printed
let vos_mv = (low + high) / 2 * 1e3
if abs(vos_mv) < 7.99
  echo "vos_mv = $&vos_mv"
else
  echo "strongarm_offset: offset beyond the 8 mV search range"
end
.endc
.end
