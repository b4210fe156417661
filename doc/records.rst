.. ---------------------------------------------------------------------------
.. records.rst  reset and power-up records of the fessa macro
.. ---------------------------------------------------------------------------

=============
fessa records
=============

1. Design
=========

fessa is a 32-word by 8-bit SRAM macro on SKY130, simulated here as a
whole at transistor level, with the control logic as kit cells and every
analog block as kit devices. The two records below cover a reset that
arrives during a write and the power-up of the macro, with the wait that
rst_n must hold before the first access. They run outside CI because each
takes several minutes a corner and judges a case that the sign-off rows
do not.

``tools/records.py`` types out both decks, ``benches/reset_write.sp`` and
``benches/power_up.sp``, around the supplies, drivers and loads of
``benches/harness.inc``. ``benches/records.toml`` runs them through
``signoff sim`` with the locked corners, and ``make reset-write`` and
``make power-up`` run each at tt and ss. The reset figures come from a
run on schematic netlists, made before ``benches/records.toml`` gave the
drawn slice its layout key, and the same commands now simulate the
extracted slice. The power-up figures come from the extracted slice in
the schematic array, with the circuits of commit 041f3da. The command
above each table made it.

2. Reset during a write
=======================

2.1 Sequence
------------

The deck writes word 16 (row 8) with 0x33 and then writes its neighbours,
word 17 in the same row, words 14, 15, 18 and 19 in rows 7 and 9, and
words 0 and 1 in row 0, where the cleared address latches point. It then
writes 0x55 to word 16 and pulls rst_n low 1.2 ns after that clock edge,
while the wordline is open, and releases it 1.8 ns later with clk still
high. The eight words are then read back, and every cell of the array is
sampled 9.5 ns after the reset cycle's clock edge.

After a reset during a write, each bit of the word being written may hold
its old or its new data, and every other word must be intact. The deck
counts read-back bits by that rule. Word 16 has four bits in which 0x33
and 0x55 agree, which must read back as written, and four in which either
value passes.

2.2 Results
-----------

The results at tt, ss and sf were made by the commands below, on schematic
netlists, after the address latches were made to clear only once wl_en is
low.

.. code-block:: sh

   signoff sim benches/records.toml reset_write --corner tt
   signoff sim benches/records.toml reset_write --corner ss
   signoff sim benches/records.toml reset_write --corner sf

The figures are given in the table below. Times are measured at half
supply on the macro's pins and inner nets.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.80 V, 27 C
     - ss, 1.62 V, -40 C
     - sf, 1.62 V, -40 C
   * - Bits read back by the rule, of 64
     - 64
     - 64
     - 64
   * - Other words wrong on read-back, of 7
     - 0
     - 0
     - 0
   * - Other words wrong in their cells, of 31
     - 0
     - 0
     - 0
   * - Free bits of word 16 holding the new data, of 4
     - 4
     - 4
     - 4
   * - Highest other wordline in the reset cycle (mV)
     - 1.4
     - 0.8
     - 0.7
   * - rst_n low after word 16's wordline opens (ns)
     - 0.64
     - 0.36
     - 0.44
   * - Wordline closed after rst_n falls (ns)
     - 0.52
     - 0.81
     - 0.72
   * - Row latch cleared after wl_en falls (ns)
     - 0.26
     - 0.41
     - 0.43
   * - Wordline open in an undisturbed write, from the clock edge (ns)
     - 0.81 to 3.10
     - 1.18 to 4.63
     - 1.06 to 3.68

2.3 Runt on row 0
-----------------

Before the fix, the address latches cleared 0.11 to 0.22 ns before wl_en
fell, because rst_n reached their reset faster than it passed the
wl_enable gate and its buffer, and the same deck sent a runt of 667 mV to
row 0 at sf. The first cut's control logic, on a copy of the commit before
split_tap and amp_end were added, sent a runt of 921 mV at ss. No cell
flipped in either run. The address latches now clear only when both rst_n
and wl_en are low, and the row reset_write_order of
``benches/records.toml``, which holds the row latches until wl_en is low,
is met by 0.26 ns or more at the three corners.

3. Power-up
===========

3.1 Sequence
------------

vpre stands at 1.2 V behind its 5 ohm from the start, and vdd and the
bench supply ramp from 0 V to the corner supply in 20 ns. clk runs at
100 MHz from 20 ns after the ramp, and rst_n stays low until 1026 ns, in
the clock's low phase, 1.006 us after the ramp. Every other input is held
low during the wait. Words 31, 30, 0 and 1 are then written with 0x96,
0x69, 0x69 and 0x96 and read back in the same order, and each q is sampled
just before the next rising edge. The deck has no mismatch, so a 1 fF
capacitor from one node of each cell to vdd sets the cell into the
inverse checkerboard, where it would otherwise stay at mid-rail and
conduct through both inverters. Currents are taken with Gear integration,
because with the trapezoidal rule the supply currents alternated from step
to step after each edge and showed a false reverse current of 0.28 uA
at ss.

vbias is measured against its level at the end of the wait. The currents
are taken from the start to the first clock edge. During the ramp the
macro's charging current is far larger than any path from vpre into the
vdd rail could carry, so the least current into vdd judges such a path
only at the operating point with vdd at 0 V and in the 20 ns after the
ramp. No slow ramp is run.

3.2 Results
-----------

The results at tt and ss were made by the commands below, each in about
8 minutes of wall time.

.. code-block:: sh

   signoff sim benches/records.toml power_up --corner tt
   signoff sim benches/records.toml power_up --corner ss

The figures are given in the table below. A current out of the vdd pin,
a negative least current into vdd, would be vpre current flowing back
into the vdd rail, and the deck counts one beyond 10 nA.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.80 V, 27 C
     - ss, 1.62 V, -40 C
   * - rst_n low after the ramp (ns)
     - 1006
     - 1006
   * - Bits read back right, of 32
     - 32
     - 32
   * - vbias at the end of the wait (mV)
     - 728.8
     - 759.0
   * - vbias within 1 % of that level, after the ramp (ns)
     - 166
     - 220
   * - Peak current out of vpre (uA)
     - 42.1
     - 142
   * - vdd at that peak (V)
     - 1.26
     - 1.46
   * - Peak current into vdd (uA)
     - 1200
     - 1842
   * - vdd at that peak (V)
     - 1.07
     - 1.32
   * - Least current into vdd (nA)
     - -0.009
     - 0.000
   * - vpre current into the vdd rail
     - none
     - none

At ss, the slower of the two corners, the 1 us wait is about 4.5 times
the time that vbias takes to settle.
