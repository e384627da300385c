# Worst slack at each corner

# The stock report gives one slack over both corners; this one gives each
# corner's, from the same session after extraction.
set stream [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set worst ""
    foreach path_end [find_timing_paths -scenes $corner -path_delay $delay -group_path_count 1] {
      set slack [$path_end slack]
      if { $worst == "" || $slack < $worst } {
        set worst $slack
      }
    }
    if { $worst == "" } {
      error "no $check path at corner $corner"
    }
    puts $stream "$corner $check [sta::format_time $worst 4]"
  }
}
close $stream
