# Pin sides

# Face the analog array and comparator
set_io_pin_constraint -pin_names {comp comp_clk track dac_p[*] dac_n[*]} -region top:*

# Face the digital side
set_io_pin_constraint -pin_names {clk rst_n mode dout[*] dvalid} -region bottom:*
