* ----------------------------------------------------------------------------
* fessa_precharge.spice  bitline precharge and equalize to vpre
* ----------------------------------------------------------------------------
* The PMOS are lvt in an n-well tied to vpre. Their source sits at the well
* potential, so there is no body effect at the 1.2 V rail, and their junctions
* stay reverse-biased whichever rail comes up first.

.subckt fessa_precharge bl blb pre_n vpre

XM1 bl  pre_n vpre vpre sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum lvt, pre_n load is 48 such gates
XM2 blb pre_n vpre vpre sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ matches XM1
XM3 bl  pre_n blb  vpre sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ equalize, removes the write residue

.ends fessa_precharge
