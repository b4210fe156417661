.. ---------------------------------------------------------------------------
.. energy.rst  read energy of the fessa macro by block
.. ---------------------------------------------------------------------------

=================
fessa read energy
=================

1. Read energy breakdown
========================

1.1 Measurement
---------------

The macro takes its read energy from two rails. vdd feeds the logic, the
amplifiers, the timing chain and the drivers, and vpre feeds the bitline
precharge. The read bench gives energy_pj as the charge into both rails over
the 10 ns cycle of the read of zeros at 50 ns, and energy_ones_pj over the
cycle of the read of ones at 90 ns.

``make energy`` runs ``tools/energy.py``. It writes a copy of the macro into
``build/energy`` in which each block takes vdd through its own zero-volt
source, each slice takes vpre through its own, and each kit cell of
fessa_ctrl takes vdd through its own. It runs the read bench on that copy at
tt through ``signoff sim`` and integrates every source over the bench's two
windows. The product netlists are not changed. Sections 1 and 2 were made
by the per-block form of the tool at the commits they name, and section 3
by its present form, which also meters the devices inside the slices and
the chain.

The first cut is the last commit, run from a snapshot with the commands
below. The figures of this section come from that run, whose log is in
``build/work/energy/first_cut/build/work/energy/sim``.

.. code-block:: sh

   git archive HEAD | tar -x -C build/work/energy/first_cut
   make -C build/work/energy/first_cut all
   python3 tools/energy.py build/work/energy/first_cut

1.2 First cut at tt
-------------------

The table gives the first cut's figures for each budget line of the
architecture (fessa architecture, section 6), beside that line's budget.

.. list-table::
   :header-rows: 1

   * - Budget line
     - Read of zeros (pJ)
     - Read of ones (pJ)
     - Budget (pJ)
   * - bitlines from vpre
     - 0.645
     - 0.642
     - 0.25
   * - amplifiers, output latches, drivers and q loads
     - 2.089
     - 2.294
     - 0.85
   * - control latches, col and row lines, clock, enables
     - 1.450
     - 0.870
     - 0.50
   * - delay chain and pre_n driver
     - 0.625
     - 0.625
     - 0.40
   * - predecode, decode, wordline
     - 0.405
     - 0.322
     - 0.35
   * - bias
     - 0.099
     - 0.099
     - 0.10
   * - bitcell array from vdd
     - 0.000
     - 0.000
     - none
   * - held by no meter
     - 0.000
     - 0.000
     - 0.15
   * - total, energy_pj and energy_ones_pj
     - 5.314
     - 4.853
     - 2.60

The meters add up to the bench's own figures within 0.001 pJ. The
amplifiers and the output latches and drivers share the vdd pin of their
slice, so they stand in one line against the two budgets of 0.55 pJ and
0.30 pJ. Of that line, the eight q loads take 0.100 pJ in the read of zeros
and 0.361 pJ in the read of ones, measured as the charge out of the q pins.

In the read of zeros, the five drivers of the control logic take 0.944 pJ
of its 1.450 pJ. amp_en's buf_8 takes 0.285 pJ, col_n's buf_12 0.233 pJ,
sa_en's buf_8 0.189 pJ, wl_en's buf_4 0.139 pJ and col's buf_12 0.099 pJ.
The sixteen latches take 0.300 pJ and the gates 0.206 pJ. The window of the
read of ones holds no address change, so the col drivers and the row
latches do not switch in it, and its control line is 0.58 pJ lower.

The slices draw 0.743 pJ from vpre in the read of zeros and return
0.098 pJ into it, which nets to the 0.645 pJ line. The array draws less
than 1 fJ from vdd, so no bitcell current crosses to vpre. The return is
most likely charge that the pre_n, col and col_n edges couple into the
precharge and mux PMOS, whose sources and wells sit on vpre.

The bench drivers deliver 0.191 pJ from vbench into the macro's input pins
in the read of zeros, of which clk takes 0.092 pJ, the address 0.066 pJ and
we 0.028 pJ, and 0.103 pJ in the read of ones. This charge lands on the
macro's gates but is paid by the bench, so energy_pj leaves it out.

