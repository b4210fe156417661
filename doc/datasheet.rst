.. ---------------------------------------------------------------------------
.. datasheet.rst  fessa 32 x 8 SRAM macro datasheet
.. ---------------------------------------------------------------------------

=====================================
fessa 32-word by 8-bit SRAM macro
=====================================

1. Description
==============

fessa is a single-port static RAM of 32 words of 8 bits on SKY130, built
from the kit's 1.8 V devices, for register-file and scratchpad storage
beside a small core. The array holds 16 rows of 16 six-transistor cells
under ordinary logic rules. Each row stores two words bit-interleaved, so
physical column 2b + a0 holds bit b of the word with address bit a0, and
a 2:1 mux places one sense amplifier under each pair of columns.

A rising clock edge starts an access. The bitlines precharge to a 1.2 V
rail below the supply, so that the amplifier's mirror-loaded NMOS pair
stays saturated at every corner, and low-threshold PMOS in the mirror,
the precharge and the mux keep that rail usable at 1.62 V and -40 C. The
amplifier's tail runs from the clock edge, its first stage is held
balanced until sense enable, a second stage matched to the mirror sets
the decision point at balance, and sense enable opens the output latch.
The wordline closes as soon as the split has passed the amplifier's need,
and every tail is cut between reads.

The macro's main figures are given below at the worst corner, from
``make check`` at commit 041f3da.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Worst corner
     - Limit
   * - Read access, clock edge to valid q
     - 3.29 ns (ss)
     - 4.0 ns
   * - Write, wordline rise to cell flip
     - 0.224 ns (fs)
     - 1.5 ns
   * - Amplifier offset sigma, untrimmed
     - 3.49 mV (sf)
     - 8 mV
   * - Split on dl and dlb at sense enable
     - 539 mV (fs)
     - 60 mV
   * - Read energy at tt
     - 5.51 pJ
     - 3.0 pJ, missed
   * - Checkerboard pattern at 100 MHz
     - 320 of 320 bits at every corner
     - 320 bits

The read access figure holds under the read bench's conditions. The bench
times four reads of the far row at the five corners of section 5.1: the
first read after reset, which reads ones, two reads that follow a read of
another row and column, and a read after idle cycles. It simulates the
control logic as the kit's plain cell netlists, which carry no junction
areas and no cell parasitics. The first read after power-up, a read right
after a write of the opposite data to a word on the same columns, and ss
at 85 C are slower, and the figure does not cover them. The control cells
extracted from their layout lengthen every read. No project run times any
of these cases.

2. Block diagram
================

The macro is built from the blocks below. fessa_ctrl is SystemVerilog
synthesised to sky130_fd_sc_hd, and every other block is a hand-written
transistor netlist.

.. code-block:: text

    clk cs we a[4:0] d[7:0] rst_n
      |   |  |    |     |
    +-v---v--v----v-----v--------+ row[3:0] +--------------+ wl[15:0] +---------------------+
    | fessa_ctrl                 |--------->| fessa_rowdec |--------->| fessa_array 16 x 16 |
    | latches open while clk low | wl_en    +--------------+          | fessa_bitcell       |
    +--^-----------+-------------+                                    +----------+----------+
       | wl_pulse  | col, col_n, wdata, wd_en, amp_en, sa_en, rst_n   bl, blb[15:0]|
       | split_tap |                                                             |
       | sae_pulse |                                                             |
       | amp_end   v                                                             v
    +--+-----------+  pre_n  +---------------------------------------------------------+
    | fessa_timing |-------->| 8 x fessa_slice: precharge, colmux, writedrv, sa         |--> q[7:0]
    | chain, MIM   |         +-----------------------------^---------------------------+
    +--------------+                              vbias    |
                                              +------------+--+
                                              | fessa_bias    |
                                              +---------------+

3. Pins
=======

