.. ---------------------------------------------------------------------------
.. failures.rst  design failures met and their fixes
.. ---------------------------------------------------------------------------

=====================
fessa design failures
=====================

Each entry gives a failure met while designing, its cause and its fix. The
blocks are in the order of the signal path. The figures of sections 1 to 6
come from ngspice runs on schematic netlists unless the entry names the
drawn and extracted slice, those of sections 7 to 9 from runs with the
drawn and extracted slice, those of section 10 from the stock flow's
OpenSTA reports, and those of section 11 from the metered read bench.
Each entry names its bench.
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

1.3 Row latches cleared before the wordline closed
   A reset during a write cleared the address latches 0.11 to 0.22 ns
   before wl_en fell, because rst_n reached their reset faster than it
   passed the wl_enable gate and its buffer. For that time the decoder
   selected row 0 and sent it a runt of 667 mV at sf and of 921 mV at ss
   in the first cut (reset-during-write deck of the records document). No
   cell flipped. The address latches now clear only once both rst_n and
   wl_en are low.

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

2.5 Sense pulse cut short by charge sharing
   The first tracked sense pulse was 0.17 ns at tt against an aim of
   0.5 ns in the timing bench. The precharged ramp shares its charge with
   the tail copies' drain node, which rests at 0 V before the enable
   opens, and about a third of the swing is lost at once. XC2 was raised
   from 1.00 to 1.37 um, and later to the value of entry 2.11.

2.6 Split tap slow into its load
   split_tap stayed 134 mV short of vdd 0.2 ns after it rose, because a
   minimum inverter drives its 15 fF slowly. Its PMOS is now 1.68 um.

2.7 Sense pulse rising slowly at ss
   The pulse gate's series PMOS of 1.5 um let sae_pulse rise so slowly at
   ss that the timing bench read 110 mV of early glitch. They are now
   2.5 um.

2.8 Precharge droop at fs
   Narrowing the pre_n NMOS stack to 1.5 um left a 170 mV droop at fs in
   the timing bench. The stack is back at 2.0 um and amp_end_n's PMOS at
   1.68 um.

2.9 Wordline tap to sense pulse short at ff
   Shortening the split stage left 0.534 ns from wl_pulse to sae_pulse at
   ff against the 0.5 ns row. The first sense-start inverter's NMOS is now
   0.30 um long, which gives 0.558 ns and leaves the wordline alone.

2.10 Read wordline held open by its close path
   The dummy wordline's stage fires within about 0.1 ns of the far
   wordline's rise, but split_tap then reaches the wordline through the
   control gate, the wl_en buffer and the decoder, about 0.55 ns at tt. A
   cell discharges its bitline at about 4 V per ns, so the selected
   bitline falls to 0.25 V at tt (read bench, extracted slice) whatever
   the stage's own MIM, and the bitline line of the energy budget (0.25 pJ
   for a bitline above 0.8 V) is out of reach through this path. Closing
   the wordline at the row drivers would need a decoder with its own close
   input. This is not fixed.

2.11 Sense pulse set by the drawn slice at ff
   The tail-copy stage follows the tail current, but the drawn amplifier's
   read of a zero at ff is set by its mirror node settling, which the tail
   current does not follow. With XC2 at 2.7 um the sense bench on the
   extracted slice gave a pulse of 1.01 times the decision at ff and 1.52
   at tt. XC2 is now 3.0 um, which gives 1.23 at ff, 1.29 at fs and 1.84
   at tt, a 1.86 ns pulse at tt in the timing bench. The pulse at tt is
   therefore about half as long again as the read needs there, which is
   the cost that the plan gives for a tail-copy pulse.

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

