current_design lysynth_logic

# clocks
create_clock -name ref_clk -period 10.0 [get_ports ref_clk]
create_clock -name div_clk -period 8.5 [get_ports div_clk]

# word_clk is the same divider output, wired to its own pin, and clocks only the word register
create_clock -name word_clk -period 8.5 [get_ports word_clk]

# The two pins take one net from the divider, and their wires may differ by up to 0.2 ns.
set_clock_uncertainty 0.2 -from [get_clocks div_clk] -to [get_clocks word_clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set analog_outputs [get_ports {pd cp_enable hold band[*] out_enable}]
set status_outputs [get_ports {lock irq}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# The bridge launches the APB signals from its own ref_clk flops, so 30 % of the period goes to its clock-to-output and wiring.
set_input_delay 3.0 -clock ref_clk $apb_inputs

# The bridge samples prdata, pready and pslverr at the next ref_clk edge, so 30 % of the period is kept for its wiring and setup.
set_output_delay 3.0 -clock ref_clk $apb_outputs

# The analog controls change at most once a reference cycle, and the blocks that take them are next to the logic.
set_output_delay 2.0 -clock ref_clk $analog_outputs

# lock and irq go to the system's status and interrupt logic on ref_clk, with the same 30 % as the bus.
set_output_delay 3.0 -clock ref_clk $status_outputs

# The extracted divider takes a new word from 0.10 to 1.86 ns after div at every corner (flow/word_window.toml,
# written by make divider-window), so p must change inside that window.
set_output_delay -max [expr 8.5 - 1.86] -clock word_clk [get_ports {p[*]}]
set_output_delay -min -0.10 -clock word_clk [get_ports {p[*]}]

# crossings
# cells are named through the kept hierarchy
# Every crossing lands on the first stage of a synchroniser or on a word held stable by the toggle handshake.
# Each is bounded without clock latency instead of being timed against the other clock's edges, and its hold check is
# met by any path, because the synchroniser tolerates an arrival at any time.
proc crossing { delay from to } {
    set_max_delay -ignore_clock_latency $delay -from $from -to $to
    set_min_delay -ignore_clock_latency 0.0 -from $from -to $to
}

# rst_n is asynchronous to both clocks and reaches only the two reset synchronisers
crossing 5.0 [get_ports rst_n] [get_cells {ref_reset/* div_reset/*}]

# request and acknowledge toggles, within half a div_clk period
crossing 4.25 [get_cells {word_transfer/request$*}] [get_cells {word_transfer/request_meta$*}]
crossing 4.25 [get_cells {word_transfer/taken$*}] [get_cells {word_transfer/acknowledge_meta$*}]

# The held word is stable for two div_clk cycles before it is taken, so one div_clk period bounds it.
crossing 8.5 [get_cells {word_transfer/held*}] [get_cells {word_transfer/target*}]

# The Gray count is sampled on both ref_clk edges. A bound of a quarter reference period keeps the offset sample clear
# of the div edges, which in lock fall on the rising edges of ref_clk. Synthesis merges the top Gray bit with the
# binary count's, so the whole counter is the source.
crossing 2.5 [get_cells {div_edges/*}] [get_cells {sampler/aligned_meta* sampler/offset_meta*}]
