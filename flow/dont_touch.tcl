set kept [get_cells {input_* output_*}]
if {[llength $kept] != 19} {
  error "expected 19 kit buffers and drivers, found [llength $kept]"
}
set_dont_touch $kept