1.3 The 0.16 pJ of the earlier split
------------------------------------

The earlier split (fessa design failures, entry 4.8) was taken before the
sense pulse was widened (entry 2.4), on a design whose read bench gave
5.16 pJ. The architecture set the sum of its lines, 5.15 pJ, against the
5.31 pJ measured after the widening. To check this, the same command ran
on a snapshot of the commit before the widening, whose only
change to the netlists is the 1.30 um channel of the stage that sets the
pulse width. Its log is in
``build/work/energy/narrow_pulse/build/work/energy/sim``.

That design gives 5.161 pJ in the read of zeros, with 0.642 pJ from vpre,
1.962 pJ in the slices, 1.444 pJ in the control logic, 0.611 pJ in the
timing chain, 0.403 pJ in the row decoder and 0.099 pJ in the bias. These
round to the figures of entry 4.8, and they add up to energy_pj with
nothing held by no meter. Their rounded values add to 5.15 pJ, so 0.011 pJ
of the 0.16 pJ is rounding.

The widening adds 0.153 pJ. Of this, 0.127 pJ is in the slices, where
amp_en now falls 0.37 ns later and holds the tails on longer. The timing
chain adds 0.014 pJ, the control logic 0.006 pJ, and vpre and the row
decoder 0.003 pJ each. The 0.16 pJ is therefore held by no consumer
outside the blocks. It is the widening's cost, mostly in the amplifier
tails, plus rounding, and the first cut has nothing left over.

2. Repaired read path
=====================

2.1 Measurement
---------------

The repaired read path was measured by ``make energy`` on the design as
built, with the drawn and extracted slice in the schematic array, as every
macro bench of ``signoff/fessa.toml`` now simulates it. The read bench now
gives each read its own figure, energy_zeros_pj and energy_ones_pj, over
the cycles of the read of zeros at 60 ns and the read of ones at 100 ns,
and read_energy is the larger of the two. Both windows hold the next
access's address change. The log of the run is in
``build/work/energy/sim``.

2.2 Breakdown at tt
-------------------

The table gives the repaired read path's figures for each budget line of
the architecture (fessa architecture, section 6).

.. list-table::
   :header-rows: 1

   * - Budget line
     - Read of zeros (pJ)
     - Read of ones (pJ)
     - Budget (pJ)
   * - bitlines from vpre
     - 0.560
     - 0.517
     - 0.25
   * - amplifiers, output latches, drivers and q loads
     - 2.714
     - 3.690
     - 0.85
   * - control latches, col and row lines, clock, enables
     - 1.481
     - 1.518
     - 0.50
   * - delay chain and pre_n driver
     - 0.748
     - 0.747
     - 0.40
   * - predecode, decode, wordline
     - 0.400
     - 0.317
     - 0.35
   * - bias
     - 0.099
     - 0.099
     - 0.10
   * - total, energy_zeros_pj and energy_ones_pj
     - 6.002
     - 6.889
     - 2.60

The meters add up to the bench's own figures within 0.001 pJ. Against the
first cut, the bitline line fell by 0.09 to 0.13 pJ, because the wordline
now closes at split_tap, but the selected bitline still falls to about
0.3 V (bitline_low in the read bench), because the cells discharge it
quickly while the far wordline is open. The slice line rose by 0.6 to 1.4 pJ. The amplifier's tail and
second stage now run together about 40 uA a slice from the clock edge to
amp_end, about 2.7 ns at tt, because the sense pulse that covers the drawn
slice at ff is 1.35 ns long at tt, and the extracted slice adds 159 fF of
wiring on nets that switch every read. Of the slice line, the q loads take
0.009 pJ in the read of zeros and 0.319 pJ in the read of ones. In the
control logic, sa_en's buf_4 takes 0.38 to 0.42 pJ, because sa_en now
also drives the equalizers of the eight amplifiers, amp_en's buf_4 takes
0.25 pJ and col_n's buf_2 0.24 pJ.

3. Lean read path
=================

3.1 Measurement by group of nets
--------------------------------

