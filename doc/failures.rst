.. ---------------------------------------------------------------------------
.. failures.rst  design failures met and their fixes
.. ---------------------------------------------------------------------------

=====================
fessa design failures
=====================

Each entry gives a failure met while designing, its cause and its fix. The
blocks are in the order of the signal path. Every figure here comes from
an ngspice run on schematic netlists, and each entry names its bench.
Figures of a block's own bench (timing, rowdec, headroom) are from
``signoff sim signoff/fessa.toml BENCH --corner C``. Figures of the
amplifier before it was placed in the macro are from a stand-alone
amplifier deck with its bias, outside the committed benches.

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
   pull-up and a 2.5 um by 5 um clock inverter bring it to 0.116 ns at tt in the timing bench.

2.2 Sense pulse behind its tap
   sae_pulse rose 0.2 ns after its tap through a minimum inverter and a
   1.5 um series PMOS pair. Both were widened and the late input moved next
   to the output.

2.3 Tuning step too coarse
   MIM units of 1.5 um moved the sense time by 80 ps each. Units of 1.2 um
   give 53 ps at tt in the timing bench, which is the tuning step.

2.4 Sense pulse too short at ff
   The sense pulse of 0.31 ns at ff closed the output latch only 0.1 ns
   after latch_in crossed on a zero read, so the latch kept the old data
   (``signoff run``, pattern 176 of 320 and read_access 31 ns at ff). The
   stage that sets the pulse width now has a 2.3 um channel in place of
   1.3 um, which gives 0.64 ns at ff and 0.85 ns at tt in the timing bench.
   The tail runs longer with it, which costs energy.

3. Row decoder
==============

3.1 Predecode energy above budget
   In the rowdec bench at tt, the draft's predrivers and row gates took
   0.48 pJ an access. They were narrowed to 0.43 pJ, which still misses the 0.30 pJ line of the
   energy budget because the 45 fF wordline alone takes 0.15 pJ. The read
   energy row carries the total.

4. Sense amplifier
==================

4.1 Bias kicked by the tail enable
   In the stand-alone amplifier deck, with the enable switch under the
   tail, each amp_en edge pulled vbias down by 120 mV through the tail's gate overlap. The enables now sit in
   the tail drains, and vbias carries a 1 pF MIM capacitor in the bias
   block.

4.2 Floating first stage restarts late
   With every tail unit switched, the first stage drifted while off and
   took over 2 ns to come back at ss in the stand-alone amplifier deck.
   One tail unit now stays on, which holds the stage near its read level
   at the cost of standing current.

4.3 Mirror settles slowly
   In the stand-alone amplifier deck, a mirror of 6 um2 a side settled in
   about 1.2 ns. The mirror was
   halved and the bias current doubled.

4.4 Pull-down on the latch input
   An always-on NMOS on latch_in, meant to hold it low between reads,
   fought the second stage and shifted the decision. It was removed.

4.5 Low-power second stage reads only zeros
   A second attempt cut the standing current with an NMOS pair second
   stage against the mirror node, a 0.39 uA keeper and dummy loads. It
   read only zeros at every corner. The keeper held the idle point 0.2 V
   from the read level and slewed too slowly, the first stage at 6 uA
   could not charge its 35 to 40 fF nodes in time, and the second stage
   preset kicked the first stage. The first cut was kept.

4.6 Mirror overdrive off its window
   A resistor bias cannot hold Vov34 of the lvt mirror within 0.2 to
   0.3 V, because its transconductance falls by 2.7 times from cold to
   hot. At the headroom deck's operating point Vov34 is 0.42 V at tt and
   0.55 V at ff. The saturation margin is still positive at every corner.

4.7 Preset off at the cold corners
   The first preset was one regular PMOS between mirror and stage1. At ss
   and sf the balance point sits at 0.5 to 0.9 V, below that PMOS's
   threshold, so stage1 kept the last decision and the next read of the
   opposite data resolved after sa_en fell (pattern bench, 248 of 320 at
   ss). The preset is now a transmission gate of an lvt PMOS and an NMOS,
   which equalizes stage1 to within 1 mV of the mirror at all five corners
   in the stand-alone amplifier deck, and the pattern bench reads 320 of
   320 at ss.

4.8 Read energy above the limit
   The read bench at tt gave 5.16 pJ for an ordinary read against the
   3.0 pJ of the specification (``signoff sim signoff/fessa.toml read
   --corner tt``), 4.52 pJ from vdd and 0.64 pJ from vpre, before the
   sense pulse was widened (2.4), and 5.31 pJ after. A copy of that
   deck with a zero-volt source in the vdd pin of each block split the vdd
   part as given below.

   .. list-table::
      :header-rows: 1

      * - Block
        - Energy (pJ)
        - Plan (pJ)
      * - eight slices, amplifiers, latches and output drivers
        - 1.96
        - 0.65
      * - control logic and its output buffers
        - 1.44
        - 0.45
      * - timing chain and pre_n driver
        - 0.61
        - 0.85
      * - row decoder
        - 0.40
        - 0.30
      * - bias
        - 0.10
        - in the amplifiers

   The tail unit that never switches off takes about 0.6 pJ of the slice
   part, from its 4.4 uA at tt over the 10 ns cycle in eight slices. The
   control logic's part was not split further. The low-power second stage of 4.5 was the second
   attempt at the row and failed in function. The row stays open with its
   best figure.

