# Constraints of the warbl logic at its 10 MHz clock

current_design warbl_logic

set clk_period 100.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Host side
set host_inputs [get_ports {rst_n start tint[*]}]
set host_outputs [get_ports {count[*] overload busy done}]
set_input_delay -clock clk -max [expr {0.3 * $clk_period}] $host_inputs
set_input_delay -clock clk -min 0.1 $host_inputs
set_output_delay -clock clk -max [expr {0.3 * $clk_period}] $host_outputs
set_output_delay -clock clk -min 0.0 $host_outputs

# Analog channel side
# UP and DN are asynchronous comparator decisions that land on two-flop synchronisers, so their
# delay only bounds the wire to the first stage.
set channel_inputs [get_ports {up dn}]
set_input_delay -clock clk -max 2.0 $channel_inputs
set_input_delay -clock clk -min 0.1 $channel_inputs

# The packet phases, RST and CLAMP must settle within 20 ns of the clock edge, so the output
# delay takes the rest of the period.
set channel_outputs [get_ports {bs[*] br[*] tp[*] tr[*] rst_int clamp}]
set_output_delay -clock clk -max [expr {$clk_period - 20.0}] $channel_outputs
set_output_delay -clock clk -min 0.0 $channel_outputs

# On-chip variation
# The derates are 5.01 % rather than 5 %. The timer adds delays in single precision, and the
# derate read back from one path's arrivals came out at 4.99998 % with 1.05. The flow writes
# its SDC with four decimals, so a smaller step would be lost.
set_timing_derate -early 0.9499
set_timing_derate -late 1.0501
