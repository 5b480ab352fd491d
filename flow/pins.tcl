# Pin sides

# Put the clk_ctl pin in the middle of the bottom edge, below the tree's root
set die [[ord::get_db_block] getDieArea]
set middle [ord::dbu_to_microns [expr {([$die xMin] + [$die xMax]) / 2}]]
place_pin -pin_name clk -layer met2 -location [list $middle 0] -pin_size {0.28 1.0} \
  -force_to_die_boundary

# The analog blocks lie below the controller and the register bus above it
set_io_pin_constraint -region bottom:* \
  -pin_names {rst_n early late tdc_q[*] tdc_en code_init cg[*] ft[*] lock_ctl}
set_io_pin_constraint -region top:* \
  -pin_names {pclk presetn psel penable pwrite paddr[*] pwdata[*] prdata[*] pready pslverr lock}
