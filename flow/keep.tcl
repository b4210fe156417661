# ----------------------------------------------------------------------------
# keep.tcl  holds the simulated cells and clock net unchanged
# ----------------------------------------------------------------------------

set_dont_touch [get_cells *]
set_dont_touch [get_nets clk]
