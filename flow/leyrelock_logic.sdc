# leyrelock control logic constraints (ps, fF)

current_design leyrelock_logic

# Clocks
set ref_period 4000
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# fb at the top band of the fast corner at -40 C (6.17 GHz) over the lowest ratio of 10
set fb_period 1620
create_clock -name fb -period $fb_period [get_ports fb]

set_clock_uncertainty -setup 40 [all_clocks]
set_clock_uncertainty -hold 20 [all_clocks]

# Derate for sign-off
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set data_inputs [get_ports {bus_sel bus_write bus_addr[*] bus_wdata[*]}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [get_ports {rst_n bus_sel bus_write bus_addr[*] bus_wdata[*]}]
set_load 4 [all_outputs]

# Bus and control ports, sampled and launched by the user's logic on ref_clk
set_input_delay -max [expr {0.4 * $ref_period}] -clock ref_clk $data_inputs
set_input_delay -min 0 -clock ref_clk $data_inputs
set_output_delay -max [expr {0.4 * $ref_period}] -clock ref_clk [all_outputs]
set_output_delay -min 0 -clock ref_clk [all_outputs]

# Crossings between ref_clk and fb are bounded by max delays that ignore clock latency, and
# have no hold check, so the flow can neither stretch them nor pad them with hold buffers.

# fb count into the ref domain. One Gray bit moves on each fb edge, so the bits must reach the
# first stage within one fb period of each other, or the sampler can read two moves at once.
set gray_stage [get_cells {u_sampler.u_sync.stage*}]
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks fb] -to $gray_stage
set_false_path -hold -from [get_clocks fb] -to $gray_stage

# Reference toggle into the fb domain's two-flop synchroniser
set toggle_stage [get_cells {u_watchdog.u_sync.stage*}]
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks ref_clk] -to $toggle_stage
set_false_path -hold -from [get_clocks ref_clk] -to $toggle_stage

# The watchdog flag enters the ref domain through a two-flop synchroniser, and also clears
# locked at once, without one, at the port and in the status register's read data. All three
# paths are bounded by one ref period, less the output delay at the port.
set missing_flop [get_cells {u_watchdog.ref_missing*}]
set_max_delay $ref_period -ignore_clock_latency -from $missing_flop -to [get_clocks ref_clk]
set_false_path -hold -from $missing_flop -to [get_clocks ref_clk]

# Reset is asserted asynchronously and released through each domain's own synchroniser
set_input_delay 0 -clock ref_clk [get_ports rst_n]
set_max_delay $fb_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
