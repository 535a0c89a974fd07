set results $::env(FLOW_RESULTS)
set report $::env(FLOW_STA_REPORT)

define_corners slow fast
foreach library $::env(SLOW_LIB_FILES) {
  read_liberty -corner slow $library
}
foreach library $::env(FAST_LIB_FILES) {
  read_liberty -corner fast $library
}

read_verilog $results/6_final.v
link_design $::env(DESIGN_NAME)
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# one section per corner and check, each headed by its own line for the parser
close [open $report w]
foreach scene {slow fast} {
  foreach delay {max min} {
    set channel [open $report a]
    puts $channel "section $scene $delay"
    close $channel
    report_checks -path_delay $delay -scenes $scene -format slack_only -digits 3 >> $report
  }
}