4.17 Read energy of the repaired read path
   The repaired read path was tried three times against the 3.0 pJ of
   the specification, each time with the read bench at tt on schematic
   netlists (``signoff sim signoff/fessa.toml read --corner tt``) and the
   larger of the read of zeros and the read of ones.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Change
        - Read energy (pJ)
      * - 1
        - Whole tail cut, wordline closed at split_tap, mux PMOS at 1.00 um,
          col and col_n on buf_2, the enables on buf_4
        - 4.93
      * - 2
        - split_tap's own stage from a 1.5 to a 1.0 um channel, the
          wordline open 0.35 ns in place of 0.43 ns at tt
        - 4.88
      * - 3
        - Sense pulse stage from 3.2 to 2.5 um and amp_end stage from 0.50
          to 0.35 um, a shorter amplifier window
        - 4.63

   Attempt 3 cut the sense bench's decision margin to 0.09 ns at ff and
   0.001 ns at sf, so it was not kept. The breakdown of attempt 2 by
   ``make energy`` is 0.46 pJ from vpre, 2.23 pJ in the slices, of which
   the q loads take 0.33 pJ, 1.10 pJ in the control logic, 0.67 pJ in the
   timing chain, 0.32 pJ in the row decoder and 0.10 pJ in the bias. The
   amplifiers' two stages run about 30 uA a slice from the clock edge to
   amp_end, over 2 ns at tt, because the sense pulse must cover ff, where
   the chain is fastest and the decision is not. Meeting the limit would
   need a sense pulse that does not shrink at ff and a second stage that
   runs only within it. The drawn slice then needed a wider sense pulse
   and a stronger second stage (entry 7.5), and its wiring adds to every
   switched node, so the design as built gives 6.90 pJ at tt in the read
   bench with the extracted slice, from the clean-clone run of CI. The row
   stays open with that figure, and the energy document gives its
   breakdown.

4.18 Mirror sources tied to vdd
   With no mirror source switch, the first-stage nodes drifted up to
   about 1.35 V at tt between reads, 0.35 V above their operating level,
   and had not come down through the 10 uA tail by sa_en, so no read of a
   one was decided (stand-alone amplifier deck). The switch stays.

4.19 Foot switch under the second stage
   A switch under the second stage kept vamp from draining between reads,
   but the first-stage nodes then rested at 1.21 V against about 0.95 V at
   tt, and the first read after reset was wrong. It was removed, so the
   second stage drains vamp between reads again.

4.20 Second-stage equalizer removed
   Without it latch_in rested about 0.5 V from balance and only 3 of 4
   decisions came out at tt. It was restored.

4.21 Second-stage equalizer off at ss
   Near 0.9 V at 1.62 V both its regular PMOS and its NMOS are off. The
   PMOS is now lvt.

4.22 Latch threshold far above balance
   The output latch's input inverter trips near 1.2 V at tt while balance
   sits at 0.8 V, so the latch reads a one as soon as sa_en opens it and a
   read of a zero must lift latch_in by 0.4 V through the 2.5 uA second
   stage, 0.72 ns against 0.26 ns for a one. Resizing the inverter moved
   the slow case from one corner to another (3 of 4 decisions at ss or sf
   in each trial), so the inverter was kept and the sense pulse covers the
   slower read. This is not fixed. The model bench's resolve table at tt
   shows what it leaves: a one resolves in 0.42 ns at any split, while a
   zero needs 0.81 ns at 40 mV and does not resolve at 20 mV, a dynamic
   offset toward ones of between 20 and 40 mV that the DC offset rows do
   not see and the budget's 4 mV systematic line does not cover. The
   macro's reads deliver 539 mV or more on the data lines at sa_en.

4.23 Regenerative second stage too slow
   Cross-coupling the second stage's NMOS loads made latch_in swing from
   rail to rail, but at 2.5 uA into about 10 fF it regenerated over
   0.6 ns, and after a long rest its nodes sat near 0.2 V with the second
   stage starved, so q read a one on every read. It was not kept.

