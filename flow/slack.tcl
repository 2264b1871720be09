# worst setup and hold slack of the routed controller at each corner
foreach name {RESULTS SDC SLOW_LIB FAST_LIB SLACK_FILE} {
  if { ![info exists ::env($name)] } {
    puts stderr "error: slack.tcl: $name is not set"
    exit 1
  }
}

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

set out [open $::env(SLACK_FILE) w]
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    set paths [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack -group_path_count 1]
    if { [llength $paths] == 0 } {
      puts stderr "error: slack.tcl: no $check path at the $corner corner"
      exit 1
    }
    set path [lindex $paths 0]
    puts $out "$corner $check [sta::format_time [$path slack] 4] [get_full_name [$path pin]]"
  }
}
close $out
