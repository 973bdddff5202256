# ----------------------------------------------------------------------------
# figures.tcl: per-corner slack, window path and derate
# ----------------------------------------------------------------------------

set ::figures [open $::env(REPORTS_DIR)/6_figures.rpt w]

proc figure { name value } {
  puts $::figures [format "%-22s %s" $name $value]
}

proc path_ends { args } {
  return [find_timing_paths {*}$args -group_path_count 1 -endpoint_path_count 1 -sort_by_slack]
}

# path pins run from the endpoint back to the clock source
proc path_start { path_end } {
  return [[[$path_end path] start_path] pin]
}

proc path_end_pin { path_end } {
  return [lindex [[$path_end path] pins] 0]
}

proc path_line { path_end } {
  return "[get_full_name [path_start $path_end]] -> [get_full_name [path_end_pin $path_end]]"
}

set window_pins [get_pins {counters.first*/D}]
if { [llength $window_pins] != 2 } {
  error "window path: expected two window flip-flop pins, found [llength $window_pins]"
}

# ---------------------------------------------------------------- each corner
foreach corner $::env(CORNERS) {
  puts $::figures "\[corner $corner\]"
  foreach {role check} {setup max hold min} {
    set worst [lindex [path_ends -path_delay $check -corner $corner] 0]
    if { $worst == "" } {
      error "$role: no constrained path at corner $corner"
    }
    figure ${role}_slack_ps [format %.2f [expr {[$worst slack] * 1e12}]]
    figure ${role}_path [path_line $worst]
  }

  foreach {role check} {window_setup max window_hold min} {
    set worst [lindex [path_ends -path_delay $check -corner $corner -to $window_pins] 0]
    if { $worst == "" || ![$worst is_path_delay] } {
      error "$role: the window path has no delay constraint at corner $corner"
    }
    figure ${role}_slack_ps [format %.2f [expr {[$worst slack] * 1e12}]]
    figure ${role}_path [path_line $worst]
  }
  report_checks -path_delay max -corner $corner -to $window_pins -format full_clock_expanded \
    > $::env(REPORTS_DIR)/6_window_$corner.rpt

  lassign [sta::design_power [sta::find_scene $corner]] internal switching leakage total
  figure power_uw [format %.3f [expr {$total * 1e6}]]
  puts $::figures ""
}

# ---------------------------------------------------------------- derate in force
# The derate is read back from the timing itself. Arrivals of paths launched by the
# rising ref_clk edge at time 0 are taken with and without derating, the worst setup path
# at the first corner for the late side and the worst hold path at the last for the
# early side. It runs last because it clears this session's derate, and path objects do
# not outlive the next search.
set launch_registers [all_registers -rise_clock ref_clk -clock_pins]
set sides {}
foreach {side check corner} [list late max [lindex $::env(CORNERS) 0] early min [lindex $::env(CORNERS) end]] {
  set worst [lindex [path_ends -path_delay $check -corner $corner -from $launch_registers] 0]
  if { $worst == "" } {
    error "derate: no $check path from ref_clk at corner $corner"
  }
  lappend sides $side $check $corner [get_cells -of_objects [path_start $worst]] \
    [path_end_pin $worst] [path_line $worst] [$worst data_arrival_time]
}

unset_timing_derate
puts $::figures "\[derate\]"
foreach {side check corner from_cell to_pin line derated} $sides {
  set plain [lindex [path_ends -path_delay $check -corner $corner -from $from_cell -to $to_pin] 0]
  if { $plain == "" } {
    error "derate: $line has no path without derating"
  }
  set plain [$plain data_arrival_time]
  if { $plain <= 0 } {
    error "derate: $line arrives at $plain without derating"
  }
  figure ${side}_path "$corner $line"
  figure ${side}_arrival_ps [format "%.3f %.3f" [expr {$derated * 1e12}] [expr {$plain * 1e12}]]
  figure ${side}_pct [format %.3f [expr {abs($derated / $plain - 1) * 100}]]
}
close $::figures