4.24 First stage free from amp_en
   Without the first-stage equalizer the mirror node, with four mirror
   gates on it, and stage1 restarted 250 mV apart, and stage1 never caught
   up within the window. The equalizer stays.

4.25 First-stage nodes held at vbias between reads
   NMOS switches held the mirror and balance nodes at vbias while amp_en
   was low, so each read restarted them upward through the strong PMOS.
   On the drawn slice the mirror node at ff must then climb from 0.69 V to
   about 1.2 V, and at the end of every read the sixteen held nodes of the
   eight slices return, by estimate from their capacitance and swing,
   about 100 fC to the 1 pF decoupling of vbias. vbias was not probed, but
   the tail-copy pulse then changed from read to read, as such a step on
   vbias would make it. In the read bench at tt the first read after reset
   and the read after the idle cycles kept sa_en high until clk fell, sa_en fell 0.30 ns after
   amp_en, and the read after idle took 3.50 ns. The switches were
   removed.

4.26 Half the tail current
   With two tail units (10 uA) the drawn slice's mirror node, 62 fF with
   its wiring, settled so slowly at ff that reads of zeros were never
   decided within any pulse (sense bench, extracted slice, 2 of 4). Four
   units, 20 uA, decide all four.

4.27 Mirror and source switch sized for half the tail
   At 20 uA the 1.00 by 1.50 um mirror units and the 1.00 um source switch
   took the saturation margin to -21 mV at ss and -147 mV at sf (headroom
   bench). The mirror is back at 1.50 by 1.00 um units and the switch at
   3.00 um, which give 90 mV at sf.

4.28 Read energy of the lean read path
   The lean read path was tried three times against the 3.0 pJ of the
   specification, each time with the read bench at tt on the drawn and
   extracted slice (``signoff sim signoff/fessa.toml read --corner tt``),
   taking the larger of the read of zeros and the read of ones. All three
   carry the tracked chain of section 2, amp_en from amp_start, the
   merged reset gate of the control logic and the smaller second stage,
   inverters and equalizers of the amplifier.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Change
        - Read energy (pJ)
      * - 1
        - Four tail units with the vbias hold switches of entry 4.25 and a
          3.6 um sense-width MIM
        - 5.98
      * - 2
        - Hold switches removed, sense-width MIM 3.0 um
        - 5.55
      * - 3
        - Enable tracks of the drawn slice narrowed, sa_en and sa_en_n
          0.5 fF lighter a slice
        - 5.51

   Attempt 1 broke the order rows at tt (entry 4.25) and was not kept.
   Attempt 3 is the design as built, from ``make check`` at commit
   041f3da. The energy document gives the breakdown by group of nets.
   Three groups keep the read above the limit. The bitlines swing to about
   0.23 V at tt, because the wordline's close path takes about 0.55 ns
   (entry 2.10). The amplifier runs from amp_start to amp_end over about
   3.2 ns at tt, because the tail-copy pulse that covers the drawn slice's
   zeros at ff is 1.84 times the decision at tt (entry 2.11) and the drawn
   mirror needs the full 20 uA tail (entry 4.26). The enables and their
   inverses carry about 7 to 8 fF of drawn wire a slice on sa_en and
   sa_en_n, whose loads lie at both ends of the amplifier. The row stays
   open with the figure of attempt 3.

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

5.4 Reverse supply current from the integrator
   The power-up deck first showed 0.28 uA flowing back into vdd at ss. The
   supply currents alternated from step to step after each edge with the
   trapezoidal rule, and the deck now uses Gear integration, with which no
   reverse current remains.

5.5 Overdrive sweep starting inside conduction
   The headroom bench's gate sweep first started at 0 V of Vsg, where the
   lvt precharge PMOS already passes 136 nA at fs, so the threshold
   measure found no crossing. The sweep now starts with the gate 0.6 V
   above vpre.

