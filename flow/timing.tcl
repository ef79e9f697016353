# make run supplies the flow's own variables (RESULTS_DIR, SDC_FILE and the Liberty lists)
set corner $::env(TIMING_CORNER)

read_db $::env(RESULTS_DIR)/6_final.odb
foreach library $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $library
}
read_spef $::env(RESULTS_DIR)/6_final.spef
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# derate again here, so the figures never rest on the SDC keeping it
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# a port left without delay, or an endpoint without a check, stops the run
sta::redirect_string_begin
check_setup -verbose
set problems [sta::redirect_string_end]
if { $problems ne "" } {
  puts $problems
  error "check_setup is not clean at $corner"
}

# every endpoint, recovery and removal included
report_checks -path_delay max -group_path_count 1000 -format end -digits 3
report_checks -path_delay min -group_path_count 1000 -format end -digits 3
report_checks -path_delay min_max -format full_clock_expanded -digits 3

# the parser takes no report that stops short of this line
puts "timing done at $corner"