The macro's pins are listed below. Inputs are latched at the rising edge
of clk, through latches that are open while clk is low.

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Pin
     - Direction
     - Function
   * - clk
     - in
     - 100 MHz, 50 % duty. A rising edge starts an access.
   * - rst_n
     - in
     - Asynchronous reset. Low clears the control latches, every enable
       and q, and leaves the stored words. After power-up it must stay
       low for 1 us once vdd and vpre are at their levels (section 4.3).
   * - cs, we
     - in
     - cs high selects an access, we high makes it a write.
   * - a[4:0]
     - in
     - Word address. a[4:1] selects the row and a0 the column.
   * - d[7:0]
     - in
     - Write data.
   * - q[7:0]
     - out
     - Read data, valid within the read access time and held until the
       next read. Writes and idle cycles leave it unchanged.
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V.
   * - vpre
     - supply
     - 1.2 V bitline rail, never more than 0.3 V above vdd.

The input timing below is the one that the stock flow checks at its slow
and fast corners. The transistor benches change every input 4 ns before
and 6 ns after the rising edge.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Note
   * - Setup of a, d, cs, we before the rising edge
     - 1.2 ns
     - the flow's constraint at its slow corner
   * - Hold of a, d, cs, we after the rising edge
     - 0.5 ns
     - the data latches close 0.33 ns after the edge at the slow corner

4. Operation
============

4.1 Read
--------

While clk is low the bitlines and data lines precharge to vpre and the
input latches follow the inputs. At the rising edge the latches close,
pre_n rises and the timing chain starts. amp_start rises one gate after
the edge and starts the amplifiers' tails, their mirror sources and their
second stages, so that the first stage has restarted before the wordline
opens. wl_pulse follows one stage later and opens the selected wordline
through wl_en. wl_en also drives a dummy wordline in the chain, a scaled
row driver and its load, whose far end discharges a small MIM through a
copy of the cell's read stack. When that stage trips, split_tap closes
the wordline, and the bitlines float with their split. Two gates later
sae_pulse raises sa_en, which releases the amplifier's first stage and
opens the output latch. The width of the sense pulse comes from a stage
whose pull-down copies two of the amplifier's tail units on vbias, so the
pulse follows the tail current over the corners. q follows the decision,
the latch closes when sa_en falls, amp_end then cuts the amplifier, and
pre_n falls after clk falls to start the next precharge.

The timing diagram gives the edges of a read of ones at tt, from the read
bench with the drawn and extracted slice (``make check`` at commit
041f3da), in ns after the clock edge.

.. code-block:: text

              0     0.5   1.0   1.5   2.0   2.5   3.0           5.0   6.0
    clk       /-------------------------------------------------\_________
    pre_n     ___/----------------------------------------------------\___
    amp_en    _____/-----------------------------\________________________
    wl_en     _______/----\_______________________________________________
    wordline  __________/----\____________________________________________
    sa_en     ________________/----------------\__________________________
    q         _______________________/------------------------------------

    clk to amp_en 0.41, to wl_en 0.60, to far wordline 0.83,
    wordline closes 1.21, sa_en 1.29, q at half supply
    1.90 and at 90 % 1.97, sa_en falls 2.79, amp_en falls
    2.95, pre_n falls 6.09. wl_en's fall, 0.99, is from the
    model bench's control run. The time axis is compressed
    after 3.3 ns.

4.2 Write
---------

On a write the data latches follow d while clk is low. wl_en and wd_en
follow wl_pulse, so the wordline stays open for the whole pulse while the
write driver pulls one data line to ground through the mux. The amplifier
and its latch do not run, and q keeps the last word read.

4.3 Idle, reset and power-up
----------------------------

With cs low wl_en stays low, so the dummy wordline does not fire and the
stages after it stay reset. amp_start, wl_pulse and pre_n follow clk, but
no wordline opens and no tail starts. With the clock stopped low the
supply current is mostly the bias's reference current. rst_n gates wl_en,
wd_en, amp_en and sa_en directly, so a reset during an access closes the
wordline at once. The address latches clear only once wl_en is low, so
that no other row opens while they clear, and the output latch clears q.

