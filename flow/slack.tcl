# Slack of the routed controller at one corner

# Load one corner's Liberty, the routed design and its extraction
foreach library $::env(DRATO_LIBERTY) {
  read_liberty $library
}
read_db $::env(DRATO_ODB)
read_spef $::env(DRATO_SPEF)

# Read the constraints against the built tree
set ::clock_tree_built 1
read_sdc $::env(DRATO_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -late 1.05
set_timing_derate -early 0.95
# Reread the extraction, since loads set after it are timed wrongly.
read_spef $::env(DRATO_SPEF)

# Print what the figures rest on
report_parasitic_annotation
check_setup -verbose
report_checks -path_delay min_max -group_path_count 3 -format end
report_checks -path_delay max -fields {slew cap fanout}
report_checks -path_delay min -fields {slew cap fanout}

# Print the worst slack of every path group in seconds.
# Each search frees the path ends of the one before, so read each at once.
puts "drato_slack corner $::env(DRATO_CORNER)"
foreach side {max min} {
  foreach group [sta::path_group_names] {
    set ends [find_timing_paths -path_delay $side -path_group [list $group] -group_path_count 1]
    if {[llength $ends] == 0} continue
    set end [lindex $ends 0]
    puts "drato_slack $side [string map {{ } _} $group] [$end slack] [get_full_name [get_property $end endpoint]]"
  }
}
puts "drato_slack end"
