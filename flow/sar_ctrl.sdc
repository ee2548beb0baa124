# ---------------------------------------------------------------------------
# sar_ctrl.sdc  timing constraints of the conversion control
# ---------------------------------------------------------------------------

current_design sar_ctrl

# Clock
set period 25.0
create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks CLK]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Pins of the column
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Digital inputs, launched by the chip's own logic on CLK rising
set digital [get_ports {RST_N RUN ACT[*] WE WADDR[*] WDATA}]
set_input_delay -clock CLK -max 5.0 $digital
set_input_delay -clock CLK -min 1.0 $digital

# DOUT is decided after EN rises at CLK falling, and must settle within 10 ns
# (the frame budget of EN to DOUT)
set_input_delay -clock CLK -clock_fall -max 10.0 [get_ports DOUT]
set_input_delay -clock CLK -clock_fall -min 1.0 [get_ports DOUT]

# Analog controls and codes
set_output_delay -clock CLK -max 5.0 [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]
