.. ---------------------------------------------------------------------------
.. noise.rst  input-referred noise estimate of the sense amplifier
.. ---------------------------------------------------------------------------

=====================
fessa amplifier noise
=====================

1. Design
=========

The sense amplifier's first stage is a mirror-loaded NMOS pair whose tail
is a copy of the diode in fessa_bias, referenced to a res_high_po_0p35
poly resistor. The error budget of the fessa architecture (section 4)
gives noise a line of 2 mV, as six times 0.3 mV rms. This document sets
an estimate of the amplifier's input-referred noise against that line.

The figures are estimates. ngspice has no periodic noise analysis, so the
noise of a clocked amplifier can only be taken about a fixed operating
point, and its devices make no noise in a transient run.

2. Bench
========

2.1 Operating point
-------------------

``benches/noise.sp`` instantiates fessa_slice and fessa_bias and biases
them as the offset bench does. Precharge is off, column 0 is selected,
the write driver is off, and amp_en, sa_en and rst_n are high, so the
tail runs and the equalizers and the output latch are open. bl0 and blb0
sit about vpre, split by the source Vsplit. A DC sweep of Vsplit first
finds the split at which stage1 equals the mirror node, and the deck
moves Vsplit there before the small-signal runs.

2.2 Analyses
------------

An AC run gives the gain from the split to the first stage's output,
stage1 against the mirror node, and its -3 dB band. A ``.noise`` run
from 1 Hz to 10 GHz at 20 points a decade gives the output noise at the
same node and the integrated share of every noise generator. The deck
writes the generators to ``generators.txt`` in its run folder. It does
not use KLU, which breaks ``.noise``.

2.3 Bands
---------

The deck prints two input-referred figures, because a clocked decision
lies between two limits.

The own-band figure is the output noise integrated from 1 Hz to 10 GHz,
divided by the low-frequency gain. It counts everything the stage passes
about a steady balance, from flicker noise, which reads seconds apart
meet as a slowly moving offset, to white noise well past the stage's
pole. It holds for
a decision that is slow against the stage's time constant.

The decision-window figure holds for a fast decision. The first stage
integrates only from the rise of sa_en, which releases the equalizers, to
the decision, and that window is far shorter than the stage's time
constant of 1/(2 pi x band), about 15 ns at tt. Its white noise then
reaches the input over a band of 1/(2 x window). The deck takes the
lowest input-referred density as the white floor, sets the window to
0.4 ns, and adds the input noise below 1 MHz whole as slow offset. The
window is the time from sa_en to q at half supply at tt, 0.42 ns for the
read of zeros and 0.52 ns for the read of ones, rounded down. These come
from the read waveform bench, ``benches/waves.sp``, run by
``signoff sim benches/records.toml waves --corner tt`` into
``build/work/noise/waves_tt``.

3. Results
==========

3.1 Runs
--------

The figures come from a scratch copy of ``signoff/fessa.toml`` that adds
the bench below, so that the drawn and extracted slice was simulated.
fessa_bias has no layout and ran as its schematic. The runs are in
``build/work/noise/CORNER``.

.. code-block:: toml

   [[bench]]
   name = "noise"
   deck = "benches/noise.sp"

.. code-block:: sh

   signoff sim build/work/noise/fessa.toml noise --corner tt --out build/work/noise/tt

The same command ran at ss, ff, sf and fs with their own ``--out``
folders.

3.2 Figures
-----------

The table gives the deck's figures at the five corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (V/V)
     - Band (MHz)
     - Own band (uV rms)
     - White floor (nV/rtHz)
     - Window (uV rms)
     - Resistor at output (uV rms)
     - Resistor share (ppm)
   * - tt
     - 55.0
     - 10.3
     - 158
     - 29.7
     - 1056
     - 17.6
     - 4.1
   * - ss
     - 42.5
     - 12.3
     - 151
     - 26.4
     - 937
     - 12.5
     - 3.8
   * - ff
     - 45.3
     - 13.3
     - 181
     - 31.4
     - 1113
     - 20.7
     - 6.4
   * - sf
     - 14.8
     - 33.6
     - 205
     - 25.5
     - 905
     - 8.5
     - 7.9
   * - fs
     - 36.1
     - 12.2
     - 188
     - 35.7
     - 1267
     - 19.4
     - 8.1

The four units of the input pair give 69 to 80% of the output noise power
at every corner, and flicker noise 25 to 48% of it. The gain is lowest at
sf, the corner at which the headroom table of the fessa architecture
(section 5) gives the pair's drains the least margin.

3.3 Poly resistor and negative noise
------------------------------------

The bias resistor makes noise. The kit's res_high_po is a subcircuit of
two model resistors, rhead and rbody, and ngspice lists a thermal and a
flicker generator for each. Their sum at the output is 8.5 to 20.7 uV rms,
a few parts per million of the output noise power, because the tail
current's noise is common to both sides of the pair and the 1 pF on vbias
filters it.

``signoff help spec`` warns that a fully-on nfet_g5v0d10v5 makes negative
thermal noise. The slice and bias hold no such device. At every corner
each of the 1014 generators in ``generators.txt`` is zero or positive,
and the 74 device totals add in quadrature to the output total.

4. Against the budget
=====================

The table sets six times each input-referred figure against the budget's
noise line of 2 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Six times own band (mV)
     - Six times window (mV)
     - Budget line (mV)
   * - tt
     - 0.95
     - 6.34
     - 2
   * - ss
     - 0.91
     - 5.62
     - 2
   * - ff
     - 1.09
     - 6.68
     - 2
   * - sf
     - 1.23
     - 5.43
     - 2
   * - fs
     - 1.13
     - 7.60
     - 2

The own-band estimate meets the line at every corner, at 0.9 to 1.2 mV.
The decision-window estimate misses it by about three times, at 5.4 to
7.6 mV, because the stage decides within about 0.4 ns, long before it
settles. The window estimate is the one that applies to the read as it
runs, so the budget's 0.3 mV rms understates the noise. With the window
figure in the noise line, the split needed at the 8 mV limit (fessa
architecture, section 4) rises from 54 mV to about 60 mV, at the edge of
the 60 mV split row. The split on dl and dlb at the rise of sa_en was 661
mV in the read of zeros and 696 mV in the read of ones, in the read
waveform run at tt.
