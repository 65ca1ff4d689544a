# ------------------------------------------------------------------------------
# constraint.sdc -- kq_ctrl at the 48 MHz reference clock
# ------------------------------------------------------------------------------

current_design kq_ctrl

create_clock -name ref_clock -period 20.833 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks ref_clock]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# The write bus and rst_n come from registers of the microcontroller on the
# same clock, and ready goes back to one. en and code drive the macro's
# static inputs, so they take the same budget.

set_input_delay  4.0 -clock ref_clock [get_ports {rst_n wr en_d code_d[*]}]
set_output_delay 4.0 -clock ref_clock [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n wr en_d code_d[*]}]
set_load 0.01 [all_outputs]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
