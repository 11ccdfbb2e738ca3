# ============================================================================
# slack.tcl: worst slack of the routed decimator at one corner
# ============================================================================

read_db      $::env(SLACK_ODB)
read_liberty $::env(SLACK_LIB)
read_sdc     $::env(SLACK_SDC)
set_propagated_clock [all_clocks]

# parasitics of this corner
define_process_corner -ext_model_index 0 $::env(SLACK_CORNER)
extract_parasitics -ext_model_file $::env(SLACK_RCX)
write_spef $::env(SLACK_SPEF)
read_spef  $::env(SLACK_SPEF)

# figures in ns
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
