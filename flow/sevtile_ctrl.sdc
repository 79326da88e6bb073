current_design sevtile_ctrl

# clocks
set ref_period 16.0
create_clock -name REF -period $ref_period [get_ports refclk]

# FB is counted fastest in band 0 during the search. Band 0 at VMID runs at 2336.8 MHz at ff and
# -40 C (ring bench, clean-clone sign-off run), which gives 292.1 MHz at N = 8, and 3.1 ns adds 10 %.
set fb_period 3.1
create_clock -name FB -period $fb_period [get_ports fb]
set_clock_uncertainty 0.1 [all_clocks]

# derate on both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# register bus and reset, a fifth of the REF period outside the block
set io_delay [expr {0.2 * $ref_period}]
set bus_inputs [get_ports {rst_n addr[*] write wdata[*]}]
set_input_delay $io_delay -clock REF $bus_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $bus_inputs

# register outputs and the analog controls
set outputs [get_ports {rdata[*] lock en pfd_en preset band[*] p[*]}]
set_output_delay $io_delay -clock REF $outputs
set_load 0.01 $outputs

# comparator flags, each into a two-flop synchroniser in REF
set flags [get_ports {hi lo}]
set_input_delay 0 -clock REF $flags
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $flags
set_false_path -hold -from $flags

# Gray count of FB edges into its two-flop synchroniser. Its bits must stay within one FB period
# of each other, so that every sample is one of two neighbouring counts.
set fb_pointer_sync [get_cells fb_gray_meta*]
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks FB] -to $fb_pointer_sync
set_false_path -hold -from [get_clocks FB] -to $fb_pointer_sync

# The trial count is read in REF without a synchroniser, because it is frozen READBACK REF cycles
# after the gate closes. The binary count is named too, because synthesis can merge the top Gray bit
# with the binary count's.
set trial_counter [get_cells {trial_gray* trial_count*}]
set_max_delay -ignore_clock_latency $ref_period -from $trial_counter -to [get_clocks REF]
set_false_path -hold -from $trial_counter -to [get_clocks REF]

# search gate into its two-flop synchroniser in FB
set gate_sync [get_cells {gate_fb[0]*}]
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks REF] -to $gate_sync
set_false_path -hold -from [get_clocks REF] -to $gate_sync

# The counter's clear from REF is released one REF cycle before the gate opens, while every FB
# register holds its clear value, so only its recovery is bounded, by one REF period.
set trial_clear [get_cells trial_clear*]
set_max_delay -ignore_clock_latency $ref_period -from $trial_clear -to [get_clocks FB]
set_false_path -hold -from $trial_clear -to [get_clocks FB]

# The FB edge counter leaves reset at any phase of FB. The lock detector reads only differences
# of its count, from SETTLE cycles after the loop is closed, so its reset release is bounded by
# one REF period and has no removal check.
set_max_delay -ignore_clock_latency $ref_period -from [get_ports rst_n] -to [get_clocks FB]
set_false_path -hold -from [get_ports rst_n] -to [get_clocks FB]
