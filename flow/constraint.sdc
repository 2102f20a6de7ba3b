# ---------------------------------------------------------------------------
# constraint.sdc    self-test controller timing, 17 MHz sample clock
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------
# The sample clock is high for 10 ns of its 58.8 ns. Every register of
# the controller takes the falling edge at 10 ns, so register paths get
# the whole period and port paths count to or from that edge.
create_clock -name clk -period 58.8 -waveform {0.0 10.0} [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---------------------------------------------------------------------------
# Derates
# ---------------------------------------------------------------------------
# 5% on cells and nets, both ways
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ---------------------------------------------------------------------------
# Drivers and loads
# ---------------------------------------------------------------------------
set host_inputs     [get_ports {rst_n start}]
set comparator_bit  [get_ports sample_bit]
set dac_code        [get_ports {dither[*]}]
set host_outputs    [get_ports {stream_data stream_valid done}]

# A pad's input buffer stands in for the host's drive, the comparator's
# output buffer for the bit's.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $host_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $comparator_bit

# DAC switch gates with 100 um of wire, and a pad's data input with the
# route to the pad ring
set_load 0.010 $dac_code
set_load 0.020 $host_outputs

# ---------------------------------------------------------------------------
# Comparator bit, on chip
# ---------------------------------------------------------------------------
# The comparator evaluates from the rising edge and decides within 5 ns,
# or 5.76 ns as drawn at ss_cold, and its clock lags the pin by 0.29 ns.
# Its SR latch then holds the bit until the next evaluation. The bit is
# therefore budgeted 7 ns after the rise, which leaves 3 ns before the
# falling edge, and held until 0.3 ns after the next rise.
set_input_delay -clock clk -max 7.0 $comparator_bit
set_input_delay -clock clk -min 0.3 $comparator_bit

# ---------------------------------------------------------------------------
# Host ports, off chip
# ---------------------------------------------------------------------------
# The host is assumed to run on the same 17 MHz clock. It changes rst_n
# and start at least 1 ns and at most 5 ns after the rising edge, pads
# and board included. It takes the stream on the rising edge, and its
# pad, board and setup time use 20 ns of the 48.8 ns low phase before
# that edge. Its hold time is 2 ns.
set_input_delay  -clock clk -max  5.0 $host_inputs
set_input_delay  -clock clk -min  1.0 $host_inputs
set_output_delay -clock clk -max 20.0 $host_outputs
set_output_delay -clock clk -min -2.0 $host_outputs

# ---------------------------------------------------------------------------
# DAC code, on chip
# ---------------------------------------------------------------------------
# The code leaves on the falling edge and must settle within the DAC's
# 45 ns before the comparator evaluates at the next rising edge.
set_output_delay -clock clk -max 45.0 $dac_code
set_output_delay -clock clk -min  0.0 $dac_code