5.6 Sense bench split lost with the wordline
   The sense bench shaped its bitline split with wl_pulse, which now runs
   from the wordline's start to amp_end. A split that followed wl_en
   instead fell back to zero as the wordline closed, before sa_en, whereas
   a real bitline floats and keeps its split. The split again follows
   wl_pulse.

5.7 Half supply taken before the ramp
   The power-up deck with the fast ramp first counted 16 of 32 bits wrong
   at tt, although every q held the written word. It took half supply
   from v(vdd) at time zero, which is 0 V before the ramp. Half supply now
   comes from the corner's supply parameter.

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

7. Slice layout
===============

7.1 Metal and implant spacing
   The first drawings broke metal 1 spacing with square via pads, placed
   contacts off the 5 nm grid, left implants of dummies 0.05 um apart and
   left narrow local-interconnect slivers at joins (KLayout's kit deck and
   Magic's full rules). Pads now have their enclosure on two sides, rows
   snap to the grid, one implant covers each strip with its dummies, and
   bars cover whole rows.

7.2 Poly contact near p-diffusion
   Magic's rules found poly contacts 0.19 and 0.22 um from p-diffusion,
   which KLayout's deck does not check. The devices were spread apart.

7.3 Split tracks
   Track positions computed in floating point drew latch_in as two metal 2
   tracks 0.0001 um apart, which LVS found as two nets. Positions are now
   rounded to the grid.

7.4 Asymmetric coupling of the data lines
   The first complete drawing passed DRC and LVS but gave only two of four
   decisions in the sense bench at tt, every one a zero. amp_en_n ran
   beside dl alone (2.3 fF) and vamp beside dlb alone (1.2 fF), so every
   read start kicked the data lines apart by tens of millivolts, and
   sa_en coupled more to the mirror node and to latch_in than to their
   twins. The amplifier is now drawn mirror-symmetric about the slice's
   axis, with supply shields between the twin nets and the switching
   tracks, and each twin's coupling to every switching net agrees within
   0.1 fF in the extracted netlist.

7.5 Drawn slice too slow at ff and sf
   With the coupling symmetric, the extracted slice still made only two of
   four decisions at ff and sf in the sense bench. The wiring added about
   13 fF to each first-stage node and 2 to 3 fF to latch_in and balance,
   and the decision took 1.01 ns at ff and 1.63 ns at sf against sense
   pulses of 0.88 and 1.26 ns. Three stage1 capacitor units were more than
   the drawn mirror node needed, so one remains. The second stage's
   branches were doubled to two mirror units of current, the latch input
   PMOS widened from 0.84 to 1.26 um, which raises its threshold where
   one-reads are slow, and the stage that sets the sense pulse went from a
   3.2 to a 3.8 um channel. Tried on the extracted netlist with the
   devices resized in place, these changes gave four of four decisions
   with 0.23 ns of margin or more at every corner.

7.6 Inverter's ground join against its own gate pad
   The first redraw of the lean amplifier left a 0.005 um sliver of li
   where the amp_en_n inverter's vss join met its own gate pad (li.1),
   a via of the new vbias track 0.13 um from the amp_en_n pad's via
   (met1.2), and amp_en shorted to vss in LVS. The inverter's gate pad
   moved to the right and the amp_en_n track back to x = 0.25 um.

8. Model
========

8.1 Small splits beyond the resolve window
   The model bench's first amplifier run held splits of 5 to 640 mV for
   3 ns and found no decision for a one at 5 mV at tt, and none for a zero
   at 10 mV at ff, so the bench stopped on a failed measure. The amplifier
   carries a dynamic offset of about 10 mV, toward zeros at tt and toward
   ones at ff, which the DC offset bench does not see. The window is now
   4 ns, the splits run from 10 to 960 mV, and a point that does not
   resolve is written as the window itself, so the model fails a read
   there instead of the bench failing the run.

8.2 Slow precharge of a written split
   The model first treated the bitlines as restored after a fixed
   precharge time, read as the time for a written split to fall below
   5 mV. That took 3.0 ns at tt, longer than the column run's first 3 ns
   window, and at an 8 ns clock period every read came out unknown. The
   precharge PMOS (0.42 by 0.35 um lvt) restore a full-swing bitline with a
   time constant of about 0.54 ns, so the model now lets each column's
   split decay with that constant while pre_n is low and adds what is left
   to the next read of the column.

8.3 Sense pulse opened with the wordline
   Run on a copy with the planted fault that takes sae_pulse from the
   wordline's tap, the model bench measured sae_pulse at 0.078 ns in place
   of 0.922 ns, the model's sense time fell below zero, and its reads
   decided on the amplifier offsets alone. The fault is caught by the
   timing bench's row order_wordline_tap_to_sae, which the design meets
   with 0.58 ns at ff against its 0.5 ns.

9. Noise
========

9.1 Noise line of the offset budget understated
   The offset budget gives noise 2 mV as six times 0.3 mV rms, which holds
   for noise in the amplifier's own band (0.16 mV rms at tt in the noise
   bench). The first stage decides within about 0.4 ns of sa_en, far
   inside its 15 ns time constant, so its white floor of 25 to 36 nV per
   root hertz reaches the input over about 1.25 GHz. That gives 0.9 to
   1.3 mV rms, or 5.4 to 7.6 mV at six sigma, against the 2 mV line. The
   split needed at the 8 mV limit then rises from 54 to about 60 mV, which
   the split at sense (533 mV at worst) covers. The budget is not changed,
   and the datasheet states both estimates.