``make energy`` now splits each read by the groups of nets of the energy
budget (fessa architecture, section 6). Besides the block and kit-cell
meters of section 1, ``tools/energy.py`` meters every drain and source
that touches vdd in the timing chain, and every drain and source that
touches vdd in the far slice, xslice7, together with the ground side of
its tail and second-stage pull-downs. The far slice runs under its own
subcircuit name, and the other seven keep the netlist that signoff
supplies, because meters in all eight slices kept the metered read bench
running for over two hours (fessa design failures, entry 11.3). Every
slice reads the same word in the read bench, so the far slice's parts,
times eight, split the slices' measured vdd charge. The run ends with the
last energy window, at 110 ns, and keeps only the energy measures.

A device's supply charge is taken as charging the net on the other side
of its channel. The groups are formed as follows. The slices' vpre charge
is the bitline group. The row decoder is the wordline group, with the
chain's devices that charge the dummy wordline. In the chain, the devices
that charge clk_n, pre_n and the pre_n driver's inner node are the clock
group, and the rest are the chain group. In the control logic the latches
are their own group, the drivers of col and col_n and every cell that
feeds only them are the column group, the drivers of amp_en and sa_en are
in the enables group, and the rest are the gates group. In the slice the
devices that charge an enable's local inverse are in the enables group,
the output driver's charge into q is the q group, the tail's and the
second stage's current to ground is the amplifier group, and the rest of
the slice's vdd charge is the restart, latch and driver group. The bias
is its own group.

3.2 Breakdown at tt
-------------------

The table gives the lean read path's figures for each group of nets, with
the drawn and extracted slice, beside the budget of each group. They come
from the metered read bench of the design at commit 041f3da, whose log is
in ``build/work/energy/extracted_sparse``. The groups add up to the
metered bench's own energy_zeros_pj and energy_ones_pj within 0.001 pJ,
and those equal the read bench's figures in ``make check`` (4.745 and
5.505 pJ).

.. list-table::
   :header-rows: 1

   * - Group of nets
     - Read of zeros (pJ)
     - Read of ones (pJ)
     - Budget (pJ)
   * - bitlines and data lines from vpre
     - 0.570
     - 0.541
     - 0.25
   * - wordline, decode, predecode, dummy wordline
     - 0.422
     - 0.339
     - 0.32
   * - pre_n and clk_n
     - 0.275
     - 0.274
     - 0.26
   * - chain stages and their MIMs
     - 0.338
     - 0.337
     - 0.15
   * - col and col_n
     - 0.283
     - 0.281
     - 0.30
   * - control latches
     - 0.251
     - 0.342
     - 0.18
   * - wl_en and the control gates
     - 0.264
     - 0.265
     - 0.20
   * - sa_en, amp_en and their inverses in the slices
     - 0.989
     - 0.972
     - 0.27
   * - amplifier current over its window
     - 1.027
     - 1.144
     - 0.38
   * - first-stage restart, vamp, output latch and driver
     - 0.260
     - 0.452
     - 0.12
   * - q loads and output drivers
     - -0.032
     - 0.460
     - 0.32
   * - bias and any replica level
     - 0.099
     - 0.099
     - 0.10
   * - total, energy_zeros_pj and energy_ones_pj
     - 4.745
     - 5.505
     - 2.85

Four groups hold most of the excess over the budget. The enables take
0.97 pJ, of which sa_en's buf_4 takes 0.35 pJ, amp_en's buf_4 0.18 pJ,
and the eight slices' local sa_en_n and amp_en_n inverters 0.29 and
0.15 pJ. sa_en and sa_en_n carry 7.6 and 7.2 fF of drawn wire a slice,
because their loads lie at both ends of the amplifier. The amplifier's
current over its window takes 1.14 pJ, about 20 uA a slice from amp_start
at 0.17 ns to amp_end at 3.36 ns (timing bench), because the sense pulse
that covers the drawn slice's zeros at ff is 1.84 times the decision at tt
(fessa design failures, entry 2.11). The bitlines take 0.54 pJ, because
the wordline's close path through the control gate and decoder leaves the
selected bitline at 0.23 V (entry 2.10). The restart, latch and driver
group takes 0.45 pJ in the read of ones, most of it vamp's recharge
through the source switch, which carries 1.45 pJ in all with the
amplifier's own current. The chain takes 0.34 pJ against 0.15 pJ, of
which the sense-width MIM's ramp takes 0.07 pJ.

