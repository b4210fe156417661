.. ---------------------------------------------------------------------------
.. flow.rst  stock flow and timing of fessa_ctrl
.. ---------------------------------------------------------------------------

=====================
fessa_ctrl stock flow
=====================

1. Design
=========

fessa_ctrl is placed and routed by the kit's stock OpenROAD flow for
sky130hd, as installed under ``$FLOW_HOME``. ``flow/run.sh`` builds the gate
netlist with ``make ctrl`` and runs the flow's ``finish`` target from
``flow/config.mk`` into a work folder (``build/flow`` by default). It does
not call the flow's ``make lvs``.

The flow starts from ``build/ctrl/fessa_ctrl.v``, the same gate netlist that
every transistor bench simulates, through the flow's SYNTH_NETLIST_FILES, so
Yosys does not run again. ``flow/keep.tcl`` marks every cell of that netlist
and the clk net dont_touch before the floorplan. Ports are not buffered, and
timing-driven placement, which would first remove buffers, is off. The
benches drive clk from one clkbuf_4 straight into the latches, and the chain
times its taps from the same edge, so ``flow/pre_cts.tcl`` hides the clock
from the tree builder and ``flow/post_cts.tcl`` declares it again before
timing repair. The routed block therefore holds exactly the simulated cells.

The settings are given in the table below.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Platform
     - sky130hd, sky130_fd_sc_hd
   * - Starting netlist
     - ``build/ctrl/fessa_ctrl.v`` (SYNTH_NETLIST_FILES)
   * - CORNERS
     - slow fast
   * - SLOW_LIB_FILES
     - sky130_fd_sc_hd__ss_100C_1v60.lib
   * - FAST_LIB_FILES
     - sky130_fd_sc_hd__ff_n40C_1v95.lib
   * - Die and core
     - 45.54 um by 43.52 um, core 40.02 um by 38.08 um
   * - Placement density
     - 0.70
   * - Timing repair
     - after the clock step (SKIP_CTS_REPAIR_TIMING = 1, POST_CTS_TCL)
   * - Hold margin
     - 0.02 ns
   * - Threads
     - 1 (NUM_CORES)

The core is the smallest that the kit grid's met4 straps fit, because the
simulated netlist has no wires inside the block and every routed micrometre
adds delay to the tap paths. The design holds no SRAM macro and no tie cell,
so the kit's traps for macro pin limits, macro antennas and conb_1 spacing
do not arise.

2. Constraints
==============

2.1 Clock and inputs
--------------------

clk is a 10 ns clock. The latches are open while clk is low and close at
its rising edge. The architecture gives a setup time of 1.2 ns at ss for a,
d, cs and we (fessa architecture, section 3), so their input delay is
8.8 ns after the edge. The data latches close through the we gate, 0.33 ns
after the edge at the slow corner in the routed block, so the inputs hold
0.5 ns past the edge (minimum input delay). The benches change
their inputs 6 ns after the edge. Every input is driven by a buf_2 and clk
by a clkbuf_4, as in the benches. wl_pulse and sae_pulse are driven by a
nor2_2 and split_tap and amp_end by an inv_1, the kit cells nearest the
chain's output stages. A derate of 0.95 early and 1.05 late applies to cell
and net delays at both corners.

2.2 Loads
---------

The enable and column loads are those that set the output buffers in the
synthesis script. The row and data loads follow from the gate area that
each output drives, at 9.3 fF per square micrometre, which is the kit
inv_1's input capacitance (2.30 fF in the typical Liberty) over its gate
area (0.248 um2). The loads are given in the table below.

.. list-table::
   :header-rows: 1

   * - Output
     - Drives
     - Gate area (um2)
     - Load (fF)
   * - col, col_n
     - mux gates of eight slices and wire
     - none
     - 75
   * - wd_en, amp_en
     - write drivers or tails of eight slices and wire
     - none
     - 45
   * - sa_en
     - output latches of eight slices and wire
     - none
     - 60
   * - wl_en
     - eight predecoder gates and wire
     - none
     - 20
   * - row[3:0]
     - one decoder inverter and two NAND3 inputs
     - 0.819
     - 13 (7.6 of gates, 5 of wire)
   * - wdata[7:0]
     - one write driver's inverter and pull-down
     - 0.414
     - 14 (3.9 of gates, 10 of wire)

The wire share of row is the macro's estimate for wl_en, which runs the
same way to the decoder. The wire share of wdata is the macro's estimate
for a line across the slices, an upper bound for a line that reaches one.

2.3 Output delays
-----------------

row, col, col_n and wdata may settle up to 0.5 ns after the edge. wl_en and
wd_en open no earlier than 0.96 ns after it at the slow corner, from the
wl_pulse tap at 0.26 ns at ss and 0.70 ns through its gate and driver, and
the order row needs 0.1 ns of that. The enables carry no output delay. The
latched command settles before the edge, and only the taps move them.

2.4 Tap bounds
--------------

Each tap reaches its enable through one gate and its output driver. The
bounds apply at the slow corner, where these paths run about three times
longer than at the fast one. The chain's gaps come from the timing bench at
each corner (``signoff sim signoff/fessa.toml timing --corner CORNER``), and
the order margin at ff from the read bench
(``signoff sim signoff/fessa.toml read --corner ff``). The bounds are given
in the table below.

