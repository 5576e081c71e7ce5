# ---------------------------------------------------------------------------
# report_timing.tcl  setup and hold slack at one Liberty corner
# ---------------------------------------------------------------------------

read_db $::env(FINAL_ODB)
read_liberty $::env(CORNER_LIB)

# Only this corner's Liberty is loaded, so no derived latency mixes corners.
set ::clock_tree_built 1
read_sdc $::env(FOLD_SEQUENCER_SDC)
read_spef $::env(FINAL_SPEF)

# Anything between the markers fails the bench.
puts "check_setup start"
check_setup -verbose
puts "check_setup end"

# worst paths, for the record
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
puts "timing report complete"
