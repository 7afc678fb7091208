# ============================================================================
# correction.sdc  timing constraints of the correction logic
# ============================================================================

current_design correction

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

# PH2B rises at the end of PH2, so PH1 rises 1 ns after this edge and PH2
# 12 ns after it.
set period 25.0
create_clock -name ph2b -period $period [get_ports ph2b]
set_clock_uncertainty -setup 0.2  [get_clocks ph2b]
set_clock_uncertainty -hold  0.05 [get_clocks ph2b]
set_clock_transition 0.1 [get_clocks ph2b]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set data_inputs [get_ports {code[*] backend[*] reset_n}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_load 0.01 [all_outputs]

# The code is held by the comparator output latches from PH2 rise until the
# next PH1 rise reopens them, 1 ns after the capturing edge, so its hold is
# timed against that PH1 rise. The 13 ns allows 1 ns for latch and encoder.
set_input_delay -clock ph2b -max 13.0 [get_ports {code[*]}]
set_input_delay -clock ph2b -min 1.0  [get_ports {code[*]}]

# Backend word, from registers on the same edge
set_input_delay -clock ph2b -max 10.0 [get_ports {backend[*]}]
set_input_delay -clock ph2b -min 0.0  [get_ports {backend[*]}]

# Reset release
set_input_delay -clock ph2b -max 10.0 [get_ports reset_n]
set_input_delay -clock ph2b -min 0.0  [get_ports reset_n]

set_output_delay -clock ph2b -max 10.0 [all_outputs]
set_output_delay -clock ph2b -min 0.0  [all_outputs]
