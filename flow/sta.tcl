# ------------------------------------------------------------------------------
# sta.tcl  worst slack of the routed sequencer at one corner
# ------------------------------------------------------------------------------

set results $::env(RESULTS_DIR)
set check   $::env(CHECK)

read_liberty $::env(LIBERTY)
read_verilog $results/6_final.v
link_design annexbias_seq

read_sdc flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

report_parasitic_annotation
report_checks -path_delay $check -group_path_count 3 -format full_clock_expanded -digits 3

# An empty timing graph reports an infinite slack, which is no result.
set slack [worst_slack -$check]
if {abs($slack) > 1e6} {
    error "no constrained path for the $check check"
}
puts "worst_slack_ns [format %.3f $slack]"
