* ----------------------------------------------------------------------------
* comparator.spice  stand-in slice and bias with an imposed offset
* ----------------------------------------------------------------------------
* The series source in front of the bl0 gate is acceptable only in a test
* case. It holds that gate imposed_offset below bl0, so q flips at
* bl0 - blb0 = +imposed_offset.
*
* Each later pair compares the stage before with its mirror node. The two are
* equal at balance by symmetry, so the output inverter's trip point is divided
* by the gain of all three stages and leaves no offset of its own.

.subckt fessa_slice bl0 blb0 bl1 blb1 pre_n col col_n wdata wd_en amp_en sa_en rst_n vbias q vpre vdd vss

* imposed offset
Vimposed bl0 gate {imposed_offset}

* first pair
XM1   mirror  gate    tail  vss sky130_fd_pr__nfet_01v8     w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long for gain
XM2   stage1  blb0    tail  vss sky130_fd_pr__nfet_01v8     w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches XM1
XM3   mirror  mirror  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt keeps the pair saturated
XM4   stage1  mirror  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches XM3
XM5A  tail    vbias   vss   vss sky130_fd_pr__nfet_01v8     w=1.00 l=1.00 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ tail unit
XM5B  tail    vbias   vss   vss sky130_fd_pr__nfet_01v8     w=1.00 l=1.00 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ tail unit

* second pair
XM6   mirror2 mirror  tail2 vss sky130_fd_pr__nfet_01v8     w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XM1
XM7   stage2  stage1  tail2 vss sky130_fd_pr__nfet_01v8     w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XM1
XM8   mirror2 mirror2 vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XM3
XM9   stage2  mirror2 vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XM3
XM10A tail2   vbias   vss   vss sky130_fd_pr__nfet_01v8     w=1.00 l=1.00 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ tail unit
XM10B tail2   vbias   vss   vss sky130_fd_pr__nfet_01v8     w=1.00 l=1.00 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ tail unit

* third pair, inputs crossed so that q rises with bl0
XM11  mirror3 stage2  tail3 vss sky130_fd_pr__nfet_01v8     w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XM1
XM12  stage3  mirror2 tail3 vss sky130_fd_pr__nfet_01v8     w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XM1
XM13  mirror3 mirror3 vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XM3
XM14  stage3  mirror3 vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XM3
XM15A tail3   vbias   vss   vss sky130_fd_pr__nfet_01v8     w=1.00 l=1.00 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ tail unit
XM15B tail3   vbias   vss   vss sky130_fd_pr__nfet_01v8     w=1.00 l=1.00 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ tail unit

* output inverter
XM16  q       stage3  vdd   vdd sky130_fd_pr__pfet_01v8     w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ trip near mid-rail
XM17  q       stage3  vss   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum

.ends fessa_slice

.subckt fessa_bias vbias vdd vss

XR1   vdd     vbias   vss   sky130_fd_pr__res_high_po_0p35 l=200                                          $ about 4.6 uA, tail units near 170 mV overdrive
XM1   vbias   vbias   vss   vss sky130_fd_pr__nfet_01v8     w=1.00 l=1.00 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ tail unit as a diode

.ends fessa_bias
