# ----------------------------------------------------------------------------
# pre_cts.tcl  keeps the clock net as the benches drive it
# ----------------------------------------------------------------------------

# The benches drive clk from one clkbuf_4 straight into the latches, and
# the chain times its taps from that same edge. A tree here would move the
# latch edges against the taps, so the clock is hidden from the tree
# builder and declared again after it.
delete_clock [all_clocks]
