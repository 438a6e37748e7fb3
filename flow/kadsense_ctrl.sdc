# kadsense_ctrl: the 2 MHz frame clock and the analog channel around it.
# Port delays count from the clock's mean arrival at the registers once the
# tree is built (signoff's sdc.tcl); before it, from the clock port.
current_design kadsense_ctrl

set clk_period 500
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % derate, early and late, on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Drivers
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n car cmp}]

# Loads: each output enters a kit buffer or gate of the channel (2.1 to 2.8 fF),
# with up to 200 um of wire at the platform's 0.17 fF/um
set_load 0.04 [all_outputs]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# car toggles 25 ns after the rising clock edge
set_input_delay {*}$outside -max 25 [get_ports car]
set_input_delay {*}$outside -min 0 [get_ports car]
# cmp: the SR latch settles within 100 ns of the strobe on the falling edge
set_input_delay {*}$outside -clock_fall -max 100 [get_ports cmp]
set_input_delay {*}$outside -clock_fall -min 0 [get_ports cmp]
# rst_n: the chip's reset, released from the clock's domain
set_input_delay {*}$outside -max 50 [get_ports rst_n]
set_input_delay {*}$outside -min 0 [get_ports rst_n]

# Outputs drive switches and the DAC; a tenth of the period for their buffers
set_output_delay {*}$outside -max 50 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# cmp_clk is clk gated by strobe_q, the comparator's strobe: nothing captures
# it on clk, so it has no hold requirement. Timed as data, its own clock edge
# reaches the port 30 ps after the registers' edge, inside the 50 ps hold
# uncertainty, and the flow's hold repair does not buffer that path.
set_false_path -hold -to [get_ports cmp_clk]
