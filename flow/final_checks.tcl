# Routed sequencer design rule and antenna checks

read_db $::env(FLOW_ODB)

# Check the final wiring against the router's rules
drt::check_drc -output_file $::env(FLOW_DRC_REPORT)

# Check the antenna ratios of every net
check_antennas -report_file $::env(FLOW_ANTENNA_REPORT)
