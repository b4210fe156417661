.. ---------------------------------------------------------------------------
.. design_review.rst  findings on the plan and what covers them
.. ---------------------------------------------------------------------------

=======================
fessa plan review cases
=======================

1. Findings on the plan
=======================

The plan was worked through at the worst corner before any block was
designed. The table lists each failing case that was found, its severity,
the fix taken into the design and the bench or row that covers it. No
limit was eased by any fix.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 60 mV bitline split leaves 22 to 39 mV at the pair at sf and ss,
       because the mux lags and the pair's gate loads the data line.
     - high
     - The split is taken on dl and dlb at sa_en, and the tail runs from
       the wordline so that no charge moves at sense enable.
     - read bench, split_mv and bl_split_mv at every corner
   * - R2
     - A tail cut until sa_en restarts too slowly at ss.
     - high
     - amp_en runs the tail from the wordline, a preset holds the first
       stage at balance while it is off, and sa_en only latches.
     - read bench, step_resolve_ones_ns and step_resolve_zeros_ns at
       every corner, each read after a write of the opposite data
   * - R3
     - A registered row settles after wl_en at ss.
     - high
     - The input latches are open while clk is low, so row and col settle
       before the edge.
     - read bench prints each access step, row order_row_to_wl_en
   * - R4
     - Read energy reaches 3.0 to 3.3 pJ with flops, a long wordline and
       a long chain.
     - high
     - Latches in place of flops, data latches open on writes only,
       wordline closed at sa_en, chain capacitance bounded.
     - read bench, energy_pj of a read that changes row and a0, with
       energy_vdd_pj and energy_vpre_pj apart
   * - R5
     - The pattern run may not fit the CI time.
     - high
     - The pattern deck saves only q, and faults aim at short benches.
     - doc/runtime.rst, CPU time of the pattern deck at tt and ss
   * - R6
     - The kit's sf shifts PMOS slow and fs NMOS slow, so the first
       corners never ran the slow PMOS cold.
     - medium
     - sf is cold and fs hot.
     - headroom bench at all five corners, write bench at fs
   * - R7
     - Body effect lowers the precharge and mux PMOS overdrive in a vdd
       well.
     - medium
     - Those PMOS sit in a well tied to vpre.
     - rows precharge_overdrive and mux_overdrive, and the crossing run
       at sf, -40 C and 1.98 V in the crossings document
   * - R8
     - A column that settles late makes the amplifier decide on its
       offset.
     - medium
     - The column settles while clk is low.
     - read bench reads another row and column before each measured read
   * - R9
     - The mirror term was larger than budgeted.
     - medium
     - One Vov34 of 0.2 to 0.3 V serves the offset and the headroom.
     - rows offset_sigma and sa_saturation at every corner
   * - R10
     - q had no reset, and a reset during a write sent a runt to row 0.
     - medium
     - rst_n clears the output latch and gates wl_en, wd_en and amp_en,
       and the address latches clear only once wl_en is low.
     - the reset-during-write deck of the records document, which found
       the row latches clearing before wl_en fell and covers the fix, and
       the Icarus reset test of the model with q included, row
       logic_reset, 0 unknown bits in ``signoff sim signoff/fessa.toml
       reset --corner tt``
   * - R11
     - The planted split fault still met the split row.
     - medium
     - The fault takes sae_pulse from the wl_pulse tap.
     - the planted fault's patch, caught by the timing bench's row
       order_wordline_tap_to_sae at every corner in the fault run of
       ``signoff/fessa.toml`` (-0.06 ns at ss in ``signoff sim`` of a
       patched copy), and the model's sense time, which falls from 0.70
       to -0.18 ns in the model bench on that copy
   * - R12
     - With vdd at 0 and vpre at 1.2 V the PMOS junctions forward-bias.
     - low
     - The vpre well removes the path, and vpre stays within 0.3 V of
       vdd.
     - the power-up deck of the records document, no current from vpre
       into the vdd rail at tt and ss

The read bench prints the latch crossing as a step after sa_en rises. The
repaired amplifier is held equalized until sa_en rises, so the step is
always positive, and the row sense_margin holds the time from that
crossing to the fall of sa_en.

