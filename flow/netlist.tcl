read_db $::env(RESULTS_DIR)/6_final.odb
write_verilog -include_pwr_gnd $::env(RESULTS_DIR)/6_final_power.v