At power-up vbias charges through the bias resistor, about 195 kohm, into
its 1 pF MIM and the gates of the amplifiers' tail units. Until it settles
the tails run short of their current, and a read can return wrong data.
After vdd and vpre reach their levels, rst_n must therefore stay low for
1 us, and no access may start before it rises. The clock may run during
the wait. The power-up record of the records document (section 3) ramps
vdd in 20 ns under a held vpre, holds rst_n low for 1.006 us after the
ramp with the clock running, and then writes and reads back four words.
The table gives its figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.80 V, 27 C
     - ss, 1.62 V, -40 C
   * - vbias within 1 % of its level, after the ramp (ns)
     - 166
     - 220
   * - Bits read back right after the wait, of 32
     - 32
     - 32

5. Electrical characteristics
=============================

5.1 Conditions and sources
--------------------------

Every figure is taken at the five corners below, with vpre at 1.2 V from
a 5 ohm source, each input driven by a sky130_fd_sc_hd__buf_2 with 100 ps
edges, clk by a clkbuf_4, and each q loaded by a buf_2 input and 10 fF.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - ss
     - ss
     - 1.62
     - -40
     - high
   * - ff
     - ff
     - 1.98
     - 85
     - low
   * - sf
     - sf
     - 1.62
     - -40
     - typical
   * - fs
     - fs
     - 1.62
     - 85
     - typical

The figures of sections 5.2 to 5.4, 6, 8 and 9 are still those of the
repaired read path, the design before the lean read path of section 4.1,
and have not been taken again. The lean read path's figures are in the
README's results, from ``make check`` at commit 041f3da, and in sections
1, 4.1, 5.5, 7 and 11. Unless a figure names another run, the figures of
sections 5.2 to 5.4, 6, 8 and 9 come from the clean-clone run of
``.ci/run`` at commit cf8daf8, whose transistor figures equal those of the
earlier runs at 52fa94a, a606f27 and 87f9565, from which the plots of
access and offset were made. The transistor figures come from the
transistors, with the drawn and extracted slice (capacitance only) in the
schematic array and every other block as its schematic.

5.2 Read and write
------------------

The table gives the read and write figures at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
     - Limit
   * - Read access (ns)
     - 1.91
     - 3.14
     - 1.46
     - 2.70
     - 2.34
     - 4.0, stretch 3.0
   * - Split on dl and dlb at sa_en (mV)
     - 661
     - 556
     - 673
     - 594
     - 533
     - at least 60
   * - Write time (ns)
     - 0.098
     - 0.153
     - 0.075
     - 0.100
     - 0.227
     - 1.5
   * - Pattern at 100 MHz (bits)
     - 320
     - 320
     - 320
     - 320
     - 320
     - 320
   * - Sense margin, q before sa_en falls (ns)
     - 0.77
     - 0.88
     - 0.54
     - 0.46
     - 1.05
     - at least 0.1
   * - Sense decisions on 54 mV, both signs
     - 4
     - 4
     - 4
     - 4
     - 4
     - 4

The read access against supply is plotted below.

.. image:: access_supply.png

The read waveforms of the far bit at tt are plotted below, from
``signoff sim benches/records.toml waves --corner tt``. The latch input
is held at the second stage's balance until sa_en rises.

.. image:: read_waveforms.png

5.3 Timing orders
-----------------

Each order must hold by 100 ps at every corner. The table gives the
smallest margin over the corners. The last row is the timing bench's,
from ``signoff sim signoff/fessa.toml timing --corner C``.

.. list-table::
   :header-rows: 1

   * - Order
     - Smallest margin (ns)
     - Corner
   * - Row and column settled before wl_en rises
     - 3.55
     - sf
   * - wl_en before sa_en
     - 0.68
     - ff
   * - sa_en low before amp_en falls
     - 0.115
     - ff
   * - sa_en low before pre_n falls
     - 3.11
     - fs
   * - Wordline low before pre_n falls
     - 5.05
     - ff
   * - sae_pulse at least 0.5 ns after wl_pulse, timing bench
     - 0.58
     - ff

