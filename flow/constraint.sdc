# ----------------------------------------------------------------------------
# constraint.sdc  40 MHz constraints of the sequencer
# ----------------------------------------------------------------------------
current_design sequencer

# ---- clock -----------------------------------------------------------------
set clk_period 25.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---- inputs ----------------------------------------------------------------
# Frame settings and start come from registers on the same clock, and rst_n
# is timed like them for recovery and removal.
set data_inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $data_inputs
set_input_delay -max 5.0 -clock clk $data_inputs
set_input_delay -min 0.5 -clock clk $data_inputs

# ---- outputs ---------------------------------------------------------------
# Each line drives a kit buffer or inverter (5.3 fF at most). The 20 fF load
# also covers a level shifter input (about 10 fF) and its wire.
set_load 0.02 [all_outputs]
set_output_delay -max 5.0 -clock clk [all_outputs]
set_output_delay -min 0.5 -clock clk [all_outputs]
