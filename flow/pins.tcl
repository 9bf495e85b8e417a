# Pin sides

# Put the analog macro's pins on the east edge
set_io_pin_constraint -region right:* -pin_names {launch en cal c[*] t[*] resp resp_n}

# Put the host's pins on the west edge
set_io_pin_constraint -region left:* -pin_names {clk rst_n query challenge[*] cal_done valid bit_out undecided cal_undecided}
