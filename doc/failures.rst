.. ---------------------------------------------------------------------------
.. failures.rst  design failures met and their fixes
.. ---------------------------------------------------------------------------

=====================
fessa design failures
=====================

Each entry gives a failure met while designing, its cause and its fix. The
blocks are in the order of the signal path.

1. Control logic
================

1.1 Isolation latch taken for the input latches
   Yosys's dfflibmap picked a low-power isolation latch of the kit for the
   latches with reset and rebuilt the reset from gates. The isolation cells
   sit in a different well and have no reset. The mapper and abc now
   exclude every ``lpflow`` cell.

1.2 Sense flag folded into a latch without reset
   With a constant 1 on its D input, Yosys folded the sense flag into a
   latch without reset, and a D of sae_pulse would race the closing gate.
   D is now rst_n, which is high whenever the latch is open.

2. Timing chain
===============

2.1 Precharge released late
   pre_n rose 0.22 ns after clk in the first cut, because a 3 um NAND
   pull-up from a 1 um clock inverter is too weak for 80 fF. An 8 um
   pull-up and a 2.5 um by 5 um clock inverter bring it to 0.116 ns at tt.

2.2 Sense pulse behind its tap
   sae_pulse rose 0.2 ns after its tap through a minimum inverter and a
   1.5 um series PMOS pair. Both were widened and the late input moved next
   to the output.

2.3 Tuning step too coarse
   MIM units of 1.5 um moved the sense time by 80 ps each. Units of 1.2 um
   give 53 ps at tt, which is the tuning step.

3. Row decoder
==============

3.1 Predecode energy above budget
   The draft's predrivers and row gates took 0.48 pJ an access at tt. They
   were narrowed to 0.43 pJ, which still misses the 0.30 pJ line of the
   energy budget because the 45 fF wordline alone takes 0.15 pJ. The read
   energy row carries the total.

4. Benches
==========

4.1 Banner taken as the title
   ngspice reads the first line of a deck as its title, so a deck that
   opened with its banner lost the rule and parsed the next line as a
   device. Every deck now opens with a title line.

4.2 Glitch window on slow edges
   The timing bench first read the slow tail of the pre_n edges as an
   89 mV glitch. Its window now starts 0.5 ns after each edge.

4.3 Control-block syntax
   Inside ``.control``, ngspice takes ``>`` in a ``let`` as an output
   redirect and its ``min`` takes two arguments. The benches use ``lt``
   and nested ``min``.
