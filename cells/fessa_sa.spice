* ----------------------------------------------------------------------------
* fessa_sa.spice  mirror-loaded sense amplifier with output latch
* ----------------------------------------------------------------------------
* One tail unit is never switched off. It keeps the mirror near its operating
* point between reads, because without it the zero decision comes about
* 0.4 ns later and misses the sense pulse. The enables sit in the drains so
* that vbias is not kicked.

.subckt fessa_sa dl dlb amp_en sa_en rst_n vbias q vdd vss

* input pair
XM1A mirror dl  tail vss sky130_fd_pr__nfet_01v8 w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 4 um2 a side in two units
XM1B mirror dl  tail vss sky130_fd_pr__nfet_01v8 w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit of XM1A
XM2A stage1 dlb tail vss sky130_fd_pr__nfet_01v8 w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit of XM1A
XM2B stage1 dlb tail vss sky130_fd_pr__nfet_01v8 w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit of XM1A

* mirror load
XM3A mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.50 l=1.00 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ 3 um2 a side in two units, halved for settling time
XM3B mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.50 l=1.00 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ unit of XM3A
XM4A stage1 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.50 l=1.00 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ unit of XM3A
XM4B stage1 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.50 l=1.00 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ unit of XM3A

* tail
XM5A tail_drain vbias vss vss sky130_fd_pr__nfet_01v8 w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of the diode in fessa_bias
XM5B tail_drain vbias vss vss sky130_fd_pr__nfet_01v8 w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit of XM5A
XM5C tail_drain vbias vss vss sky130_fd_pr__nfet_01v8 w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit of XM5A
XM5D tail_drain vbias vss vss sky130_fd_pr__nfet_01v8 w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit of XM5A
XM5E tail       vbias vss vss sky130_fd_pr__nfet_01v8 w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit of XM5A, always on
XM6A tail amp_en tail_drain vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ enable, a few mV across it
XM6B tail amp_en tail_drain vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit of XM6A

* preset
* A transmission gate, because the balance point sits near 0.5 V at sf and
* near 0.9 V at ss, where a lone regular PMOS does not conduct at all.
XM7A mirror amp_en   stage1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.00 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ high balance point at ff and fs
XM7B mirror amp_en_n stage1 vss sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ low balance point at sf and ss
XM7C amp_en_n amp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM7D amp_en_n amp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* second stage
XM8A latch_in stage1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.50 l=1.00 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ copy of one mirror side
XM8B latch_in stage1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.50 l=1.00 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ unit of XM3A
XM9A stage2_drain vbias vss vss sky130_fd_pr__nfet_01v8 w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two of the four switched tail units
XM9B stage2_drain vbias vss vss sky130_fd_pr__nfet_01v8 w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit of XM5A
XM10 latch_in amp_en stage2_drain vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit of XM6A

* enable inverse
XM11 sa_en_n sa_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM12 sa_en_n sa_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* latch input, inverting and open while sa_en is high
XM13 pass_p latch_in vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM14 hold   sa_en_n  pass_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM15 hold   sa_en    pass_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM16 pass_n latch_in vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reset gate
XM17 hold_n    hold  vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM18 hold_n    rst_n vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM19 hold_n    hold  reset_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM20 reset_mid rst_n vss       vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* keeper, closed while sa_en is low
XM21 keep_p hold_n  vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM22 hold   sa_en   keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM23 hold   sa_en_n keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM24 keep_n hold_n  vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output driver
XM25 q hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ buf_2 input and 10 fF
XM26 q hold_n vss vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends fessa_sa
