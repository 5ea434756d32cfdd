# ============================================================================
# constraint.sdc : tsia_logic at 1 MHz between level shifters
# ============================================================================
# Ports by wildcard (all inputs but clk, all outputs), so ports added to the
# RTL are constrained without edits. Units: ns, pF.
current_design tsia_logic

# ---- Clock -----------------------------------------------------------------
set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---- Derates ---------------------------------------------------------------
# 5% on cells and nets, early and late.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- Ports -----------------------------------------------------------------
# Level shifters drive every input (clk too) and load every output.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load         0.010 [all_outputs]
set_max_fanout   8     [current_design]

# ---- Port budgets ----------------------------------------------------------
# 20% of the period each way, from the registers' mean clock arrival once the
# tree is built (plain -clock before it).
source /opt/signoff/sdc.tcl
set io_max  [expr {0.2 * $clk_period}]
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max $io_max [all_inputs -no_clocks]
set_input_delay  {*}$outside -min 0.0     [all_inputs -no_clocks]
set_output_delay {*}$outside -max $io_max [all_outputs]
set_output_delay {*}$outside -min 0.0     [all_outputs]
