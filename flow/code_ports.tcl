# Code output buffers

# Take out the port buffers of the code outputs, so that their registers
# drive the pins. A buffer at the die's edge adds its delay to the settling
# before ld, while the other ports keep theirs for hold repair.
set block [ord::get_db_block]
set names {}
foreach port [get_ports {cg[*] ft[*] tdc_en code_init}] {
  set net [[$block findBTerm [get_full_name $port]] getNet]
  foreach iterm [$net getITerms] {
    set master [[[$iterm getInst] getMaster] getName]
    if {[$iterm isOutputSignal] && [regexp {__(clkdly|clk)?buf} $master]} {
      lappend names [[$iterm getInst] getName]
    }
  }
}

# Stop on an empty list, because remove_buffers without names removes all
if {[llength $names] != 22} {
  error "code ports: found [llength $names] port buffers, 22 expected"
}
puts "code ports: removing [llength $names] port buffers"
remove_buffers {*}$names
