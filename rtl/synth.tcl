# ----------------------------------------------------------------------------
# synth.tcl  Yosys synthesis of fessa_ctrl onto sky130_fd_sc_hd
# ----------------------------------------------------------------------------

yosys -import

# ============================================================================
# Paths
# ============================================================================

set root    [file normalize [file join [file dirname [info script]] ..]]
set pdk     [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty $pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output  [expr {[info exists ::env(CTRL_BUILD)] ? $::env(CTRL_BUILD) : "$root/build/ctrl"}]

file mkdir $output

# ============================================================================
# Read and elaborate
# ============================================================================

# Every latch in fessa_ctrl is intended
logger -nowarn {Latch inferred for signal}

read_verilog -sv $root/rtl/fessa_ctrl.sv
hierarchy -check -top fessa_ctrl

# Keep the output buffers out of abc, which would drop them as plain wires
blackbox fessa_drive

# ============================================================================
# Generic synthesis
# ============================================================================

synth -top fessa_ctrl -flatten
opt_clean -purge

# ============================================================================
# Kit mapping
# ============================================================================

# Keep the low-power isolation cells out of both mappers. Otherwise
# dfflibmap takes an isolation latch and builds the reset from gates.
dfflibmap -liberty $liberty -dont_use *lpflow*
abc       -liberty $liberty -dont_use *lpflow*

# abc leaves one reset gate a latch, each switching with wl_en on every
# access. opt_merge can share the copies once it knows the kit cells' pins.
read_liberty -lib $liberty
opt_merge -share_all
opt_clean -purge

# Output drivers, sized for the gate loads of the eight slices and their wire.
# col and col_n settle while clk is low, so their edges are not timed.
#   col, col_n        75 fF   buf_2
#   wd_en, amp_en     45 fF   buf_4
#   sa_en             60 fF   buf_4
#   wl_en             20 fF   buf_4
chtype -set sky130_fd_sc_hd__buf_2 fessa_ctrl/col_driver fessa_ctrl/col_n_driver
chtype -set sky130_fd_sc_hd__buf_4 fessa_ctrl/wd_en_driver fessa_ctrl/amp_en_driver fessa_ctrl/sa_en_driver
chtype -set sky130_fd_sc_hd__buf_4 fessa_ctrl/wl_en_driver

hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
delete {=fessa_drive}
opt_clean -purge

# Nothing left unmapped
select -assert-none {fessa_ctrl/t:fessa_drive}
select -assert-none {fessa_ctrl/t:$*}

# ============================================================================
# Reports and netlists
# ============================================================================

tee -o $output/fessa_ctrl.stat stat -liberty $liberty
write_json             $output/fessa_ctrl.json
write_verilog -noattr  $output/fessa_ctrl.v
