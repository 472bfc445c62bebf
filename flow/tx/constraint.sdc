# ASAP7 units: ps and fF
create_clock -name clock_1p5 -period 666 [get_ports clock_1p5]

# On the buffer after the word clock's own divider register, because the tree
# builder fails on a generated clock at a register output
create_generated_clock -name word_clock -source [get_ports clock_1p5] -divide_by 2 \
  [get_pins word_clock_buffer/Y]

# The word clock reaches its registers a few hundred ps after clock_1p5, so every
# word is taken on the clock_1p5 edge that starts the next word (tx_gearbox and
# swing), two clock_1p5 periods after its launch.
set_multicycle_path -setup -end 2 -from [get_clocks word_clock] -to [get_clocks clock_1p5]
set_multicycle_path -hold -end 1 -from [get_clocks word_clock] -to [get_clocks clock_1p5]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The resets reach a thousand flops. Branches of at most 32 loads (above the
# clock tree's leaves) leave the detailed router less to repair than the 60 to
# 95 loads it gets without a limit.
set_max_fanout 32 [current_design]

# Ports
# 30 % of each period is left outside the die. The core runs on the word clock
# from this die's pin, through a clock tree like ours (170 ps at the slow
# corner), so its inputs change no earlier than 15 % of the word period after it.
set word_inputs [get_ports {user_word[*] reg_write reg_address[*] reg_write_data[*]}]
set_input_delay -clock word_clock -max 400 $word_inputs
set_input_delay -clock word_clock -min 200 $word_inputs
set_output_delay -clock word_clock -max 400 [get_ports {reg_read_data[*]}]
set_output_delay -clock word_clock -min 0 [get_ports {reg_read_data[*]}]
set_output_delay -clock clock_1p5 -max 200 [get_ports {tx_word[*] swing[*]}]
set_output_delay -clock clock_1p5 -min 0 [get_ports {tx_word[*] swing[*]}]

# reset_n is asserted at any time and released through a synchroniser in each
# domain, so it keeps only a bound
set_max_delay 666 -ignore_clock_latency -from [get_ports reset_n]
set_false_path -hold -from [get_ports reset_n]
