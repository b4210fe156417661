.. ---------------------------------------------------------------------------
.. model.rst  timed real-number model of the fessa macro
.. ---------------------------------------------------------------------------

=================
fessa macro model
=================

1. Design
=========

``model/fessa_model.sv`` is a timed real-number SystemVerilog model of
the whole macro. It has the macro's pins and wraps the real control logic,
``rtl/fessa_ctrl.sv``, so every gate of the read and write phases is the
one that is synthesised. Around it the model carries the delay chain, the
gate and driver delays into the analog loads, the row decoder, the cells,
the bitlines and data lines, the amplifiers with a per-bit offset, and the
output latches. Every quantity is one named parameter with its unit, in
``model/fessa_model_parameters.svh``, which the model bench writes from
its own block runs.

A read follows the equations below, with times from the rising clk edge.

1. The chain raises amp_start, wl_pulse, split_tap, sae_pulse and amp_end
   at their measured delays and resets them after clk falls. split_tap and
   the sense pulse come from tracked stages in the circuit, the dummy
   wordline and the tail copy, and the model takes their delays as the
   control run measures them with the real loads. The delays are
   inertial, so a clock high time shorter than a tap never raises it.
2. fessa_ctrl gates the taps, and wl_en, amp_en (from amp_start), sa_en
   and wd_en follow with the delay of their gate and driver into the real
   load. The far wordline follows wl_en after the decoder and driver
   delay.
3. Every column of the open row leaves vpre once the onset has passed,

   .. code-block:: text

      split(t) = Vpre (1 - exp(-(t - t_wordline - t_onset) / tau_bl))
      tau_bl   = C_bl Vpre / I_cell

   so the first slope is I_cell / C_bl, and the bitlines float once the
   wordline closes. The data line follows MUX_LAG_NS behind.
4. The amplifier is held balanced until sa_en rises. It then decides on

   .. code-block:: text

      v = split(t_sa_en - t_mux) x (+1 for a one, -1 for a zero) + residual + Vos(bit)

   and its latch node crosses half supply after the resolve time for
   |v|, interpolated in log |v| from the table of the amplifier run, for
   the decided value. q follows after the output driver's delay. A
   decision later than the fall of sa_en, or one with amp_en low, leaves q
   unknown.
5. Precharge meets each column's split as the access left it (a write
   leaves its own column at full swing) and lets it decay with
   PRECHARGE_TAU_NS while pre_n is low. What is left adds to the next
   read of that column.
6. Vos(bit) is drawn once for each of the eight amplifiers with a fixed
   seed from the sigma of the offset equation,

   .. code-block:: text

      sigma(Vos) = sqrt(sigma(dVt12)^2 + (gm34 / gm12)^2 sigma(dVt34)^2)
      sigma(dVt) = sqrt(2) A_vt / sqrt(W L of one side)

   with gm12 and gm34 from the operating point of the extracted slice and
   A_vt from the kit's matching constants. The kit varies threshold only,
   so the beta terms of the offset equation are left out. The model prints
   the sigma that it uses.

A write stores d in the eight cells of the open row and column once the
wordline and wd_en have overlapped for the cell's flip time. A cell that
was never written holds x. rst_n clears q and the control latches and
leaves the cells.

2. Model bench
==============

2.1 Block runs
--------------

