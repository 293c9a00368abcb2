# ============================================================================
# constraint.sdc    Clock and port budgets of the March C engine
# ============================================================================

current_design rf_bist

# ---------------------------------------------------------------- clock

create_clock -name CLK -period 10.0 [get_ports CLK]

# ---------------------------------------------------------------- inputs

set data_inputs [get_ports {RA_IN[*] WA_IN[*] WD_IN[*] WE_IN MS_IN BIST_START}]

# DOUT leaves the macro at its access time, 2.87 ns at ss and -40 C on the extracted core
set_input_delay -clock CLK -max 2.9 [get_ports {DOUT[*]}]
# DOUT first moves 0.86 ns after the edge at ff and -40 C, which bounds its hold
set_input_delay -clock CLK -min 0.85 [get_ports {DOUT[*]}]
# Core logic around the macro launches the pins early in the cycle
set_input_delay -clock CLK -max 2.0 $data_inputs
set_input_delay -clock CLK -min 0.2 $data_inputs

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {DOUT[*]}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $data_inputs

# ---------------------------------------------------------------- outputs

set macro_pins [get_ports {RA[*] WA[*] WD[*] WE MS}]

# The macro samples these in kit sg13g2_dfrbpq_1 input registers
set_output_delay -clock CLK -max 1.0 $macro_pins
set_output_delay -clock CLK -min 0.0 $macro_pins
# The result pins go to the tester through core logic, which takes 2 ns of the cycle
set_output_delay -clock CLK -max 2.0 [get_ports {BIST_PASS BIST_DONE}]
set_output_delay -clock CLK -min 0.0 [get_ports {BIST_PASS BIST_DONE}]

# One register D pin and its wire to the macro edge
set_load 0.01 [all_outputs]