3.3 Extracted wire of the switching nets
----------------------------------------

The table gives the extracted wire capacitance of each slice net that
switches on every read, summed over every coupling capacitor that
``signoff extract signoff/fessa.toml fessa_slice`` writes for the drawn
slice at commit 041f3da. A net's figure counts each coupling capacitor
once, whatever the other net. The enables' target of the energy plan is
under 2 fF a slice.

.. list-table::
   :header-rows: 1

   * - Net
     - Wire (fF)
   * - amp_en
     - 2.38
   * - amp_en_n
     - 1.65
   * - sa_en
     - 7.59
   * - sa_en_n
     - 7.18
   * - vamp
     - 8.93
   * - mirror
     - 11.84
   * - stage1
     - 9.91
   * - tail
     - 9.57
   * - tail_drain
     - 5.82
   * - latch_in
     - 2.15
   * - balance
     - 2.21
   * - hold
     - 3.05
   * - hold_n
     - 3.41
   * - total
     - 75.70

3.4 Against the repaired read path and the schematic slice
----------------------------------------------------------

The table gives the read of ones, the larger read, by group of nets for
the repaired read path at commit 48323e0 with its drawn slice, and for the
lean read path at commit 041f3da with the schematic slice and with the
drawn slice. All three come from the one-slice form of ``tools/energy.py``
described in section 3.1, run at the end of the work, so the repaired read
path's breakdown by group was not made before the resizing, as the plan
asked. Their logs are in ``build/work/energy/head/build/work/energy/extracted``,
``build/work/energy/schematic`` and ``build/work/energy/extracted_sparse``,
and each adds up to its metered bench within 0.001 pJ. The first form,
with every slice metered, did not finish (fessa design failures, entries
11.1 to 11.3).

.. list-table::
   :header-rows: 1

   * - Group of nets
     - Repaired, drawn (pJ)
     - Lean, schematic (pJ)
     - Lean, drawn (pJ)
     - Budget (pJ)
   * - bitlines and data lines from vpre
     - 0.517
     - 0.475
     - 0.541
     - 0.25
   * - wordline, decode, predecode, dummy wordline
     - 0.317
     - 0.339
     - 0.339
     - 0.32
   * - pre_n and clk_n
     - 0.312
     - 0.203
     - 0.274
     - 0.26
   * - chain stages and their MIMs
     - 0.436
     - 0.338
     - 0.337
     - 0.15
   * - col and col_n
     - 0.281
     - 0.161
     - 0.281
     - 0.30
   * - control latches
     - 0.338
     - 0.347
     - 0.342
     - 0.18
   * - wl_en and the control gates
     - 0.270
     - 0.265
     - 0.265
     - 0.20
   * - sa_en, amp_en and their inverses in the slices
     - 1.250
     - 0.449
     - 0.972
     - 0.27
   * - amplifier current over its window
     - 2.117
     - 1.081
     - 1.144
     - 0.38
   * - first-stage restart, vamp, output latch and driver
     - 0.503
     - 0.219
     - 0.452
     - 0.12
   * - q loads and output drivers
     - 0.460
     - 0.392
     - 0.460
     - 0.32
   * - bias and any replica level
     - 0.099
     - 0.099
     - 0.099
     - 0.10
   * - sum, energy_ones_pj of the metered bench
     - 6.898
     - 4.367
     - 5.505
     - 2.85

The lean read path saves 1.39 pJ of the repaired read path's read of ones.
The amplifier's current falls by 0.97 pJ, because the second stage runs
far less current, although the window is longer, and the enables by
0.28 pJ, because their gates are smaller. The drawn slice adds 1.14 pJ to
the schematic's 4.37 pJ. Of that, 0.52 pJ is on the enables, whose wire
outweighs their gates, 0.12 pJ on col and col_n, 0.23 pJ in the restart
group and 0.07 pJ on the q loads.
