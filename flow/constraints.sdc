# ustro_logic constraints, in ps and fF
current_design ustro_logic

# clocks, with literal periods because the flow reads the first one for ABC's delay target
create_clock -name clkword -period 1280 [get_ports clkword]
create_clock -name clk1g56 -period 640 [get_ports clk1g56]
set word_period [get_property [get_clocks clkword] period]

# The third div2 makes clkword from clk1g56, so every clkword edge follows a clk1g56 rising edge
# by that stage's delay. With the devices' junctions and contacts in, runs of the tree deck give
# up to 61 ps at ss for a stage (24 to 28 ps at ff before them); the range below adds the logic's
# clock pin load on the third.
set_clock_latency -source -early 20 [get_clocks clkword]
set_clock_latency -source -late 80 [get_clocks clkword]

set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# 5% on every cell and net, early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# ports
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [all_inputs]
set_load 2.0 [all_outputs]
# the boost and trim bits gate wide slice switches in the output stage
set_load 6.0 [get_ports {boost[*] trim_sign trim_mag[*] cmp_trim_sign cmp_trim[*]}]

# The host bus, the monitor and the register block share clkword, so each side keeps half a period.
# The host's registers sit behind a clock tree like ours, so their outputs hold for 100 ps.
set host_inputs [get_ports {bus_addr[*] bus_wdata[*] bus_write bus_read mon_done mon_score[*]}]
set_input_delay -clock clkword -max [expr {$word_period / 2}] $host_inputs
set_input_delay -clock clkword -min 100 $host_inputs

# The comparator answers a cmp_clk rise that this logic launched within half a word clock, and its
# latch holds cmp_out until the next rise. trim_vote samples cmp_out on the edge that raises cmp_clk
# again, which is a divider of at least two word clocks later (the RTL raises a smaller setting to
# two), so the path has two cycles for setup and keeps its hold check on the launching edge.
set_input_delay -clock clkword -max [expr {$word_period / 2}] [get_ports cmp_out]
set_input_delay -clock clkword -min 50 [get_ports cmp_out]
set_multicycle_path -setup 2 -from [get_ports cmp_out]
set_multicycle_path -hold 1 -from [get_ports cmp_out]

# quasi-static controls to the output stage, the comparator and the host
set control_outputs [get_ports {bus_rdata[*] boost[*] trim_sign trim_mag[*] bal swap cmp_short cmp_clk cmp_trim_sign cmp_trim[*] mon_start}]
set_output_delay -clock clkword -max [expr {$word_period / 2}] $control_outputs
set_output_delay -clock clkword -min 0 $control_outputs

# The 16:4 tree's ser2 latches take d on the falling edge of clk1g56 at the port, half a bit
# clock after our launch. Budget at the latch: 60 ps of setup and 40 ps of hold.
set_output_delay -clock clk1g56 -clock_fall -max 60 [get_ports {d[*]}]
set_output_delay -clock clk1g56 -clock_fall -min -40 [get_ports {d[*]}]

# rstb only reaches the two reset synchronisers, which take its release on their own clocks, so its
# paths keep a bound of one word period and no hold check
set_input_delay -clock clkword 0 [get_ports rstb]
set_max_delay $word_period -ignore_clock_latency -from [get_ports rstb]
set_false_path -hold -from [get_ports rstb]
