# ---------------------------------------------------------------------------
# bench_report.tcl   slack by corner and unrouted nets
# ---------------------------------------------------------------------------
set report [open $::env(REPORTS_DIR)/6_bench.rpt w]

# Worst slack by corner
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set slacks {}
    foreach path [find_timing_paths -path_delay $delay -scenes $corner -group_path_count 1] {
      lappend slacks [$path slack]
    }
    if { [llength $slacks] > 0 } {
      puts $report [format "slack %s %s %.4f" $corner $check [expr {1e9 * [tcl::mathfunc::min {*}$slacks]}]]
    }
  }
}

# Worst slack of the bounded crossings by corner
foreach corner $::env(CORNERS) {
  foreach {crossing endpoints} {gray monitor.gray_half*/D count counter_control.count*/D} {
    set slacks {}
    foreach path [find_timing_paths -from [get_clocks divclk] -to [get_pins $endpoints] \
                    -path_delay max -scenes $corner -group_path_count 1] {
      lappend slacks [$path slack]
    }
    if { [llength $slacks] > 0 } {
      puts $report [format "crossing %s %s %.4f" $corner $crossing [expr {1e9 * [tcl::mathfunc::min {*}$slacks]}]]
    }
  }
}

# Signal nets without wires
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if { $pins > 1 && [$net getWire] eq "NULL" } {
    incr unrouted
  }
}
puts $report "unrouted $unrouted"

close $report
