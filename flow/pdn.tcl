# GLOBAL CONNECTIONS
add_global_connection -net vdd -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net vdd -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net vss -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net vss -inst_pattern {.*} -pin_pattern {^VNB$}

# global_connect passes over dont_touch cells and would leave the supply pins
# of the kit buffers and drivers open in the netlist.
set kit_cells [get_cells {input_* output_*}]
unset_dont_touch $kit_cells
global_connect
set_dont_touch $kit_cells

# GRID
set_voltage_domain -name CORE -power vdd -ground vss
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width 0.48 -pitch 5.44 -offset 0 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.600 -pitch 27.140 -offset 13.570
add_pdn_connect -grid grid -layers {met1 met4}
