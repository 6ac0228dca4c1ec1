current_design rq_seq

# 1 MHz; the chip's clock must have edges of 1.2 ns or less at the pin, since the first
# clock buffers' inputs are held to the library's 1.5 ns
set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 1.2 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# pins from the chip's registers on the same clock
set pins [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $pins
set_input_transition 1.2 [get_ports clk]
set_input_delay -max [expr 0.3 * $period] -clock clk $pins
set_input_delay -min 1.0 -clock clk $pins

# Every line but busy enters an rq_ls shifter or a thin switch gate at the far end of an array up
# to 0.9 mm long, about 0.2 pF with its wire. A line must settle within 10 ns of the clock edge that
# moves it, and never move ahead of that edge, so that all the lines of one slot change together.
set lines [get_ports {sel_n* sel_p* idac_on idac_en trim_q* out_en dump_en n_on p_on iso_n_en iso_p_en dis}]
set sampling [get_ports {smp_n* smp_p*}]
set sampling_b [get_ports smpb_n*]
set_load 0.2 [concat $lines $sampling $sampling_b]
set_output_delay -max [expr $period - 10.0] -clock clk $lines
set_output_delay -min 0.0 -clock clk $lines

# The sampling lines are the clock gated by a low-transparent latch and an AND gate (smpb_n
# inverted after it). Each edge is timed from the clock edge that makes it: a sampling line rises
# within 10 ns of the rising edge and falls within 10 ns of the falling edge, and never ahead of it.
# Nothing times an smpb_n against its smp_n: the charge-mismatch figures hold for the two
# switching together, and an smp_n that falls after its smpb_n rises leaves the N cell low.
set_output_delay -max [expr $period - 10.0] -clock clk -rise $sampling
set_output_delay -min 0.0 -clock clk -rise $sampling
set_output_delay -max [expr $period - 10.0] -clock clk -fall $sampling_b
set_output_delay -min 0.0 -clock clk -fall $sampling_b
set_output_delay -max [expr $period - 10.0] -clock clk -fall -clock_fall -add_delay $sampling
set_output_delay -min 0.0 -clock clk -fall -clock_fall -add_delay $sampling
set_output_delay -max [expr $period - 10.0] -clock clk -rise -clock_fall -add_delay $sampling_b
set_output_delay -min 0.0 -clock clk -rise -clock_fall -add_delay $sampling_b

# A latch output passes the AND gate only while clk is high, when the latch is closed, so it never
# moves a sampling line. Its timing is the latch's setup to the rising edge, which stays timed.
set_false_path -from [all_registers -level_sensitive] -to [concat $sampling $sampling_b]

# busy goes to the chip's logic
set_load 0.02 [get_ports busy]
set_output_delay -max [expr 0.3 * $period] -clock clk [get_ports busy]
set_output_delay -min 0.0 -clock clk [get_ports busy]
