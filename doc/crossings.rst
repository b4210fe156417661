.. ---------------------------------------------------------------------------
.. crossings.rst  block benches at the crossings of the ranges
.. ---------------------------------------------------------------------------

================
fessa crossings
================

1. Design
=========

The five locked corners pair each process corner with one supply and one
temperature. The crossings below combine them in the other ways that the
specification's ranges allow, to show that no block depends on a pairing
that happens to be kind. Each block's shortest bench ran once at each
crossing, outside CI, on the extracted slice and bias and on the other
blocks' schematics.

The crossings are given in the table below. Every one holds vpre at 1.2 V.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_cold_high
     - ss
     - 1.98
     - -40
     - high
   * - ff_hot_low
     - ff
     - 1.62
     - 85
     - low
   * - tt_rc_high
     - tt
     - 1.80
     - 27
     - high
   * - tt_rc_low
     - tt
     - 1.80
     - 27
     - low
   * - sf_cold_high
     - sf
     - 1.98
     - -40
     - typical

2. Runs
=======

``make crossings`` ran every bench below at each crossing with the command
that follows, from the configuration ``benches/crossings.toml``, which adds
the crossings to the locked corners.

.. code-block:: sh

   signoff sim benches/crossings.toml timing rowdec headroom sense offset write \
       --corner CROSSING --samples 0 --out build/crossings/CROSSING

The benches and the blocks that they cover are the timing bench for
fessa_timing, the rowdec bench for fessa_rowdec, the headroom bench for
the amplifier, precharge and mux, the sense bench for the slice with its
bias and chain, the offset bench without mismatch for the slice's
systematic offset, and the write bench for the cell and the write path.

3. Results
==========

The figures are given in the table below, beside the limit that the
locked corners hold them to.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure
     - Limit
     - ss_cold_high
     - ff_hot_low
     - tt_rc_high
     - tt_rc_low
     - sf_cold_high
   * - Sense decisions, of 4
     - at least 4
     - 4
     - 4
     - 4
     - 4
     - 4
   * - Sense decision margin (ns)
     - none
     - 0.62
     - 0.73
     - 0.87
     - 0.56
     - 0.23
   * - Split reaching dl and dlb (mV)
     - none
     - 44.8
     - 45.9
     - 47.9
     - 44.1
     - 39.2
   * - sa_en fall to amp_end (ns)
     - none
     - 0.32
     - 0.30
     - 0.35
     - 0.29
     - 0.27
   * - Saturation margin (mV)
     - at least 0
     - 223
     - 252
     - 254
     - 217
     - 252
   * - Precharge PMOS overdrive (mV)
     - at least 300
     - 534
     - 835
     - 704
     - 704
     - 503
   * - Mux PMOS overdrive (mV)
     - at least 300
     - 568
     - 843
     - 727
     - 727
     - 529
   * - Offset without mismatch (mV)
     - at most 2
     - 0.005
     - 0.015
     - 0.015
     - 0.025
     - 0.065
   * - Write, wordline to cell flip (ns)
     - at most 1.5
     - 0.084
     - 0.114
     - 0.098
     - 0.098
     - 0.057
   * - Far wordline rise in the rowdec bench (ns)
     - none
     - 0.26
     - 0.30
     - 0.28
     - 0.28
     - 0.22

Every block works at every crossing, and every figure that has a limit
meets it. The smallest sense margin, 0.23 ns, is at sf with 1.98 V and
-40 C, the crossing of review case R7, where the fast NMOS and the high
supply shorten the sense pulse while the cold slow PMOS slows the latch.
No crossing needed a mend, so none became a new row.
