# CLOCK
# OCLK rises once per conversion at 41 MS/s.
set period 24.39
create_clock -name oclk -period $period [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]

# DATA INPUTS
# The latest, d1_select, settles after CMP1 rises 6.1 ns ahead of OCLK, so 85% leaves 2.4 ns to
# the comparators and the D1 decoder. The earliest change is HOLD's, from the wake count that is
# clocked by OCLK's falling edge, 12.5% of the period after the rising one.
set data_inputs [get_ports {therm[*] d1_select[*] d2 hold}]
set_input_delay -max [expr {0.85 * $period}] -clock oclk $data_inputs
set_input_delay -min [expr {0.125 * $period}] -clock oclk $data_inputs

# ENABLE
# The clear stops OCLK, and after its release the sequencer gives OCLK's first rising edge no
# sooner than 9.15 ns (1.5 CLK4 periods), so the release has 60% of the period and no removal check.
set_input_delay -max [expr {0.6 * $period}] -clock oclk [get_ports enable]
set_false_path -hold -from [get_ports enable]

# OUTPUTS
# Half a period is left to the loop filter's logic outside the macro.
set_output_delay -max [expr {0.5 * $period}] -clock oclk [all_outputs]
set_output_delay -min 0 -clock oclk [all_outputs]
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