4.9 Amplifier without a standing tail unit
   With the transmission-gate preset holding stage1 at the mirror, the
   standing tail unit was removed to save its 4.9 uA a slice. In a
   stand-alone amplifier deck with a 0.7 ns sense pulse 0.4 ns after
   amp_en, the zero decision moved about 0.4 ns later and missed the
   sense pulse at tt, ss, ff and fs. The unit was kept. This is the third
   trial against the read energy row.

4.10 Tail fully cut, first stage restarting from its drift level
   With every tail unit switched and the mirror sources at vdd, the first
   stage drifted to vdd - abs(Vtp) between reads, about 0.35 V above its
   operating level. The mirror node carries four mirror gates, about 50 fF,
   and the tail gives it 10 uA, so it took over 1 ns to come down, and the
   second stage dipped to 0.3 V meanwhile (sense bench at tt, zero
   decisions after sa_en fell). The mirror sources now sit on a switched
   node, vamp, so the stage rests below its operating level, where the
   mirror diodes restart it with a large overdrive.

4.11 First-stage nodes unbalanced after the restart
   Released together with amp_en, stage1 and the mirror node restarted at
   different rates, because the mirror gates load the mirror node alone.
   stage1 was left 70 to 150 mV away from balance, which the 54 mV split
   took up to 1 ns to undo (sense bench, ones decisions wrong at tt, sf
   and ff). Two releases delayed inside the slice by a long-channel
   inverter did not help, because their delay ran from 0.18 ns at ff to
   1.19 ns at ss. Three mirror units wired as capacitors now load stage1
   as the mirror gates load the mirror node, and the equalizer is released
   by sa_en, which the chain times at every corner.

4.12 First stage held at its operating level between reads
   An attempt equalized the first stage with the tail still running after
   sa_en fell, to hold the balanced level through the idle time. The pair
   sees 1.2 V on its gates while idle, so it kept conducting into the tail
   node and its 45 fF of gate capacitance, and the held level fell to
   1.2 V - Vtn within a cycle (sense bench at tt). The first stage now
   simply rests at that level.

4.13 Second stage favouring one value
   A second stage with a fixed sink from vbias starts from a level that
   favours a one until the first stage has settled, as in the first cut. A
   copy of the latch input preset from a self-biased replica was tried and
   had no time to settle at ff. The second stage is now two matched
   branches that compare stage1 with the mirror node through an NMOS
   mirror, and its output is tied to the NMOS diode while sa_en is low, so
   it starts at balance whatever level the first stage has reached.

4.14 Smaller mirror units, offset too large
   Mirror units of 0.75 by 0.50 um restarted faster but gave an offset
   sigma of 7.02 mV at tt and 8.24 mV at sf over 30 samples (offset bench),
   and units of 1.00 by 0.70 um gave 6.34 mV at sf. The mirror is back at
   1.50 by 1.00 um units, 5.08 mV at sf.

4.15 Long-channel tail enable loading amp_en
   Tail enables of 2.00 by 0.50 um, tried against their leakage, put about
   17 fF a slice on amp_en, about 0.47 pJ a read for the eight slices. They
   are back at 1.00 by 0.15 um.

4.16 Wordline held closed too early at ss
   With split_tap taken straight from the first chain tap, wl_en stayed high
   for too short a time at ss and the far wordline never reached half
   supply (read bench, split 3 mV at ss). split_tap now has a delay stage of
   its own after that tap.

5. Benches
==========

5.1 Banner taken as the title
   ngspice reads the first line of a deck as its title, so a deck that
   opened with its banner lost the rule and parsed the next line as a
   device. Every deck now opens with a title line.

5.2 Glitch window on slow edges
   The timing bench first read the slow tail of the pre_n edges as an
   89 mV glitch. Its window now starts 0.5 ns after each edge.

5.3 Control-block syntax
   Inside ``.control``, ngspice takes ``>`` in a ``let`` as an output
   redirect and its ``min`` takes two arguments. The benches use ``lt``
   and nested ``min``.

6. Offset tool
==============

6.1 Last sweep point lost
   The fine sweep stopped at its end value, which rounding sometimes
   dropped. It now stops half a step past the end.

6.2 Offset of the stand-in comparator
   The first stand-in comparator in the tests had its own offset of a few
   millivolts. Three cascaded pairs now make it small against 0.2 mV.

6.3 Sign-off header outside sign-off
   A sign-off header used outside a sign-off run failed to load the kit's
   models unless SPICE_USERINIT_DIR named the folder of the kit's ngspice
   settings. The tests write a stand-in header that loads the kit library
   at the typical corner directly.
