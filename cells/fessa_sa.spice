* ----------------------------------------------------------------------------
* fessa_sa.spice  mirror-loaded sense amplifier with output latch
* ----------------------------------------------------------------------------

.subckt fessa_sa dl dlb amp_en sa_en rst_n vbias q vdd vss

* ============================================================================
* First stage
* ============================================================================

* input pair
XM1A mirror dl  tail vss sky130_fd_pr__nfet_01v8 w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 4 um2 a side in two units, low overdrive
XM1B mirror dl  tail vss sky130_fd_pr__nfet_01v8 w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit of XM1A
XM2A stage1 dlb tail vss sky130_fd_pr__nfet_01v8 w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit of XM1A
XM2B stage1 dlb tail vss sky130_fd_pr__nfet_01v8 w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit of XM1A

* mirror load
XM3A mirror mirror vamp vdd sky130_fd_pr__pfet_01v8_lvt w=1.50 l=1.00 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ 1.5 um2 a unit, Vov34 inside the pair-drain margin at sf
XM3B mirror mirror vamp vdd sky130_fd_pr__pfet_01v8_lvt w=1.50 l=1.00 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ unit of XM3A
XM4A stage1 mirror vamp vdd sky130_fd_pr__pfet_01v8_lvt w=1.50 l=1.00 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ unit of XM3A
XM4B stage1 mirror vamp vdd sky130_fd_pr__pfet_01v8_lvt w=1.50 l=1.00 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ unit of XM3A

* mirror and second-stage source switch
XM28 vamp amp_en_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.00 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 20 uA of both stages inside the pair-drain margin at sf

* tail
XM5A tail_drain vbias  vss        vss sky130_fd_pr__nfet_01v8 w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of the diode in fessa_bias, four units for 20 uA
XM5B tail_drain vbias  vss        vss sky130_fd_pr__nfet_01v8 w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit of XM5A
XM5C tail_drain vbias  vss        vss sky130_fd_pr__nfet_01v8 w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit of XM5A, the drawn mirror settles at ff only with it
XM5D tail_drain vbias  vss        vss sky130_fd_pr__nfet_01v8 w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit of XM5A
XM6  tail       amp_en tail_drain vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, in the drains so vbias is not kicked

* ============================================================================
* Enables and equalizers
* ============================================================================

* enable inverses
XM7C amp_en_n amp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, one switch gate to drive
XM7D amp_en_n amp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XM11 sa_en_n  sa_en  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XM12 sa_en_n  sa_en  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum

* The equalizers are closed while sa_en is low, so the first stage restarts
* from the clock edge with its outputs tied and is released only once the
* chain says that the split is there.
XM7A  mirror   sa_en   stage1  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum lvt, high nodes at ff and fs
XM7B  mirror   sa_en_n stage1  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, low nodes at ss and sf
XM29A latch_in sa_en   balance vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ lvt, a regular PMOS is off at the ss balance level
XM29B latch_in sa_en_n balance vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum

* ============================================================================
* Second stage
* ============================================================================
* Two matched branches compare stage1 with the mirror node from amp_en on, so
* the decision point is balance at any level the first stage has reached.

XM8A latch_in stage1  vamp vdd sky130_fd_pr__pfet_01v8_lvt w=0.50 l=0.75 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ a mirror unit's current in a quarter of its area
XM8B balance  mirror  vamp vdd sky130_fd_pr__pfet_01v8_lvt w=0.50 l=0.75 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ matches XM8A
XM9A latch_in balance vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=1.50 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long, lifts balance to the latch threshold
XM9B balance  balance vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=1.50 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ matches XM9A

* ============================================================================
* Output latch and driver
* ============================================================================

* latch input, inverting and open while sa_en is high
XM13 pass_p latch_in vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ lvt, a regular PMOS is still off at the sf balance level
XM14 hold   sa_en_n  pass_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as XM13
XM15 hold   sa_en    pass_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XM16 pass_n latch_in vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum

* reset gate
XM17 hold_n    hold  vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ NAND into the output driver
XM18 hold_n    rst_n vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as XM17
XM19 hold_n    hold  reset_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as XM17
XM20 reset_mid rst_n vss       vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as XM17

* keeper, closed while sa_en is low
XM21 keep_p hold_n  vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XM22 hold   sa_en   keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XM23 hold   sa_en_n keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XM24 keep_n hold_n  vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum

* output driver
XM25 q hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ buf_2 input and 10 fF
XM26 q hold_n vss vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half of XM25 for equal edges

.ends fessa_sa
