# ----------------------------------------------------------------------------
# keep.tcl  --  delayed enable path kept through the flow
# ----------------------------------------------------------------------------

# The low pulse of every stage clock at an EN fall lasts from enable_bar's
# rise to enable_delayed's fall: its cells are neither removed nor resized,
# and its nets get no buffers.
set pulse_cells {
  counter.enable_inverter
  counter.enable_delay_1
  counter.enable_delay_2
  counter.enable_delay_3
}
set pulse_nets {
  counter.enable_bar
  counter.enable_chain\[0\]
  counter.enable_chain\[1\]
  counter.enable_delayed
}

# Supplies first: global_connect skips dont_touch cells later, at the grid
# and at the final report, so their pins are tied here, as the grid ties
# every other cell's
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

foreach name $pulse_cells {
  set cell [get_cells $name]
  if { [llength $cell] != 1 } {
    error "keep.tcl: no cell $name"
  }
  set_dont_touch $cell
}
foreach name $pulse_nets {
  set net [get_nets $name]
  if { [llength $net] != 1 } {
    error "keep.tcl: no net $name"
  }
  set_dont_touch $net
}

# Every supply pin of the kept cells on a net
set block [ord::get_db_block]
foreach name $pulse_cells {
  foreach iterm [[$block findInst $name] getITerms] {
    set pin [[$iterm getMTerm] getName]
    if { [lsearch {VPWR VPB VGND VNB} $pin] >= 0 && [$iterm getNet] == "NULL" } {
      error "keep.tcl: $name/$pin is on no net"
    }
  }
}
puts "keep.tcl: [llength $pulse_cells] cells and [llength $pulse_nets] nets dont_touch"

