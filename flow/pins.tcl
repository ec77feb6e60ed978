# CONTROLS FACE THE CHANNEL
set controls {}
foreach port [get_ports {rst sel[*] ref1 trk1 trk2 clr xfer rd test}] {
  lappend controls [get_name $port]
}
set_io_pin_constraint -pin_names $controls -region right:*

# CLOCK, RESET, SETTINGS AND PHASE ON THE DIGITAL SIDE
set digital {}
foreach port [get_ports {clk reset_n tint[*] tint_trim[*] t3[*] t5[*] pd_mask[*] test_in phase[*]}] {
  lappend digital [get_name $port]
}
set_io_pin_constraint -pin_names $digital -region left:*
