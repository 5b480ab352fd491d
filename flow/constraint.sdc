# Cosal controller constraints

# Clocks
# clk_ctl is the reference over 8. At the highest reference, 800 MHz, one
# reference period is 1.25 ns and clk_ctl runs at 100 MHz.
set reference_period 1.25
set control_period [expr {8 * $reference_period}]
set apb_period 5.0

create_clock -name clk_ctl -period $control_period [get_ports clk]
create_clock -name pclk -period $apb_period [get_ports pclk]
set_clock_uncertainty 0.1 [all_clocks]

# Derate
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Detector decisions
# The divider launches early_q and late_q on the clk edge two reference periods
# before the one that raises clk_ctl, and clk_ctl lags clk by 0.15 to 0.45 ns.
# Latest change 2 * 1.25 = 2.5 ns before clk_ctl, which leaves the divider's
# own clock-to-output inside the least lag: max 10 - 2.5 = 7.5 ns.
# Earliest change 2.5 + 0.45 = 2.95 ns before clk_ctl: min 10 - 2.95 = 7.05 ns.
set decision_ports [get_ports {early late}]
set_input_delay -clock clk_ctl -max [expr {$control_period - 2 * $reference_period}] $decision_ports
set_input_delay -clock clk_ctl -min [expr {$control_period - 2 * $reference_period - 0.45}] $decision_ports

# TDC reading
# tdc_en falls after edge n and q is captured at edge n + 1. The code outputs
# below settle within 2.05 ns of clk_ctl, and q is stable one reference period
# after en falls: max 2.05 + 1.25 = 3.3 ns. q can change again only after an
# edge raises en, so min 0.
set code_settle [expr {2 * $reference_period - 0.45}]
set_input_delay -clock clk_ctl -max [expr {$code_settle + $reference_period}] [get_ports {tdc_q[*]}]
set_input_delay -clock clk_ctl -min 0.0 [get_ports {tdc_q[*]}]

# Codes and enables to the code register and TDC
# ld rises two reference periods after clk_ctl, at the earliest
# 2.5 - 0.45 = 2.05 ns when clk_ctl lags clk the most: max 10 - 2.05 = 7.95 ns.
# The old value must hold until ld falls one reference period later, at the
# latest 2.5 - 0.15 + 1.25 = 3.6 ns after the edge before, which is
# 10 - 3.6 = 6.4 ns ahead of this edge: min 6.4 ns.
set code_ports [get_ports {cg[*] ft[*] tdc_en code_init}]
set code_hold [expr {$control_period - (3 * $reference_period - 0.15)}]
set_output_delay -clock clk_ctl -max [expr {$control_period - $code_settle}] $code_ports
set_output_delay -clock clk_ctl -min $code_hold $code_ports

# Controller reset and lock flag
# rst_n clears the core's registers directly, so its source must release it
# on clk_ctl. It and lock_ctl take a budget of 40% of the period, and a hold
# of 10% outside.
set_input_delay -clock clk_ctl -max [expr {0.4 * $control_period}] [get_ports rst_n]
set_input_delay -clock clk_ctl -min [expr {0.1 * $control_period}] [get_ports rst_n]
set_output_delay -clock clk_ctl -max [expr {0.4 * $control_period}] [get_ports lock_ctl]
set_output_delay -clock clk_ctl -min [expr {-0.1 * $control_period}] [get_ports lock_ctl]

# APB port
# The bus master's clock-to-output and wire take 40% of the 5 ns pclk period
# on the way in, and its setup and wire 40% on the way out, leaving 60% to the
# port. Its hold is taken at 10% of the period. presetn clears the port's
# registers directly and is budgeted like the bus.
set apb_inputs [get_ports {presetn psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr lock}]
set_input_delay -clock pclk -max [expr {0.4 * $apb_period}] $apb_inputs
set_input_delay -clock pclk -min [expr {0.1 * $apb_period}] $apb_inputs
set_output_delay -clock pclk -max [expr {0.4 * $apb_period}] $apb_outputs
set_output_delay -clock pclk -min [expr {-0.1 * $apb_period}] $apb_outputs

# Clock domain crossings
# Every path between clk_ctl and pclk is a crossing: a toggle into the first
# stage of a cosal_sync or cosal_reset_sync, a reset into the other domain's
# reset synchroniser, or a snapshot bus that is held stable from its request
# until the acknowledge. The clocks are unrelated, so no edge pair is timed.
# Each crossing is bounded instead by one period of the receiving clock with
# clock latency ignored, the least time between a toggle reaching a first
# stage and the edge that uses the bus it announces. Hold is not checked on
# them, because the two stages resolve the toggle and the bus waits for it.
set_max_delay -ignore_clock_latency $control_period -from [get_clocks pclk] -to [get_clocks clk_ctl]
set_max_delay -ignore_clock_latency $apb_period -from [get_clocks clk_ctl] -to [get_clocks pclk]
set_false_path -hold -from [get_clocks pclk] -to [get_clocks clk_ctl]
set_false_path -hold -from [get_clocks clk_ctl] -to [get_clocks pclk]

# Resets into the other domain's synchronisers
# rst_n also reaches the port's reset synchronisers and presetn the core's,
# through the gate that joins them. Their release is resolved there too, so
# each is bounded by its own budget outside plus one period of the receiving
# clock, as the other crossings are from their launching edge.
set_max_delay -ignore_clock_latency [expr {0.4 * $control_period + $apb_period}] \
  -from [get_ports rst_n] -to [get_clocks pclk]
set_max_delay -ignore_clock_latency [expr {0.4 * $apb_period + $control_period}] \
  -from [get_ports presetn] -to [get_clocks clk_ctl]
