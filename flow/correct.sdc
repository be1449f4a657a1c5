# correct: CKO at 10 MHz
current_design correct

set period 100.0
create_clock -name cko -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks cko]
set_clock_uncertainty -hold 0.05 [get_clocks cko]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# stage 1 and stage 3 decide near the rising edge, stage 2 and the flash near the falling edge; each SR latch
# holds its decision for a whole period, and the logic takes it half a period later
set rising [get_ports {raw[0] raw[1] raw[4] raw[5]}]
set falling [get_ports {raw[2] raw[3] raw[6] raw[7] raw[8] raw[9] raw[10] raw[11] raw[12]}]
set_input_delay -clock cko -max 10.0 $rising
set_input_delay -clock cko -min -5.0 $rising
set_input_delay -clock cko -clock_fall -max 10.0 $falling
set_input_delay -clock cko -clock_fall -min -5.0 $falling

# PD enters asynchronously and RUN comes from CLK, a few gate delays ahead of CKO. Only the count's lowest
# bit can split when RUN rises near an edge, and VALID waits seven more edges, so both get a bound and no
# hold check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {pd run}]
set_false_path -hold -from [get_ports {pd run}]

set_output_delay -clock cko -max 20.0 [all_outputs]
set_output_delay -clock cko -min 0.0 [all_outputs]
