* ----------------------------------------------------------------------------
* garbled.spice  stand-in slice cut off mid-line
* ----------------------------------------------------------------------------

.subckt fessa_slice bl0 blb0 bl1 blb1 pre_n col col_n wdata wd_en amp_en sa_en rst_n vbias q vpre vdd vss
XM1   mirror  bl0     tail  vss sky130_fd_pr__nfet_01v8     w=2.00 l=1.00 ad=0.58 as=0.
XM2   stage1  blb0    tail  vss sky130_fd_pr__nfet_01v8     w=2.00 l=(1.00 ad=0.58
