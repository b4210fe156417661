* ----------------------------------------------------------------------------
* harness.inc  supplies, drivers and loads around the macro
* ----------------------------------------------------------------------------

.include ../cells/fessa_macro.spice

* supplies
Vdd    vdd         0 {vdd}
Vbench vbench      0 {vdd}  $ drivers and loads apart, so that energy is the macro's
Vpre   vpre_source 0 {vpre}
Rpre   vpre_source vpre 5

* clock and reset drivers
Xclk_driver   clk_in   0 0 vbench vbench clk   sky130_fd_sc_hd__clkbuf_4
Xrst_driver   rst_n_in 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2

* control and address drivers
Xcs_driver    cs_in    0 0 vbench vbench cs    sky130_fd_sc_hd__buf_2
Xwe_driver    we_in    0 0 vbench vbench we    sky130_fd_sc_hd__buf_2
Xa4_driver    a4_in    0 0 vbench vbench a4    sky130_fd_sc_hd__buf_2
Xa3_driver    a3_in    0 0 vbench vbench a3    sky130_fd_sc_hd__buf_2
Xa2_driver    a2_in    0 0 vbench vbench a2    sky130_fd_sc_hd__buf_2
Xa1_driver    a1_in    0 0 vbench vbench a1    sky130_fd_sc_hd__buf_2
Xa0_driver    a0_in    0 0 vbench vbench a0    sky130_fd_sc_hd__buf_2

* data drivers
Xd7_driver    d7_in    0 0 vbench vbench d7    sky130_fd_sc_hd__buf_2
Xd6_driver    d6_in    0 0 vbench vbench d6    sky130_fd_sc_hd__buf_2
Xd5_driver    d5_in    0 0 vbench vbench d5    sky130_fd_sc_hd__buf_2
Xd4_driver    d4_in    0 0 vbench vbench d4    sky130_fd_sc_hd__buf_2
Xd3_driver    d3_in    0 0 vbench vbench d3    sky130_fd_sc_hd__buf_2
Xd2_driver    d2_in    0 0 vbench vbench d2    sky130_fd_sc_hd__buf_2
Xd1_driver    d1_in    0 0 vbench vbench d1    sky130_fd_sc_hd__buf_2
Xd0_driver    d0_in    0 0 vbench vbench d0    sky130_fd_sc_hd__buf_2

* macro
Xmacro clk rst_n cs we a4 a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 q7 q6 q5 q4 q3 q2 q1 q0 vdd vpre 0 fessa_macro

* output loads
Xq7_load q7 0 0 vbench vbench q7_sink sky130_fd_sc_hd__buf_2
Xq6_load q6 0 0 vbench vbench q6_sink sky130_fd_sc_hd__buf_2
Xq5_load q5 0 0 vbench vbench q5_sink sky130_fd_sc_hd__buf_2
Xq4_load q4 0 0 vbench vbench q4_sink sky130_fd_sc_hd__buf_2
Xq3_load q3 0 0 vbench vbench q3_sink sky130_fd_sc_hd__buf_2
Xq2_load q2 0 0 vbench vbench q2_sink sky130_fd_sc_hd__buf_2
Xq1_load q1 0 0 vbench vbench q1_sink sky130_fd_sc_hd__buf_2
Xq0_load q0 0 0 vbench vbench q0_sink sky130_fd_sc_hd__buf_2
Cq7 q7 0 10f
Cq6 q6 0 10f
Cq5 q5 0 10f
Cq4 q4 0 10f
Cq3 q3 0 10f
Cq2 q2 0 10f
Cq1 q1 0 10f
Cq0 q0 0 10f
