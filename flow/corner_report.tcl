# the stock report gives the worst paths over all corners together, so list the slow and fast corners' own
set filename $::env(REPORTS_DIR)/6_finish_corners.rpt
close [open $filename w]

foreach corner {slow fast} {
  foreach delay {max min} {
    report_checks -corner $corner -path_delay $delay -digits 4 -format full_clock_expanded >> $filename
  }
}

# Power in power-down at the typical corner (tt, 25 C, 1.80 V), the corner of the converter's power
# budgets. The data inputs are static, and OpenSTA carries PD's high state through the synchroniser to
# the gate's enable.
set corner typical
set clock_period [get_property [get_clocks clk] period]
set_power_activity -input -activity 0 -duty 0.5
set_power_activity -input_ports rst_n -activity 0 -duty 1
set_power_activity -input_ports pd -activity 0 -duty 1

# cells clocked through the gate, down its buffer tree
set clock_gates [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlclkp*" *]
if {[llength $clock_gates] != 1} {
  error "expected one clock gate, found [llength $clock_gates]"
}
set gated {}
set nets [get_nets -of_objects [get_pins -of_objects $clock_gates -filter "direction == output"]]
while {[llength $nets]} {
  set next {}
  foreach net $nets {
    foreach pin [get_pins -of_objects $net -filter "direction == input"] {
      set cell [get_cells -of_objects $pin]
      lappend gated $cell
      set library_cell [get_property $cell liberty_cell]
      if {[get_property $library_cell is_buffer] || [get_property $library_cell is_inverter]} {
        # the tree's dummy loads drive no net
        foreach output [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == output"]] {
          if {$output ne "NULL"} {
            lappend next $output
          }
        }
      }
    }
  }
  set nets $next
}
set gated [lsort -unique $gated]

set filename $::env(REPORTS_DIR)/6_pd_power.rpt
set report [open $filename w]
puts $report [format "Power in power-down at the %s corner, clk period %g ns: pd and rst_n high, data inputs static" \
  $corner $clock_period]
close $report
report_power -corner $corner -digits 4 >> $filename

set report [open $filename a]
puts $report ""
puts $report "Cells clocked through the clock gate [get_full_name $clock_gates]: [llength $gated]"
close $report
report_power -corner $corner -digits 4 -instances $gated >> $filename