5.4 Sense amplifier
-------------------

The table gives the amplifier's figures at each corner. The offset is the
sigma of 30 fixed-seed mismatch samples of the extracted slice with its
bias, swept in DC through the mux with the latch open.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
     - Limit
   * - Offset sigma (mV)
     - 4.48
     - 4.78
     - 4.28
     - 5.25
     - 4.28
     - 8, stretch 4
   * - Systematic offset (mV)
     - 0.005
     - 0.185
     - 0.175
     - 0.765
     - 0.175
     - 2
   * - Least Vds - Vdsat of pair, tail and mirror (mV)
     - 238
     - 171
     - 214
     - 48
     - 194
     - at least 0
   * - Precharge PMOS overdrive (mV)
     - 704
     - 534
     - 835
     - 503
     - 805
     - at least 300
   * - Mux PMOS overdrive (mV)
     - 727
     - 568
     - 843
     - 529
     - 839
     - at least 300

The histogram of the 30 offset samples at tt is plotted below.

.. image:: offset_histogram.png

5.5 Supply current
------------------

With the clock stopped low, the supply current at tt is 5.73 uA, against
a limit of 10 uA, and most of it is the bias's reference current of about
5 uA. A read takes 5.51 pJ at tt, which section 7 breaks down. Both
figures come from ``make check`` at commit 041f3da.

6. Offset budget
================

The budget of the fessa architecture (section 4) was written before the
amplifier was sized, from the offset equation of a mirror-loaded pair.
The table sets each line against what was measured.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Line
     - Budget (mV)
     - Measured or estimated
   * - dVt12, pair
     - 2.7
     - 2.37 from the kit's matching constant over the 4 um2 side
   * - dVt34 (gm34 / gm12), mirror
     - 2.2
     - 3.97, from gm34 / gm12 of 0.447 at tt (58 and 130 uS a side)
   * - random total
     - 3.5
     - 4.63 by the equation at tt (model bench), 4.28 to 5.25 measured
   * - systematic
     - 4, bound
     - 0.77 at worst in DC, and a dynamic lean of about 10 mV at small
       splits in the model bench's amplifier run
   * - noise
     - 2, bound
     - 0.95 to 1.23 in the amplifier's own band, 5.4 to 7.6 over the
       decision window, both as six sigma
   * - split needed at the 8 mV limit
     - 54
     - about 60 with the window's noise, against 533 mV at worst

The mirror's share is larger than budgeted, because gm34 / gm12 is 0.447
at tt against the budget's 0.32, and the pair's share is smaller, so the
random total lies between the 4 mV stretch and the 8 mV limit at every
corner. The equation at tt
(4.63 mV) and the measured sigma (4.48 mV) agree within 4 %.

The noise figures are estimates. ngspice has no periodic noise analysis
and its devices are silent in transient, so the noise bench
(``signoff sim signoff/fessa.toml noise --corner C``) takes the first
stage at balance, enabled and open, and integrates its output noise. The
own-band figure, 158 uV rms at tt, divides the output noise from 1 Hz to
10 GHz by the low-frequency gain of 55. The first stage decides within
about 0.4 ns of sa_en, far inside its 15 ns time constant, so its white
floor of 30 nV per root hertz at tt is seen over about 1.25 GHz, which
gives 1.06 mV rms at tt. The bias resistor makes noise (thermal and
flicker in both of its parts), but it reaches the output only at a few
parts per million, because it is common to both sides and filtered by
1 pF on vbias. The window estimate exceeds the budget's noise line, which
is listed in section 11.

7. Energy
=========

