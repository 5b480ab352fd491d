# Routed controller timing and power

# Load one library, the routed netlist and its parasitics
read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_NETLIST)
link_design cosal_ctrl
read_spef $::env(FLOW_SPEF)

# Read the committed constraints, which carry the 5% derate
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# List unconstrained or unclocked parts
check_setup -verbose > $::env(FLOW_OUT)/check_setup.txt

if {$::env(FLOW_POWER) == 1} {
  # Switching activity, in transitions per cycle of the named clock
  # The clocks keep their own. early and late alternate once a controller
  # cycle, the limit cycle in lock. Every register output and the other data
  # inputs switch in one cycle of ten. The resets hold still.
  set_power_activity -input_ports [get_ports {early late}] -activity 1.0 -clock clk_ctl
  set_power_activity -input_ports [get_ports {tdc_q[*]}] -activity 0.1 -clock clk_ctl
  set_power_activity -input_ports [get_ports {psel penable pwrite paddr[*] pwdata[*]}] \
    -activity 0.1 -clock pclk
  set_power_activity -input_ports [get_ports {rst_n presetn}] -activity 0.0
  set_power_activity -pins [all_registers -clock clk_ctl -output_pins] -activity 0.1 -clock clk_ctl
  set_power_activity -pins [all_registers -clock pclk -output_pins] -activity 0.1 -clock pclk
  puts "activity: clocks their own, early and late 1.0 a clk_ctl cycle,\
        register outputs and other data inputs 0.1 a cycle of their clock, resets 0"
  report_power -digits 6
} else {
  # Report the worst slacks and the paths behind them
  report_worst_slack -max -digits 4
  report_worst_slack -min -digits 4
  report_tns -digits 4
  report_checks -path_delay max -digits 3 -group_path_count 3 > $::env(FLOW_OUT)/setup_paths.txt
  report_checks -path_delay min -digits 3 -group_path_count 3 > $::env(FLOW_OUT)/hold_paths.txt
  report_check_types -max_slew -max_capacitance -max_fanout -violators \
    > $::env(FLOW_OUT)/electrical.txt
}
