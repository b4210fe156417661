* ----------------------------------------------------------------------------
* fessa_bitcell.spice  six-transistor storage cell
* ----------------------------------------------------------------------------
* q sits on the bl side, so a cell holding 1 keeps bl high on a read.
* Bitlines rest at 1.2 V, not at vdd, which eases the read disturb on q and
* qb and lets the pull-down keep a plain beta ratio of 2.

.subckt fessa_bitcell bl blb wl vdd vss

* access
XM1 bl  wl q   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71  $ minimum, sets the beta ratio with the pull-down
XM2 blb wl qb  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71  $ matches XM1

* pull-down
XM3 q   qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.12 pd=1.13 ps=1.13  $ twice the access width, read stability
XM4 qb  q  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.12 pd=1.13 ps=1.13  $ matches XM3

* pull-up
XM5 q   qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71  $ minimum, weak against the access device on a write
XM6 qb  q  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71  $ matches XM5

.ends fessa_bitcell