.. list-table::
   :header-rows: 1

   * - Path
     - Bound (ns)
     - Reason
   * - wl_pulse to wl_en and wd_en, both edges
     - 1.0
     - wl_en stays 0.1 ns ahead of sa_en within the 1.24 ns from wl_pulse to
       sae_pulse at ss (0.58 ns at ff), and closes long before pre_n falls
   * - split_tap rise to wl_en
     - 1.0
     - the read wordline closes 6 ns before pre_n falls, and a later close
       costs only bitline swing
   * - sae_pulse to sa_en rise
     - 1.0
     - as for wl_en
   * - sae_pulse to sa_en fall
     - 0.68
     - sa_en must fall 0.1 ns before amp_en. The read bench keeps 0.115 ns
       at ff, so the path may lag its simulated fast delay of 0.215 ns by
       7 %, which gives 0.68 ns on its simulated slow delay of 0.635 ns
   * - amp_end rise to amp_en
     - 1.0
     - amp_en falls 3 ns before pre_n falls at ss, and a later fall helps
       the order

split_tap and amp_end fall only while clk is low, when wl_pulse and clk
already hold their enables low, so those edges carry no bound.

2.5 Exceptions
--------------

wl_en feeds the address latches' reset through five OR gates, so that a
reset waits for the wordline to close. That path acts only while rst_n is
low, which is asynchronous, so it is a false path. The we input gates the
data latches with clk. we may rise while clk is low and then opens the data
latches later in the same phase, which is harmless because d carries the
same setup time, so the inferred clock gating check on that gate is
disabled. rst_n is asynchronous and carries no input delay.

3. Command bench
================

``tools/flow.py`` runs ``flow/run.sh`` into ``$SIGNOFF_DIR`` (or
``build/flow``) on one thread and reads the routed results. It counts the
router's violations from its report, checks that count against the
router's log, and adds the antenna violations that OpenROAD finds on the
final database. It then runs ``flow/sta.tcl`` in OpenROAD once for each
corner, with that corner's Liberty alone, the SDC, the derate and the
extracted SPEF of the final database. A driver without parasitics stops the
run. A latch that borrows time reports zero slack at its opening edge, so
its setup slack is the borrow left before its closing edge. The derate is
measured as the change of the sa_en driver's own delay when the derate is
removed. The bench also writes ``netlist_differences.txt``, which compares
``6_final.v`` with ``build/ctrl/fessa_ctrl.v`` cell by cell and pin by pin,
and prints the count of differences as netlist_differences.
It exits non-zero when the flow fails, a result or report is missing, or a
figure is not printed.

The bench is run from the project root with the command below. A whole run
took 55 s of wall time on one thread.

.. code-block:: sh

   signoff sim build/work/flow/fessa.toml flow --corner tt --out build/work/flow/sim

4. Results
==========

The figures of that run are given in the table below, beside the locked
limits.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Limit
     - Worst path
   * - route_violations
     - 0
     - at most 0
     - none
   * - derate_pct
     - 5
     - at least 5
     - none
   * - setup_slack_slow_ns
     - 0.028
     - at least 0
     - sae_pulse fall to sa_en, 0.652 ns against 0.68 ns
   * - hold_slack_slow_ns
     - 0.183
     - at least 0
     - d to the data latches
   * - setup_slack_fast_ns
     - 0.457
     - at least 0
     - sae_pulse fall to sa_en
   * - hold_slack_fast_ns
     - 0.377
     - at least 0
     - d to the data latches

5. Routed netlist
=================

The routed netlist ``6_final.v`` holds the 35 cells of
``build/ctrl/fessa_ctrl.v`` with the same names, types and connections. The
flow added 16 tap cells and fill, and no buffer, resized cell, tie cell or
antenna diode. The differences are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Instance
     - Simulated
     - Routed
     - Effect on the order rows
   * - none
     - none
     - none
     - none

The routed wires inside the block are the only difference, because the
simulated netlist has none. Their effect on each tap path, from OpenSTA on
the final database of the run in section 3 with and without its SPEF, is
given in the table below.

.. list-table::
   :header-rows: 1

   * - Path
     - Added at slow (ps)
     - Added at fast (ps)
   * - wl_pulse rise to wl_en rise
     - 121
     - 41
   * - wl_pulse rise to wd_en rise
     - 94
     - 31
   * - wl_pulse fall to wl_en fall
     - 54
     - 21
   * - split_tap rise to wl_en fall
     - 40
     - 16
   * - sae_pulse rise to sa_en rise
     - 59
     - 23
   * - sae_pulse fall to sa_en fall
     - 17
     - 8
   * - amp_end rise to amp_en fall
     - 37
     - 17

The order rows of the read bench on the simulated netlist
(``signoff sim signoff/fessa.toml read --corner CORNER``) are given in the
table below, beside the routed wires' effect at the fast corner.

.. list-table::
   :header-rows: 1

   * - Order row
     - ss (ns)
     - ff (ns)
     - Wire effect at fast (ps)
   * - order_row_to_wl_en
     - 3.578
     - 3.814
     - gains with wl_en's 41 ps
   * - order_wl_en_to_sa_en
     - 1.469
     - 0.681
     - loses 18
   * - order_sa_en_to_amp_en
     - 0.233
     - 0.115
     - gains 9
   * - order_sa_en_to_pre_n
     - 3.111
     - 3.853
     - loses 8
   * - order_wordline_to_pre_n
     - 5.614
     - 5.053
     - loses 21

The order of sa_en low before amp_en gains, because amp_en's fall gains
more wire than sa_en's. At the slow corner the wire costs wl_en before
sa_en 61 ps and gains sa_en before amp_en 20 ps. No order row comes within
the routed wires' reach.

6. Limits
=========

The flow's slow Liberty corner is 100 C at 1.60 V, slower than the
transistor benches' ss corner at -40 C, so the bounds are taken from the
chain's gaps at ss and the Liberty's own delays. The order of sa_en before
amp_en keeps only 15 ps above its 100 ps row at ff in the read bench, so
the bound on sa_en's fall guards it at the slow corner only in proportion.
The command paths from the latches to the enables, and rst_n, are not
timed by OpenSTA. The read bench's order rows cover the command paths at
the transistor corners.