A read takes 5.51 pJ at tt, the larger of the read of ones and the read
of zeros, against the 3.0 pJ limit, which the macro misses. The figure is
the charge into vdd and vpre over the read's cycle, which also holds the
next access's address change and the precharge of the bitlines that the
read discharged. The table breaks it down by group of nets, from the
metered read bench of ``make energy`` on the design at commit 041f3da,
with the drawn and extracted slice.

.. list-table::
   :header-rows: 1

   * - Group of nets
     - Read of zeros (pJ)
     - Read of ones (pJ)
     - Budget (pJ)
   * - Bitlines and data lines from vpre
     - 0.57
     - 0.54
     - 0.25
   * - Wordline, decode, predecode, dummy wordline
     - 0.42
     - 0.34
     - 0.32
   * - Pre_n and clk_n
     - 0.27
     - 0.27
     - 0.26
   * - Chain stages and their MIMs
     - 0.34
     - 0.34
     - 0.15
   * - Col and col_n
     - 0.28
     - 0.28
     - 0.30
   * - Control latches
     - 0.25
     - 0.34
     - 0.18
   * - Wl_en and the control gates
     - 0.26
     - 0.26
     - 0.20
   * - Sa_en, amp_en and their inverses in the slices
     - 0.99
     - 0.97
     - 0.27
   * - Amplifier current over its window
     - 1.03
     - 1.14
     - 0.38
   * - First-stage restart, vamp, output latch and driver
     - 0.26
     - 0.45
     - 0.12
   * - Q loads and output drivers
     - -0.03
     - 0.46
     - 0.32
   * - Bias and any replica level
     - 0.10
     - 0.10
     - 0.10
   * - Total
     - 4.75
     - 5.51
     - 2.85

The breakdown is plotted below.

.. image:: energy_breakdown.png

The amplifier's current over its window and the enables take the most.
The amplifier runs about 20 uA a slice from amp_start to amp_end, about
3.2 ns at tt, because the sense pulse that covers the drawn slice's reads
of zeros at ff is 1.84 times the decision at tt. sa_en and sa_en_n carry
about 7 fF of drawn wire a slice each. The bitlines swing to 0.23 V at tt,
because the wordline closes through the control gate and the decoder.
Three attempts on the lean read path are recorded in the failures notes,
and the best is the design as built.

8. Layout
=========

The slice of one output bit is drawn by a klayout.db script
(``layout/slice.py``) two cell pitches wide, 6.00 um, and 463.98 um2 in
area, with precharge, mux, write driver and amplifier stacked along the
bitlines in signal order. The input pair is a common centroid of equal
units with a dummy at each end, the mirror and tail units are interleaved
the same way, and the amplifier is mirror-symmetric about the slice's
axis with supply shields between twin nets and the switching tracks. The
bias is drawn by ``layout/bias.py`` in 846.48 um2. KLayout's kit DRC deck
and Magic's full rules pass, netgen's LVS matches the schematic, and the
capacitance extraction adds 158.6 fF of wiring to the slice. The slice's
own configuration, ``signoff/slice.toml``, ends in SIGNOFF PASS, with an
offset sigma of 4.49 mV at tt on the drawn slice and bias. The rest of
the macro is not drawn.

.. image:: slice_layout.png

9. Model
========

``model/fessa_model.sv`` is a timed real-number SystemVerilog model of
the macro around the real control logic, described with its equations
and records in the model document. Its parameters come from block runs
of the extracted slice and the other blocks with their real loads, made
by the model bench at the same corner, and it is compared with the
bench's own transistor read of the macro. The table gives the agreement.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors (ns)
     - Model (ns)
     - Error (%)
     - Limit (%)
   * - tt
     - 1.898
     - 1.879
     - 1.0
     - 10
   * - ff
     - 1.445
     - 1.400
     - 3.1
     - none

The tt figure is from ``make model-parameters`` and the ff figure from
``signoff sim signoff/fessa.toml model --corner ff``. The model prints the
offset sigma that it draws from, 4.63 mV at tt, which section 6 sets
beside the measured 4.48 mV.

