* ----------------------------------------------------------------------------
* fessa_writedrv.spice  data-line pull-downs for writes
* ----------------------------------------------------------------------------
* wdata high pulls dlb low, so the cell stores 1 on its bl side.

.subckt fessa_writedrv dl dlb wdata wd_en vdd vss

* data inverse
XM1 wdata_n wdata vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ drives two stack gates
XM2 wdata_n wdata vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum

* pull-down stacks
XM3 dl   wdata_n pull vss sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ discharges bitline and data line, 41 fF, in about 0.2 ns
XM4 pull wd_en   vss  vss sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ as XM3
XM5 dlb  wdata   pullb vss sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ as XM3
XM6 pullb wd_en  vss  vss sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ as XM3

.ends fessa_writedrv
