current_design calibrator_dual

set clk_period 500
set io_fraction 0.2

create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# 5% on cells and nets, for repair and report alike
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port delays count from the mean clock arrival at the registers once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]

# LONG comes from a register on CLK. BIT_RAW_A and BIT_RAW_B come from the two
# comparators' SR latches, which change shortly after the rising edge, and each is
# registered on the falling edge in its channel.
set synchronous [get_ports {LONG BIT_RAW_A BIT_RAW_B}]
set_input_delay {*}$outside -max [expr {$io_fraction * $clk_period}] $synchronous
set_input_delay {*}$outside -min 0 $synchronous

set_output_delay {*}$outside -max [expr {$io_fraction * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# RST_N and EN are asynchronous to CLK and reach both channels. Each channel
# resynchronises them by two registers, so their release needs no recovery or removal
# check, and EN also reaches DONE and BIT through gates and the health tests through
# their run enable. Every path from them is bounded to half a period instead, and the
# input delay only gives the bound a clock to start from.
set asynchronous [get_ports {RST_N EN}]
set_input_delay 0 -clock CLK $asynchronous
set_max_delay -ignore_clock_latency -from $asynchronous [expr {0.5 * $clk_period}]
set_false_path -hold -from $asynchronous
