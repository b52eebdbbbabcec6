# Sign-off timing of the routed sequencer at ONE kit corner (env SEQ_LIB: its Liberty), from the
# flow's final database and its extracted parasitics, with a 5% derate early and late.
# Prints "worst_setup_ns = X" and "worst_hold_ns = X" for benches/flow.py.
read_liberty $::env(SEQ_LIB)
read_db $::env(SEQ_ODB)
read_sdc $::env(SEQ_SDC_FINAL)
set_propagated_clock [get_clocks {clk refresh}]
read_spef $::env(SEQ_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "worst_setup_ns = [format %.4f [worst_slack -max]]"
puts "worst_hold_ns = [format %.4f [worst_slack -min]]"
