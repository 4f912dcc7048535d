# Worst setup and hold slack of the routed top-up logic at one Liberty corner, with its parasitics and
# the SDC's 5 % derate. Run by flow/run.sh as: openroad -exit -no_init slack.tcl, with RESULTS, LIB and
# NAME in the environment. Prints "slack_NAME_ns = X": the smaller of the worst setup and hold slack.
set results $::env(RESULTS)
read_db $results/6_final.odb
read_liberty $::env(LIB)
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
puts "setup_$::env(NAME)_ns = [format %.4f $setup]"
puts "hold_$::env(NAME)_ns = [format %.4f $hold]"
puts "slack_$::env(NAME)_ns = [format %.4f [expr {min($setup, $hold)}]]"
