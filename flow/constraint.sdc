# sar_control constraints

# Fast mode, 24 cycles a sample at 2.4 MS/s
set clk_period 17.36

# Clocks
create_clock -name clk -period $clk_period [get_ports clk]

# LATCH is CLK gated by a falling-edge flop. Trace its latency through the gate only, because OpenSTA
# otherwise runs it through the enable flop's clock-to-output arc.
create_generated_clock -name latch -source [get_ports clk] -combinational [get_ports latch]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# Every pin meets a kit buffer, on the analog side or in the chip. 10 fF stands for its input and the wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n start mode comp_p comp_n}]
set_load 0.01 [all_outputs]

# Comparator outputs
# The comparator decides within 3 ns of the LATCH edge at its slow corner, and its sg13g2_buf_1 output
# buffer adds at most 0.5 ns. OpenSTA counts these delays from LATCH at the pin, the gated clock's latency
# included, and the decision is taken on the falling CLK edge. An output may move right at the LATCH edge.
set comparator [get_ports {comp_p comp_n}]
set_input_delay -clock latch -max 3.5 $comparator
set_input_delay -clock latch -min 0.0 $comparator

# Analog controls
# The DAC and the switches need each control settled half a period after the edge that launched it,
# so every control is checked against both CLK edges.
set analog [get_ports {sample_top sample chop fast dac_p[*] dac_n[*]}]
set_output_delay -clock clk -max 0.0 $analog
set_output_delay -clock clk -min 0.0 $analog
set_output_delay -clock clk -clock_fall -max 0.0 -add_delay $analog
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay $analog

# Word and done
# The chip's logic takes them on the next rising CLK edge and keeps half the period for itself.
set word [get_ports {data[*] done}]
set_output_delay -clock clk -max [expr {$clk_period / 2}] $word
set_output_delay -clock clk -min 0.0 $word

# Asynchronous inputs
# start and mode enter two-flop synchronisers. Once rst_n is released, every flop but the synchronisers'
# first stages loads its own reset value again, so a release near a clock edge is harmless. None of the
# three keeps a clock relationship, and a bound of a quarter period only keeps their wiring short.
set asynchronous [get_ports {rst_n start mode}]
set_input_delay -clock clk 0.0 $asynchronous
set_max_delay -ignore_clock_latency [expr {$clk_period / 4}] -from $asynchronous
set_false_path -hold -from $asynchronous
