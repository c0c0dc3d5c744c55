# bident_ctrl timing constraints (asap7: ps and fF)

current_design bident_ctrl

# Clocks
# fb is the ring divided by 2 (7 + m), so its fastest case is band 15 at ff with
# m = 0. The ff fit of the model reaches 10.2 GHz with vi at its ceiling, and the
# proportional pump held on through an acquisition adds about 20 %, which puts fb
# near 875 MHz (1140 ps, 3.5 times the reference). We constrain it at 1100 ps.
set ref_period 4000
set fb_period  1100

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name fb_clk  -period $fb_period  [get_ports fb_clk]

set_clock_uncertainty -setup 50 [all_clocks]
set_clock_uncertainty -hold  10 [all_clocks]

# Clock domain crossings
# The Gray count (fb to ref), the watchdog's reference divider (ref to fb) and its
# lost flag (fb to ref, into the sequencer's reset synchroniser) cross through
# synchronisers. We bound every crossing path to one fb period, so the Gray bits
# sampled on one ref edge are at most one count apart, and drop the hold check,
# which has no meaning between the two unrelated clocks.
set_max_delay -ignore_clock_latency -from [get_clocks fb_clk] -to [get_clocks ref_clk] $fb_period
set_max_delay -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks fb_clk] $fb_period
set_false_path -hold -from [get_clocks fb_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb_clk]

# Bit 0 of the watchdog register is the lost flag itself, read as a level. It must
# be readable while the reference is stopped, when its ref-domain copy cannot move,
# so it is not timed against ref_clk. Software reads it twice to see a steady value.
set_false_path -from [get_clocks fb_clk] -to [get_ports {reg_rdata[0]}]

# Ports
set ref_inputs [get_ports {vi_lo vi_hi reg_wr reg_addr[*] reg_wdata[*]}]
set outputs    [all_outputs]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 $outputs

# vi_lo and vi_hi come from comparators clocked by ref, so they are timed like the
# register port although they also pass a synchroniser.
set_input_delay  -clock ref_clk -max 1000 $ref_inputs
set_input_delay  -clock ref_clk -min 100  $ref_inputs
set_output_delay -clock ref_clk -max 1000 $outputs
set_output_delay -clock ref_clk -min 0    $outputs

# rst_n asserts asynchronously and is released through a reset synchroniser in each
# domain, so its own arrival is never timed. The input delay only keeps check_setup
# clean.
set_input_delay -clock ref_clk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]
