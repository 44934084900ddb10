current_design dalsine_logic

# clocks
create_clock -name clk -period 4.0 [get_ports clk]
create_clock -name clk_cal -period 20.0 [get_ports clk_cal]

# the two clocks come from separate pins, and every crossing goes through a two-flop synchroniser
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks clk_cal]

# jitter, and skew against the receivers that clock the latches and the comparator
set_clock_uncertainty 0.1 [all_clocks]
set_clock_transition 0.15 [all_clocks]

# inputs come from on-chip receivers, and each output drives a latch or switch gate over its wire
set_input_transition 0.15 [all_inputs]
set_load 0.02 [all_outputs]

# 5% on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# phase word
# word changes at the falling edges of clk at the pins, half a period from the edge that samples it
set_input_delay 2.0 -clock clk [get_ports {word[*]}]

# decoded code into the retiming latches
# the latches open a gate delay after the falling edge of clk at this pin and close 1.1 to 1.3 ns
# later, so the code must settle by that edge and hold until 1.3 ns after it
set_output_delay -max 0.0 -clock clk -clock_fall [get_ports {a[*] m[*] l[*]}]
set_output_delay -min -1.3 -clock clk -clock_fall [get_ports {a[*] m[*] l[*]}]

# comparator decision
# the sense latch evaluates from the falling edge of clk_cal, with 4 ns allowed for it and the sr
# latch behind it, and the sr latch holds the decision past the next rising edge
set_input_delay -max 4.0 -clock clk_cal -clock_fall [get_ports cmp]
set_input_delay -min 0.0 -clock clk_cal -clock_fall [get_ports cmp]

# calibration outputs into the analog side
# the comparator captures pre and stb while clk_cal is low and integrates from the falling edge, so
# every output must settle 0.5 ns before that edge and hold 0.2 ns past the rising edge that closes
# the capture latches
set calibration_outputs [get_ports {trim[*] calsel[*] repsel[*] fsi[*] pre stb calen ready cal_err}]
set_output_delay -max 10.5 -clock clk_cal $calibration_outputs
set_output_delay -min -0.2 -clock clk_cal $calibration_outputs

# static and synchronised pins
# rst_n asserts asynchronously and is released through the reset synchronisers, cal_en passes its
# own synchroniser, and fs is static whenever the search samples it
set_false_path -from [get_ports {rst_n cal_en fs[*]}]