2. Second reading of the plan
=============================

Two more cases were raised against the plan after the first reading. Both
held, and the table gives what was done.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - amp_en and sa_en end on the same edge, so a slice whose tail is cut
       first latches the preset level.
     - high
     - amp_en follows wl_pulse, which ends at least 200 ps after
       sae_pulse, and q is sampled just before the next rising edge.
     - row order_sa_en_to_amp_en at every corner, pattern bench
   * - S2
     - A systematic offset of 20 mV passes the sigma row unseen.
     - medium
     - The offset of the slice without mismatch is held to the 2 mV of
       the budget.
     - row offset_systematic at every corner

3. Review of the first cut
==========================

The first cut of the whole macro was run again and read as netlists. The
table lists each case that those runs showed, with its fix and the bench
or row that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - One tail unit never switches off, so the macro draws 46 uA with
       the clock low.
     - high
     - Every tail unit switches with amp_en, which runs from the clock
       edge to amp_end. The mirror sources and the second stage are cut
       with it.
     - row idle_current at tt from the read bench's stopped clock, and
       the read bench's first read after reset and read after four idle
       cycles at every corner
   * - C2
     - Read energy is 5.31 pJ against 3.0 pJ.
     - high
     - The read wordline closes at split_tap, the mux PMOS are narrowed
       to 1.00 um, and col, col_n and the enables are driven by buf_2 and
       buf_4 cells sized for their gate loads.
     - row read_energy at tt, the larger of the two reads, and the
       breakdown by ``make energy`` in the energy document; the row is
       still missed
   * - C3
     - The second stage starts from a level that favours a one.
     - medium
     - The second stage compares stage1 with the mirror node in two
       matched branches and starts tied to its own balance node.
     - row sense_margin from the read bench for every read, both data
   * - C4
     - The headroom bench types copies of the precharge and mux PMOS.
     - medium
     - The bench instantiates fessa_precharge and fessa_colmux and reads
       their devices by a constant-current threshold.
     - rows precharge_overdrive and mux_overdrive, and the planted
       regular-threshold precharge fault
   * - C5
     - Nothing shows a decision from the split that the budget needs.
     - medium
     - A transient bench of slice, bias and chain feeds the bitlines
       through 3 kohm with 54 mV in alternating signs.
     - row sense_decisions at every corner
   * - C6
     - The drawn slice and four faults would push CI past 30 minutes.
     - medium
     - Faults aim at the headroom bench and at lvs of the slice, never at
       the pattern or read bench.
     - the runtime document, from a clean-clone run

4. Review of the revised read path
==================================

The revised read path was reviewed before it was built. The table lists
each case and what covers it in the built design.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A preset from a replica makes each mirror conduct into it while
       the tail is cut.
     - high
     - No level is forced. The equalizers only tie stage1 to the mirror
       node and latch_in to the balance node, and the mirror sources are
       cut by a switch while amp_en is low, so no current flows.
     - row idle_current at tt, rows sa_saturation and the headroom
       bench's switch_drop_mv for the switch's drop at every corner
   * - D2
     - The split tap had no path to the wordline.
     - high
     - fessa_timing drives split_tap and fessa_ctrl closes the read
       wordline on it. split_tap stays high until clk falls, after
       wl_pulse has ended, so no flag is needed.
     - read bench, wordline_open and bitline_low for each read, and
       row bitline_split at every corner
   * - D3
     - amp_en and sa_en ended on one edge through two gate paths.
     - medium
     - amp_en ends at its own amp_end tap.
     - row order_sa_en_to_amp_en at every corner
   * - D4
     - The energy budget left out the read of ones.
     - high
     - read_energy is the larger of the read of zeros and the read of
       ones.
     - row read_energy at tt
   * - D5
     - The layout job joins the pattern runs on the critical path.
     - medium
     - Faults aim only at short benches, and each job's time is recorded.
     - the runtime document, from a clean-clone run

5. Review of the datasheet
==========================

The table lists a gap found in the datasheet and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - No document gave the wait after power-up, while vbias settles in
       220 ns at ss.
     - medium
     - rst_n stays low for 1 us after the supplies are up, in the
       datasheet and the README.
     - the power-up record at tt and ss
