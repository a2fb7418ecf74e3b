# ----------------------------------------------------------------------------
# constraint.sdc  Timing constraints of the range controller
# ----------------------------------------------------------------------------

current_design pura_ctl

# ------------------------------------------------ clock
set period [expr {1.0e9 / 32768.0}]
create_clock -name clock -period $period [get_ports CLK]

# The flow repairs against the same 5% derate that the layout is judged with
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------ pins
# Every input is asynchronous to CLK and meets a synchroniser or the
# combinational range select; the outputs go to analog blocks and the host
# with no clock.
set_false_path -from [get_ports {EN AUTO RANGE ATT REL}]
set_false_path -to   [get_ports {SEL_LO SEL_HI RANGE_ACT RST}]

set_input_transition 1.0  [all_inputs]
set_load             0.02 [all_outputs]
