# OpenSTA on the routed block: kit + our typical Liberty, routed parasitics,
# the block's SDC.  block.py passes the files in the environment.
foreach lib $::env(BLOCK_LIBS) { read_liberty $lib }
read_verilog $::env(BLOCK_NETLIST)
link_design $::env(BLOCK_TOP)
read_spef $::env(BLOCK_SPEF)
read_sdc $::env(BLOCK_SDC)

# The loops as OpenSTA lists them; block.py checks each against the SDC cuts.
puts "LOOPS-BEGIN"
check_setup -loops -verbose
puts "LOOPS-END"
report_disabled_edges

report_checks -path_delay max -group_path_count 20 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 5 -digits 3
puts "WORST-MAX [sta::format_time [sta::worst_slack_cmd max] 3]"
puts "WORST-MIN [sta::format_time [sta::worst_slack_cmd min] 3]"
puts STA-DONE
