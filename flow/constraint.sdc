# Calibration controller constraints
current_design drato_cal

# Time the tester clock at 20 ns, fifty times faster than its 1 MHz default:
# the slack then still holds for a chip that runs the controller from a faster
# clock, where 1000 ns would leave every path hundreds of ns to spare.
set ref_period 20.0
# Time DRATO's clock at 200 kHz, above its 180 kHz ceiling.
set osc_period 5000.0
# Budget a fifth of the tester period to the outside on each side.
set io_budget [expr {0.2 * $ref_period}]

# Create clocks
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name osc_clk -period $osc_period [get_ports osc_clk]

# Separate the clocks: every signal between them passes a two-flop synchroniser,
# and err_timeout shows the osc_clk flag ref_lost as a level.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks osc_clk]

# Set drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Count port budgets from the mean clock arrival once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk_ref]
set tester_inputs [get_ports {rst_n start measure ft_in[*] target[*]}]
set_input_delay {*}$outside -max $io_budget $tester_inputs
set_input_delay {*}$outside -min 0.0 $tester_inputs
set_output_delay {*}$outside -max $io_budget [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
