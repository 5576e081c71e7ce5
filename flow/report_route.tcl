# ---------------------------------------------------------------------------
# report_route.tcl  detailed-route DRC and antennas of the final layout
# ---------------------------------------------------------------------------

read_db $::env(FINAL_ODB)

drt::check_drc -output_file $::env(DRC_REPORT)
check_antennas -report_file $::env(ANTENNA_REPORT)

puts "route report complete"
