* ----------------------------------------------------------------------------
* fessa_timing.spice  wordline, sense and precharge timing from clk
* ----------------------------------------------------------------------------
* Each delay stage is a slow inverter into a MIM load, squared up by a
* minimum inverter. Only the rising clk edge is delayed, and the falling
* edge resets the stages at about 0.2 ns each through their wider PMOS.

.subckt fessa_timing clk wl_pulse split_tap sae_pulse amp_end pre_n vdd vss

* ============================================================================
* Clock inverter
* ============================================================================

XM1  clk_n clk vss vss sky130_fd_pr__nfet_01v8 w=2.50 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58  $ drives the pre_n pull-up and wordline gate
XM2  clk_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=5.00 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ twice the NMOS

* ============================================================================
* Delay stages
* ============================================================================

* stage 1
XM3  ramp1 clk   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long channel, 0.35 ns into one unit
XM4  ramp1 clk   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ reset
XC1  ramp1 vss sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00                                       $ about 9.5 fF
XM5  tap1  ramp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, restores the edge
XM6  tap1  ramp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ drives the timed edge

* split tap, delayed from tap1 by a stage of its own
XM39 ramp_split tap1       vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.00 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long channel, the wordline's open time
XM40 ramp_split tap1       vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ reset
XM35 split_tap  ramp_split vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as XM5
XM36 split_tap  ramp_split vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 15 fF of control input and wire

* stage 2, sets T2
* T2 moves by about 50 ps at tt for each 1.2 um unit added to or removed
* from ramp2 (XC2 to XC5), and T3 and T4 follow it.
XM7  ramp2 tap1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ sets the tuning step per unit
XM8  ramp2 tap1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ reset
XC2  ramp2 vss sky130_fd_pr__cap_mim_m3_1 w=1.20 l=1.20                                       $ tuning unit, about 3.8 fF
XC3  ramp2 vss sky130_fd_pr__cap_mim_m3_1 w=1.20 l=1.20                                       $ tuning unit
XC4  ramp2 vss sky130_fd_pr__cap_mim_m3_1 w=1.20 l=1.20                                       $ tuning unit
XC5  ramp2 vss sky130_fd_pr__cap_mim_m3_1 w=1.20 l=1.20                                       $ tuning unit
XM9  tap2  ramp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as XM5
XM10 tap2  ramp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as XM6

* stage 3, sets T3 - T2
XM11 ramp3 tap2  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.80 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long channel, sense pulse of 1.0 ns at ff for the drawn slice
XM12 ramp3 tap2  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ reset
XC6  ramp3 vss sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00                                       $ as XC1
XM13 tap3  ramp3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as XM5
XM14 tap3  ramp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as XM6

* stage 4, sets T4 - T3
XM15 ramp4 tap3  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long channel, amp_en margin over sa_en
XM16 ramp4 tap3  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ reset
XC7  ramp4 vss sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00                                       $ as XC1
XM17 tap4  ramp4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as XM5
XM18 tap4  ramp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as XM6

* amplifier end tap, a copy of tap4 that ends amp_en
XM37 amp_end ramp4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as XM5
XM38 amp_end ramp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as XM6

* ============================================================================
* Pulse gates
* ============================================================================

* sae_pulse = tap2 and not tap3
XM19 tap2_n    tap2   vss     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ NOR gate load
XM20 tap2_n    tap2   vdd     vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ twice the NMOS
XM21 sae_mid   tap3   vdd     vdd sky130_fd_pr__pfet_01v8 w=3.00 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ two in series into 15 fF
XM22 sae_pulse tap2_n sae_mid vdd sky130_fd_pr__pfet_01v8 w=3.00 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ last to arrive, next to the output
XM23 sae_pulse tap2_n vss     vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds sae_pulse low at rest
XM24 sae_pulse tap3   vss     vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ ends the sense pulse

* wl_pulse = clk and not tap4
XM25 wl_mid    tap4   vdd     vdd sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sized so that pre_n leads wl_pulse
XM26 wl_pulse  clk_n  wl_mid  vdd sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches XM25
XM27 wl_pulse  clk_n  vss     vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XM23
XM28 wl_pulse  tap4   vss     vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ ends the wordline pulse

* ============================================================================
* Precharge driver
* ============================================================================
* pre_n = clk or tap4, so precharge returns only after clk falls and the
* reset has reached the last stage, whatever the clk high time.

XM29 tap4_n    tap4   vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, not timed
XM30 tap4_n    tap4   vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ twice the NMOS
XM31 pre_n     clk_n  vdd     vdd sky130_fd_pr__pfet_01v8 w=8.00 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 80 fF within 0.1 ns of clk_n
XM32 pre_n     tap4_n vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ only holds pre_n after clk falls
XM33 pre_n     tap4_n pre_mid vss sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ last to arrive, next to the output
XM34 pre_mid   clk_n  vss     vss sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ precharge on within 0.2 ns

.ends fessa_timing