10. Control flow
================

10.1 Clock tree builder stopped on the kept latches
   The stock flow's tree builder tried to buffer clk and stopped with
   ODB-0370 on a latch that the flow may not touch. The clock is hidden
   from the tree builder and declared again before timing repair, so clk
   reaches the latches from its driver, as in the transistor benches.

10.2 Hold of the data latches
   The data latches close one gate after clk rises, through the we gate,
   0.33 ns after the edge at the slow corner. With no hold time on the
   inputs the flow saw -0.41 ns at slow and -0.14 ns at fast, and could not
   add buffers to cells that it must keep. The inputs now carry a hold
   time of 0.5 ns after the rising edge, which the pin table states.

10.3 Die too large for the chain's bounds
   On a 60 um die the routed wires added 121 ps to wl_pulse to wl_en at
   the slow corner and left 38 ps of its bound. The die is now the
   smallest that the kit grid's straps fit, 45.54 by 43.52 um.

11. Energy breakdown
====================

11.1 Meters in every body
   The first breakdown by group of nets put a zero-volt meter on every
   supply pin of every device in the slices and the chain, bodies
   included. The metered read bench then stayed in the operating point's
   gmin stepping for over half an hour. Meters now sit only on drains and
   sources, and bodies stay on their rails.

11.2 Behavioural measures on the meters
   The breakdown still stalled in the operating point with 66 measures of
   the form par('max(i(meter),0)') on the pin and vpre meters, which
   ngspice builds as behavioural sources. Every probe is now a plain
   current, and the q loads are read from the output drivers' own meters.

11.3 Meters in all eight slices
   With a meter on every supply-side drain and source of all eight
   slices, the metered read bench on the extracted slice fell into true
   gmin stepping at its operating point and had not finished 110 ns of
   transient after 100 minutes of CPU, where the plain read bench runs
   190 ns in under ten. Only the far slice is now metered device by
   device, under its own subcircuit name, and its parts are scaled by the
   number of slices, which all read the same word.

11.4 Time step too small with KLU
   With the far slice alone metered, the metered read bench stopped at
   23.9 ns with a time step of 2.5e-23 s at a node of the control logic,
   where the plain read bench runs through with KLU. The metered deck now
   runs on ngspice's default solver, and at tt it gives the read bench's
   energy_ones_pj to 0.00001 pJ.