The control logic is checked around the model. The self-checking logic
bench drives 1275 seeded random transactions with back-to-back accesses
to the same and to different words, writes followed at once by reads,
idle cycles and a reset in the middle, and finds no mismatch. The Icarus
reset test holds rst_n low from time zero and counts no unknown or
floating output bit. Both come from ``signoff sim signoff/fessa.toml
logic reset --corner tt``.

The stock OpenROAD flow places and routes fessa_ctrl on sky130_fd_sc_hd
from the same gate netlist that the transistor benches simulate, and
keeps every cell, so the routed block holds exactly the simulated cells
besides its tap and fill cells. The flow document lists its constraints.
The table gives its figures from ``signoff sim signoff/fessa.toml flow
--corner tt``, with a 5 % derate at both corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Routing violations
     - 0
     - 0
   * - Setup slack, slow corner ss_100C_1v60 (ns)
     - 0.028
     - at least 0
   * - Hold slack, slow corner (ns)
     - 0.183
     - at least 0
   * - Setup slack, fast corner ff_n40C_1v95 (ns)
     - 0.457
     - at least 0
   * - Hold slack, fast corner (ns)
     - 0.377
     - at least 0

10. Stability, start-up and planted faults
==========================================

No block is a feedback amplifier or self-biased, so no stability or
start-up row applies. The sense amplifier is open loop and compares once
per read, the output latch is a plain D latch, and the bias is a poly
resistor into an NMOS diode, which has a single operating point.

Four faults are planted by patches applied to a copy of the project, each
a slip that a designer could make, and each must be caught. The table
lists them.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Patch
     - Fault
     - Caught by
   * - ``precharge_regular_threshold``
     - precharge built from regular-threshold PMOS
     - precharge_overdrive, at the cold corners
   * - ``sense_from_wordline_tap``
     - sae_pulse taken from the wordline's tap
     - order_wordline_tap_to_sae at every corner (-0.06 ns at ss), and
       the model's sense time falls from 0.70 to -0.18 ns
   * - ``mirror_half_length``
     - mirror units drawn at half length
     - LVS of the slice
   * - ``amp_gate_with_we``
     - amp_en and sa_en gated with we instead of its inverse
     - logic bench, 1270 mismatches in 1275 transactions

11. Open items
==============

The items below are not met, and each stands in ``signoff/pending`` or is
stated here.

- Read energy is 5.51 pJ at tt against the 3.0 pJ limit, with the drawn
  and extracted slice (``make check`` at commit 041f3da). Three attempts
  on the lean read path are recorded, and the figure stays pending with
  its best value.
- The stretch read access of 3 ns is missed at ss (3.29 ns). Stretch rows
  gate nothing.
- The stretch offset sigma of 4 mV is met in the offset bench alone
  (3.49 mV at sf). That bench's sigma, 3.04 mV at tt, lies about a third
  below the 4.61 mV that the offset equation gives at tt, for a cause not
  traced, so the stretch is not claimed for the macro.
- The amplifier carries a dynamic offset toward ones of between 20 and
  40 mV at tt (the model bench's resolve table), because its output latch
  trips above the second stage's balance level. The DC offset rows do
  not see it, and the budget's 4 mV systematic line does not cover it.
  The reads deliver 539 mV or more on the data lines at sa_en.
- At ss the sense pulse of the tail-copy stage runs almost to the end of
  the clock's high phase. In the read bench sa_en falls 4.95 ns after the
  edge, and amp_en ends with clk, 0.23 ns later. A clock high time below
  5 ns would cut the pulse at ss.
- The window estimate of the amplifier's noise for the repaired read
  path, 5.4 to 7.6 mV at six sigma, exceeds the budget's 2 mV line. The
  noise bench has not been run on the lean read path.
- The flow checks the latched command's paths to the enables with no
  output delay. Their order is checked at transistor level by the read
  bench's order rows.
- Only the slice and the bias are drawn. The array, decoder, chain and
  control logic are simulated as schematics with wire estimates.