The bench is ``tools/model.py``, the command of the model bench in
``signoff/fessa.toml``. It simulates the blocks through the netlists that
signoff supplies at the corner, fessa_slice as drawn and extracted. Every
input comes from a kit buffer with real edges, except the DC levels and
the bitline splits of the amplifier run. The table lists its runs.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Run
     - Circuit
     - Parameters
   * - control
     - clk and inputs through the bench drivers, fessa_timing, fessa_ctrl,
       fessa_rowdec with the 16 cells and wire of the far row, eight
       slices with their q loads, the macro's wire estimates
     - chain taps, gate and driver delays, wordline delays
   * - column
     - the far slice with its two columns of 16 cells and their wire,
       fessa_rowdec, the rest of the far row
     - bitline capacitance (a 10 uA probe for 0.5 ns), onset, mux lag,
       cell flip time, precharge decay of a written split
   * - amplifier
     - eight slices on one buf_4 pair for amp_en and sa_en, with splits of
       10 to 960 mV held on column 0, spaced as the chain spaces them
     - resolve time against split for ones and zeros, output delay
   * - operating point
     - one slice and fessa_bias at balance, latch open, and one cell
       holding a zero on bitlines at vpre
     - gm12, gm34, cell current
   * - transistor read
     - the whole macro with the read bench's harness, a read of ones from
       word 30 as the first access after reset, then zeros from word 31
     - none, it is the reference

The model then runs in Icarus (``model/fessa_access_bench.sv``) through
the same two reads, with the cells that the transistor read starts from,
and the bench prints access_error_pct, the difference of the slowest bits'
access times over the transistor figure. No parameter comes from the
transistor read.

2.2 Parameters at tt
--------------------

The table gives the main parameters that the model bench wrote at tt in
the run of ``make model-parameters``, which is ``signoff sim
signoff/fessa.toml model --corner tt`` followed by a copy of the
parameter file into ``model/``. The committed file holds that run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Parameter
     - Value
     - Meaning
   * - AMP_START_RISE_NS, AMP_EN_RISE_NS
     - 0.080, 0.328 ns
     - clk to amp_start, amp_start to amp_en
   * - SAE_PULSE_RISE_NS, SAE_PULSE_FALL_NS
     - 0.901, 2.424 ns
     - clk to sae_pulse and to its fall
   * - SA_EN_RISE_NS
     - 0.391 ns
     - sae_pulse to sa_en, into eight slices
   * - WL_PULSE_RISE_NS, WL_EN_RISE_NS
     - 0.288, 0.315 ns
     - clk to wl_pulse, wl_pulse to wl_en
   * - SPLIT_TAP_RISE_NS, WL_EN_FALL_NS
     - 0.800, 0.192 ns
     - clk to split_tap, split_tap to wl_en low
   * - WORDLINE_RISE_NS
     - 0.226 ns
     - wl_en to the far wordline
   * - CELL_CURRENT_UA
     - 135 uA
     - cell read current at vpre
   * - BITLINE_CAPACITANCE_FF
     - 36.5 fF
     - selected bitline with its data line
   * - MUX_LAG_NS
     - 0.074 ns
     - data line behind the bitline
   * - PRECHARGE_TAU_NS
     - 0.511 ns
     - decay of a written split
   * - RESOLVE at 960 mV, one and zero
     - 0.421, 0.493 ns
     - sa_en to the latch node
   * - RESOLVE at 40 mV, one and zero
     - 0.421, 0.810 ns
     - sa_en to the latch node
   * - RESOLVE at 10 mV, one and zero
     - 0.423 ns, unresolved
     - sa_en to the latch node
   * - OUTPUT_RISE_NS, OUTPUT_FALL_NS
     - 0.148, 0.120 ns
     - latch node to q at 90 %
   * - gm12, gm34 (one side)
     - 129, 57 uS
     - pair and mirror
   * - OFFSET_SIGMA_MV
     - 4.61 mV
     - sigma of the offset equation

The resolve table is strongly asymmetric at small splits. A one takes
0.42 ns at every split, while a zero at 10 and 20 mV does not reach half
supply within the 4 ns window, which the bench records as unresolved,
and takes 0.81 ns at 40 mV. The output latch trips well above the second
stage's balance level (fessa design failures, entry 4.22), so it reads a
one as soon as sa_en opens it, and the amplifier carries a dynamic offset
toward ones of between 20 and 40 mV at tt, which the DC offset bench
(0.29 mV systematic at worst) does not see. The macro's reads deliver at
least 539 mV on dl and dlb at sa_en, and the sense bench decides 54 mV
both ways at every corner, but the budget's 4 mV systematic line does not
hold for this dynamic part.

