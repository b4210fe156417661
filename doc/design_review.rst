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
     - rows precharge_overdrive and mux_overdrive; the crossing run at
       sf, -40 C and 1.98 V comes with the corner closure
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
     - rst_n clears the output latch and gates wl_en, wd_en and amp_en.
     - later, with the reset test and a reset-during-write deck
   * - R11
     - The planted split fault still met the split row.
     - medium
     - The fault takes sae_pulse from the wl_pulse tap.
     - later, with the planted faults
   * - R12
     - With vdd at 0 and vpre at 1.2 V the PMOS junctions forward-bias.
     - low
     - The vpre well removes the path, and vpre stays within 0.3 V of
       vdd.
     - later, with a power-up deck

The read bench prints the latch input crossing as a step after sa_en. A
negative step means that the amplifier had resolved before sa_en rose,
which is the normal case for data that the idle latch input already
favours.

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
