# ---------------------------------------------------------------------------
# write_order.tcl  routed word-line and bit-line edges at each corner
# ---------------------------------------------------------------------------
# Environment: RESULTS (the flow's results folder), SLOW_LIB, FAST_LIB, OUT.

read_db $::env(RESULTS)/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_sdc $::env(RESULTS)/6_final.sdc
read_spef -corner slow $::env(RESULTS)/6_final.spef
read_spef -corner fast $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Delay of each edge from the clock edge that launches it (at launch_time in
# the period), extreme over pins
proc edge_delay { through edge min_max corner pins launch_time } {
  set args [list -${edge}_to $pins -path_delay $min_max -corner $corner \
              -group_path_count 100 -endpoint_path_count 1]
  if {$through ne ""} { lappend args -through $through }
  set worst ""
  foreach path_end [find_timing_paths {*}$args] {
    set delay [expr {[sta::time_sta_ui [$path_end data_arrival_time]] - $launch_time}]
    if {$worst eq "" || ($min_max eq "max" && $delay > $worst)
        || ($min_max eq "min" && $delay < $worst)} {
      set worst $delay
    }
  }
  if {$worst eq ""} { error "no $edge path at the $corner corner to $pins" }
  return $worst
}

# The word-line pulse rises after CLK falls and falls after CLK rises; the
# bit lines move after CLK rises
set half [expr {[get_property [get_clocks CLK] period] / 2.0}]
set pulse [get_pins word_line_clock_gate/GCLK]
set word_lines [get_ports WWL*]
set bit_lines [get_ports {WBL WBLB}]
set out [open $::env(OUT) w]
foreach corner {slow fast} {
  puts $out [format "%s wwl_rise_min %.4f" $corner [edge_delay $pulse rise min $corner $word_lines $half]]
  puts $out [format "%s wwl_fall_max %.4f" $corner [edge_delay $pulse fall max $corner $word_lines 0]]
  set wbl_min [expr {min([edge_delay "" rise min $corner $bit_lines 0], [edge_delay "" fall min $corner $bit_lines 0])}]
  set wbl_max [expr {max([edge_delay "" rise max $corner $bit_lines 0], [edge_delay "" fall max $corner $bit_lines 0])}]
  puts $out [format "%s wbl_min %.4f" $corner $wbl_min]
  puts $out [format "%s wbl_max %.4f" $corner $wbl_max]
}
close $out