3. Agreement with the transistors
=================================

The table compares the model with the bench's own transistor read.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistor access (ns)
     - Model access (ns)
     - access_error_pct
     - Run
   * - tt
     - 1.865 (ones), 2.003 (zeros)
     - 1.861 (ones), 1.905 (zeros)
     - 4.9
     - ``make check`` at commit 041f3da, the model bench at tt

The limit is 10 % at tt. The model reads the zeros 0.10 ns early, and
the cause was not traced. The ff comparison and the split comparison of
the repaired read path were not run again for the lean read path.

The offset equation gives 4.61 mV at tt. The offset bench measures
3.04 mV at tt over 30 samples (``make check`` at commit 041f3da), and the
drawn slice's own configuration 3.03 mV at tt and 3.51 mV at sf, the
largest of its five corners. The equation gives about 1.5 times the
measured sigma at tt, and the difference was not traced.

4. Records
==========

4.1 Failures against split and clock period
-------------------------------------------

``make model-records`` runs ``model/fessa_records_bench.sv`` with 32
instances of the model (256 amplifiers, each with its own offset draw),
writing a checkerboard to all 32 words, reading it back, and doing the
same with the inverse, at each clock period and cell current factor.
Each point checks 16384 read bits. The split is moved by scaling the cell
current, and the table gives the model's mean split at sense for the far
bit at 10 ns. The figures are failed bits over read bits, from the run
written to ``build/model_records/records.csv`` with the committed tt
parameters.

.. list-table::
   :header-rows: 1

   * - Cell current
     - Split (mV)
     - 10 ns
     - 8 ns
     - 6 ns
     - 5 ns
     - 4.5 ns
     - 4 ns
     - 3.5 ns
     - 3 ns
   * - 1
     - 778
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0.50
   * - 0.3
     - 323
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0.50
   * - 0.1
     - 119
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0.75
   * - 0.05
     - 61
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0.0009
     - 0.19
     - 0.97
   * - 0.03
     - 37
     - 0
     - 0
     - 0.0001
     - 0.0007
     - 0.010
     - 0.16
     - 0.38
     - 0.98
   * - 0.02
     - 25
     - 0.089
     - 0.090
     - 0.094
     - 0.11
     - 0.25
     - 0.46
     - 0.58
     - 0.98
   * - 0.015
     - 19
     - 0.35
     - 0.35
     - 0.36
     - 0.35
     - 0.45
     - 0.51
     - 0.70
     - 0.98
   * - 0.01
     - 12
     - 0.49
     - 0.49
     - 0.49
     - 0.49
     - 0.52
     - 0.55
     - 0.91
     - 0.98

At the macro's own split the model reads without a failure down to a
3.5 ns clock period. At 3 ns the clock's high phase of 1.5 ns ends amp_en
before the slower read of ones has resolved, so half of the bits fail.
Failures at 10 ns begin between 37 and 25 mV of split, where the slow
resolve of a one outlasts the sense pulse of 1.39 ns. Shorter periods
add two losses, a precharge too short to clear the last access's split
and a sense pulse cut by the clock's fall. These records are from the
model alone and were not checked against transistors below the macro's
own split.

4.2 Planted sense fault
-----------------------

The planted fault that takes sae_pulse from the wordline's tap moves the
model. The model bench at tt (``signoff sim signoff/fessa.toml model
--corner tt``), run on a copy of the project with the fault's patch
applied, gives in its control run SAE_PULSE_RISE_NS of 0.078 ns
against 0.922 ns, and the model's sense time, from the far wordline to
sa_en, falls from +0.701 to -0.175 ns. sa_en then opens before the
wordline, the model decides on the offsets alone (7.4 mV on the far bit),
q of the first read never rises on bits 0 to 3, and the model bench
stops with that message instead of printing access_error_pct.
