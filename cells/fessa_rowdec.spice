* ----------------------------------------------------------------------------
* fessa_rowdec.spice  predecoded NAND row decoder with wordline drivers
* ----------------------------------------------------------------------------

* ============================================================================
* Gates
* ============================================================================

.subckt fessa_rowdec_inv in out vdd vss
XM1 out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, settles while wl_en is low
XM2 out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ twice the NMOS for mobility
.ends fessa_rowdec_inv

* The enable sits at the top of the stack, next to the output, because it
* arrives last and then only its own device has to switch.
.subckt fessa_rowdec_nand3 low high enable out vdd vss
XM1 out   enable mid1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ three in series, four times minimum
XM2 mid1  high   mid2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ matches XM1
XM3 mid2  low    vss  vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ matches XM1
XM4 out   enable vdd  vdd sky130_fd_pr__pfet_01v8 w=1.50 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58  $ alone ends the wordline
XM5 out   high   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, rows settle while wl_en is low
XM6 out   low    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ matches XM5
.ends fessa_rowdec_nand3

.subckt fessa_rowdec_predriver in out vdd vss
XM1 out in vss vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ four NAND2 gates and 40 um of wire
XM2 out in vdd vdd sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ rising edge opens the wordline
.ends fessa_rowdec_predriver

.subckt fessa_rowdec_nand2 a b out vdd vss
XM1 out a   mid vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series into the driver gate
XM2 mid b   vss vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches XM1
XM3 out a   vdd vdd sky130_fd_pr__pfet_01v8 w=0.70 l=0.15 ad=0.20 as=0.20 pd=1.98 ps=1.98  $ both turn on as the wordline falls
XM4 out b   vdd vdd sky130_fd_pr__pfet_01v8 w=0.70 l=0.15 ad=0.20 as=0.20 pd=1.98 ps=1.98  $ matches XM3
.ends fessa_rowdec_nand2

.subckt fessa_rowdec_driver in out vdd vss
XM1 out in vss vss sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 35 fF wordline fall
XM2 out in vdd vdd sky130_fd_pr__pfet_01v8 w=4.50 l=0.15 ad=1.31 as=1.31 pd=9.58 ps=9.58  $ 35 fF wordline rise
.ends fessa_rowdec_driver

* ============================================================================
* Row decoder
* ============================================================================

.subckt fessa_rowdec row3 row2 row1 row0 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7
+ wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss

* complements
Xinv0 row0 row0_n vdd vss fessa_rowdec_inv
Xinv1 row1 row1_n vdd vss fessa_rowdec_inv
Xinv2 row2 row2_n vdd vss fessa_rowdec_inv
Xinv3 row3 row3_n vdd vss fessa_rowdec_inv

* predecoder, row1 and row0
Xlow0 row0_n row1_n wl_en low0_n vdd vss fessa_rowdec_nand3
Xlow1 row0   row1_n wl_en low1_n vdd vss fessa_rowdec_nand3
Xlow2 row0_n row1   wl_en low2_n vdd vss fessa_rowdec_nand3
Xlow3 row0   row1   wl_en low3_n vdd vss fessa_rowdec_nand3

Xlow_driver0 low0_n low0 vdd vss fessa_rowdec_predriver
Xlow_driver1 low1_n low1 vdd vss fessa_rowdec_predriver
Xlow_driver2 low2_n low2 vdd vss fessa_rowdec_predriver
Xlow_driver3 low3_n low3 vdd vss fessa_rowdec_predriver

* predecoder, row3 and row2
Xhigh0 row2_n row3_n wl_en high0_n vdd vss fessa_rowdec_nand3
Xhigh1 row2   row3_n wl_en high1_n vdd vss fessa_rowdec_nand3
Xhigh2 row2_n row3   wl_en high2_n vdd vss fessa_rowdec_nand3
Xhigh3 row2   row3   wl_en high3_n vdd vss fessa_rowdec_nand3

Xhigh_driver0 high0_n high0 vdd vss fessa_rowdec_predriver
Xhigh_driver1 high1_n high1 vdd vss fessa_rowdec_predriver
Xhigh_driver2 high2_n high2 vdd vss fessa_rowdec_predriver
Xhigh_driver3 high3_n high3 vdd vss fessa_rowdec_predriver

* predecode lines
Clow0  low0  vss 6f  $ wire estimate
Clow1  low1  vss 6f  $ wire estimate
Clow2  low2  vss 6f  $ wire estimate
Clow3  low3  vss 6f  $ wire estimate
Chigh0 high0 vss 6f  $ wire estimate
Chigh1 high1 vss 6f  $ wire estimate
Chigh2 high2 vss 6f  $ wire estimate
Chigh3 high3 vss 6f  $ wire estimate

* row gates
Xrow0  low0 high0 wl0_n  vdd vss fessa_rowdec_nand2
Xrow1  low1 high0 wl1_n  vdd vss fessa_rowdec_nand2
Xrow2  low2 high0 wl2_n  vdd vss fessa_rowdec_nand2
Xrow3  low3 high0 wl3_n  vdd vss fessa_rowdec_nand2
Xrow4  low0 high1 wl4_n  vdd vss fessa_rowdec_nand2
Xrow5  low1 high1 wl5_n  vdd vss fessa_rowdec_nand2
Xrow6  low2 high1 wl6_n  vdd vss fessa_rowdec_nand2
Xrow7  low3 high1 wl7_n  vdd vss fessa_rowdec_nand2
Xrow8  low0 high2 wl8_n  vdd vss fessa_rowdec_nand2
Xrow9  low1 high2 wl9_n  vdd vss fessa_rowdec_nand2
Xrow10 low2 high2 wl10_n vdd vss fessa_rowdec_nand2
Xrow11 low3 high2 wl11_n vdd vss fessa_rowdec_nand2
Xrow12 low0 high3 wl12_n vdd vss fessa_rowdec_nand2
Xrow13 low1 high3 wl13_n vdd vss fessa_rowdec_nand2
Xrow14 low2 high3 wl14_n vdd vss fessa_rowdec_nand2
Xrow15 low3 high3 wl15_n vdd vss fessa_rowdec_nand2

* wordline drivers
Xdriver0  wl0_n  wl0  vdd vss fessa_rowdec_driver
Xdriver1  wl1_n  wl1  vdd vss fessa_rowdec_driver
Xdriver2  wl2_n  wl2  vdd vss fessa_rowdec_driver
Xdriver3  wl3_n  wl3  vdd vss fessa_rowdec_driver
Xdriver4  wl4_n  wl4  vdd vss fessa_rowdec_driver
Xdriver5  wl5_n  wl5  vdd vss fessa_rowdec_driver
Xdriver6  wl6_n  wl6  vdd vss fessa_rowdec_driver
Xdriver7  wl7_n  wl7  vdd vss fessa_rowdec_driver
Xdriver8  wl8_n  wl8  vdd vss fessa_rowdec_driver
Xdriver9  wl9_n  wl9  vdd vss fessa_rowdec_driver
Xdriver10 wl10_n wl10 vdd vss fessa_rowdec_driver
Xdriver11 wl11_n wl11 vdd vss fessa_rowdec_driver
Xdriver12 wl12_n wl12 vdd vss fessa_rowdec_driver
Xdriver13 wl13_n wl13 vdd vss fessa_rowdec_driver
Xdriver14 wl14_n wl14 vdd vss fessa_rowdec_driver
Xdriver15 wl15_n wl15 vdd vss fessa_rowdec_driver

.ends fessa_rowdec
