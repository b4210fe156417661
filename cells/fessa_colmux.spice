* ----------------------------------------------------------------------------
* fessa_colmux.spice  2:1 transmission-gate column select
* ----------------------------------------------------------------------------
* Column 0 is selected while col is low. Near the 1.2 V rail the NMOS is off,
* so the lvt PMOS alone carries the read signal and the NMOS passes the write
* zero. The PMOS wells are tied to vpre to keep the body effect away.

.subckt fessa_colmux bl0 blb0 bl1 blb1 col col_n dl dlb vpre vss

* column 0
XM1 dl  col   bl0  vpre sky130_fd_pr__pfet_01v8_lvt w=1.00 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ read path, about 10 kohm at tt, the split is several times the need
XM2 dlb col   blb0 vpre sky130_fd_pr__pfet_01v8_lvt w=1.00 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches XM1
XM3 dl  col_n bl0  vss  sky130_fd_pr__nfet_01v8     w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.94 ps=1.94  $ write zero
XM4 dlb col_n blb0 vss  sky130_fd_pr__nfet_01v8     w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.94 ps=1.94  $ matches XM3

* column 1
XM5 dl  col_n bl1  vpre sky130_fd_pr__pfet_01v8_lvt w=1.00 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XM1
XM6 dlb col_n blb1 vpre sky130_fd_pr__pfet_01v8_lvt w=1.00 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XM1
XM7 dl  col   bl1  vss  sky130_fd_pr__nfet_01v8     w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.94 ps=1.94  $ as XM3
XM8 dlb col   blb1 vss  sky130_fd_pr__nfet_01v8     w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.94 ps=1.94  $ as XM3

.ends fessa_colmux
