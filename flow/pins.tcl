set_io_pin_constraint -pin_names {clk en eeg done} -region bottom:*
set_io_pin_constraint -group -order -pin_names {code0 code1 code2 code3 code4} -region top:*
set_io_pin_constraint -pin_names {cmp chop chopn strobe precharge prechargen mode moden rep_en rep_enn} \
  -region right:*
