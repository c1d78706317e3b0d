# OpenSTA script of tests/test_liberty.py: read one Liberty view ($::env(LM_LIB)), link a tiny design
# around twin_rf16x8 and time a read (rwl -> dout), a precharge (pc -> dout) and a write (din vs wwl fall).
read_liberty $::env(LM_LIB)
read_verilog $::env(LM_TOP)
link_design liberty_top
create_clock -name phase -period 6 [get_ports {wwl_a[0] wwl_b[0]}]
set_input_delay 3.4 -clock phase [get_ports {rwl_a* rwl_b* din_a* din_b* we_a we_b pc}]
set_output_delay 0 -clock phase [get_ports {dout_a* dout_b*}]
set_load 0.005 [get_ports {dout_a* dout_b*}]
set_input_transition 0.16 [all_inputs]
report_checks -from [get_ports {rwl_a[0]}] -to [get_ports {dout_a[7]}] -format full -digits 4
report_checks -from [get_ports pc] -to [get_ports {dout_b[3]}] -format full -digits 4
report_checks -to [get_pins {rf/din_a[2]}] -path_delay min_max -digits 4
report_checks -to [get_pins {rf/we_b}] -path_delay min_max -digits 4
