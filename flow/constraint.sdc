# ----------------------------------------------------------------------------
# constraint.sdc  timing constraints of fessa_ctrl
# ----------------------------------------------------------------------------

current_design fessa_ctrl

# ============================================================================
# Clock and derate
# ============================================================================

set period     10.0
set setup_time  1.2
set hold_time   0.5

create_clock -name clk -period $period [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ============================================================================
# Inputs
# ============================================================================

set bus_inputs [get_ports {a[*] d[*] cs we}]

# Bench drivers and the chain's output stages
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2  -pin X [get_ports {a[*] d[*] cs we rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__nor2_2 -pin Y [get_ports {wl_pulse sae_pulse}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1  -pin Y [get_ports {split_tap amp_start amp_end}]

# The data latches close through the we gate, 0.33 ns after the edge at
# the slow corner, so the inputs hold 0.5 ns past the edge
set_input_delay -clock clk -max [expr {$period - $setup_time}] $bus_inputs
set_input_delay -clock clk -min $hold_time                     $bus_inputs

# ============================================================================
# Outputs
# ============================================================================

# Analog loads, pF
set_load 0.075 [get_ports {col col_n}]
set_load 0.045 [get_ports {wd_en amp_en}]
set_load 0.060 [get_ports sa_en]
set_load 0.020 [get_ports wl_en]
set_load 0.013 [get_ports {row[*]}]
set_load 0.014 [get_ports {wdata[*]}]

# Row, column and data may settle up to 0.5 ns after the edge. wl_en and
# wd_en open no earlier than 0.96 ns after it at the slow corner (wl_pulse
# tap 0.26 ns, gate path 0.70 ns), and the order needs 0.1 ns of that.
set address_outputs [get_ports {row[*] col col_n wdata[*]}]
set_output_delay -clock clk -max -0.5 $address_outputs
set_output_delay -clock clk -min  0.0 $address_outputs

# ============================================================================
# Chain tap bounds
# ============================================================================
# Each bound is taken at the slow corner, where these paths run about three
# times longer than at the fast one. The enables carry no output delay,
# because the latched command settles before the edge and the taps alone
# move them.

# wl_en stays 0.1 ns ahead of sa_en inside the 1.24 ns from wl_pulse to
# sae_pulse at ss (0.58 ns at ff), and shuts long before pre_n falls
set_max_delay 1.0 -from [get_ports wl_pulse] -to [get_ports {wl_en wd_en}]

# split_tap falls only while clk is low, when wl_pulse already holds wl_en low
set_max_delay 1.0 -rise_from [get_ports split_tap] -to [get_ports wl_en]

# sa_en must fall 0.1 ns before amp_en. The read bench keeps 0.115 ns at ff,
# so the fall may lag the simulated 0.215 ns fast path by 7 % at most, which
# gives 0.68 ns on its 0.635 ns slow path.
set_max_delay 1.0  -from [get_ports sae_pulse] -rise_to [get_ports sa_en]
set_max_delay 0.68 -from [get_ports sae_pulse] -fall_to [get_ports sa_en]

# amp_en must rise 0.1 ns before wl_en. amp_start falls only while clk is
# low, after amp_end has already cut amp_en.
set_max_delay 1.0 -rise_from [get_ports amp_start] -to [get_ports amp_en]

# amp_end falls only while clk is low, when amp_start already holds amp_en low
set_max_delay 1.0 -rise_from [get_ports amp_end] -to [get_ports amp_en]

# ============================================================================
# Exceptions
# ============================================================================

# wl_en reaches the address latches' reset only while rst_n is low, which
# is asynchronous, so its recovery path from the command latches is false
set_false_path -through [get_pins -of_objects [get_nets wl_en] -filter "direction == input"]

# we may rise while clk is low. It then only opens the data latches late
# in the same phase, and d carries the same setup time as we.
set_disable_inferred_clock_gating [get_pins -of_objects [get_nets we] -filter "direction == input"]
