# Maytrip sequencer timing constraints
# Units: ns and pF, as in the kit's Liberty.

# STROBE: 10 MHz, 50% duty
create_clock -name strobe -period 100.0 -waveform {0.0 50.0} [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks strobe]
set_clock_uncertainty -hold 0.05 [get_clocks strobe]

# 5% on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Kit buffer drives each input, clock too
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Gate loads of the analog core plus about 5 fF of wire
# EVAL: compare delay line, equaliser and latch clock inverters
set_load 0.015 [get_ports eval]
# EN: detect header inverter; RSEL: range switch inverter
set_load 0.010 [get_ports {en rsel}]
# BOOST_EN: D input of the wordline stage's capture latch, and the SAG pin
set_load 0.010 [get_ports boost_en]

# FLAG: launched at EVAL's fall, settled 10 ns later
# The other 2 ns cover the tree, the clock gate and the wires to the core.
set_input_delay -clock strobe -clock_fall -max 12.0 [get_ports flag]
set_input_delay -clock strobe -clock_fall -min 0.5 [get_ports flag]

# RANGE_SEL: from host logic on STROBE, settled within 20 ns of its rise
set_input_delay -clock strobe -max 20.0 [get_ports range_sel]
set_input_delay -clock strobe -min 0.1 [get_ports range_sel]

# RST_N: asynchronous, released anywhere in a period
# It clears the two synchroniser flops only; their own release is timed
# as a synchronous path. The bound keeps the clear within 10 ns.
set_input_delay -clock strobe 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency -from [get_ports rst_n] 10.0
set_false_path -hold -from [get_ports rst_n]

# EN, RSEL, BOOST_EN: settled within 10 ns of STROBE's rise
# The range switch and detect header then have 30 ns before EVAL's decision.
set_output_delay -clock strobe -max 90.0 [get_ports {en rsel boost_en}]
set_output_delay -clock strobe -min 0.0 [get_ports {en rsel boost_en}]

# EVAL: STROBE through the tree and the clock gate, a clock with no
# register behind it; bounded by the 2 ns of FLAG's input delay above
set_max_delay 2.0 -from [get_ports clk] -to [get_ports eval]
