# girdlesigma digital top timing

current_design girdlesigma_digital

# Clock from the microcontroller, 1.024 MHz
create_clock -name clk -period 976.5625 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# The comparator's bit changes within 50 ns of the rising edge
set_input_delay -clock clk -max 50 [get_ports bs]
set_input_delay -clock clk -min 0 [get_ports bs]

# Reset, recal, osr and lp come from registers of the microcontroller on the same clock
set microcontroller_inputs [get_ports {rst_n recal osr[*] lp}]
set_input_delay -clock clk -max 100 $microcontroller_inputs
set_input_delay -clock clk -min 0 $microcontroller_inputs

# The front end takes trim, cal_short and modulator_lp at the falling edge
# cal_done and cal_sat go to the microcontroller, but are held to the falling
# edge too, which comes before its read.
set front_end_outputs [get_ports {trim[*] cal_short modulator_lp cal_done cal_sat}]
set_output_delay -clock clk -clock_fall -max 10 $front_end_outputs
set_output_delay -clock clk -clock_fall -min 0 $front_end_outputs

# The microcontroller reads the words at the next rising edge
set microcontroller_outputs [get_ports {data[*] valid settled}]
set_output_delay -clock clk -max 100 $microcontroller_outputs
set_output_delay -clock clk -min 0 $microcontroller_outputs
