* ----------------------------------------------------------------------------
* fessa_timing.spice  tracked wordline, sense and precharge timing
* ----------------------------------------------------------------------------

.subckt fessa_timing clk wl_en vbias wl_pulse split_tap amp_start sae_pulse amp_end pre_n vdd vss

* ============================================================================
* Clock inverter
* ============================================================================

XM1  clk_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ pre_n pull-up and two gates
XM2  clk_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ twice the NMOS

* ============================================================================
* Amplifier start
* ============================================================================

XM3  amp_start clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, falls with clk
XM4  amp_start clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 15 fF of control input

* ============================================================================
* Wordline pulse
* ============================================================================

* start, after amp_start
XM5  wordline_ramp    clk            vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.50 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long channel, amp_start lead at ff
XM6  wordline_ramp    clk            vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ reset
XM7  wordline_start   wordline_ramp  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, restores the edge
XM8  wordline_start   wordline_ramp  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ twice the NMOS
XM9  wordline_start_n wordline_start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XM10 wordline_start_n wordline_start vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ drives the NOR gate

* wl_pulse = wordline_start and not amp_end
XM11 wl_middle wordline_start_n vdd       vdd sky130_fd_pr__pfet_01v8 w=1.50 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ two in series into 15 fF
XM12 wl_pulse  amp_end          wl_middle vdd sky130_fd_pr__pfet_01v8 w=1.50 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ matches XM11
XM13 wl_pulse  wordline_start_n vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ closes at clk fall, not timed
XM14 wl_pulse  amp_end          vss       vss sky130_fd_pr__nfet_01v8 w=0.70 l=0.15 ad=0.20 as=0.20 pd=1.98 ps=1.98  $ ends a write's wordline

* ============================================================================
* Dummy wordline
* ============================================================================
* A metal wordline has no resistance to speak of, so the far end of the
* dummy is the driver's output node.

XM15 dummy_row_n    wl_en       vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, the decoder's inversion
XM16 dummy_row_n    wl_en       vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, light on wl_en
XM17 dummy_wordline dummy_row_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ an eighth of the row driver, rounded up
XM18 dummy_wordline dummy_row_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.56 l=0.15 ad=0.16 as=0.16 pd=1.70 ps=1.70  $ an eighth of 4.50

* wordline load, an eighth of 35 fF with the stack's own access gate
XM19 vss dummy_wordline vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71  $ access gate of a cell
XM20 vss dummy_wordline vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71  $ access gate of a cell
XM21 vss dummy_wordline vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71  $ access gate of a cell
Cdummy_wordline dummy_wordline vss 0.9f  $ wire estimate, an eighth of 48 um of metal 2

* ============================================================================
* Split tap
* ============================================================================
* The keeper holds split_tap high once it has risen. On a read wl_en falls
* with split_tap and the dummy closes, so without it split_ramp would stop
* near the threshold and the wordline could reopen.

XM22 split_ramp split_tap      split_hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeper, minimum
XM23 split_hold clk            vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeper off before the precharge
XM24 split_ramp clk            vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ precharge while clk is low
XM25 split_ramp dummy_wordline split_cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.71 ps=0.71  $ bitcell access device
XM26 split_cell vdd            vss        vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.12 pd=1.13 ps=1.13  $ bitcell pull-down, gate at vdd
XC1  split_ramp vss sky130_fd_pr__cap_mim_m3_1 w=1.00 l=1.00                                                            $ sets the read wordline's open time
XM27 split_tap  split_ramp     vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, squares the ramp
XM28 split_tap  split_ramp     vdd        vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ fast edge, it closes the wordline

* ============================================================================
* Sense pulse
* ============================================================================

* start, two gates after split_tap for the mux lag
XM29 sense_start_n split_tap     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ doubled length, split time at ff
XM30 sense_start_n split_tap     vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ twice the NMOS
XM31 sense_start   sense_start_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XM32 sense_start   sense_start_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ twice the NMOS

* width, from two copies of the amplifier's tail unit
XM33 sense_ramp sense_start vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ reset
XM34 sense_ramp sense_start sense_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ enable in the drain
XM35 sense_tail vbias       vss        vss sky130_fd_pr__nfet_01v8 w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tail unit of the amplifier
XM36 sense_tail vbias       vss        vss sky130_fd_pr__nfet_01v8 w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ second unit, halves the MIM
XC2  sense_ramp vss sky130_fd_pr__cap_mim_m3_1 w=3.00 l=3.00                                                           $ sets sae_width
XM37 sense_end  sense_ramp  vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, squares the ramp
XM38 sense_end  sense_ramp  vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ twice the NMOS

* sae_pulse = sense_start and not sense_end
XM39 sae_middle sense_end     vdd        vdd sky130_fd_pr__pfet_01v8 w=2.50 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58  $ two in series into 15 fF
XM40 sae_pulse  sense_start_n sae_middle vdd sky130_fd_pr__pfet_01v8 w=2.50 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58  $ last to arrive, next to the output
XM41 sae_pulse  sense_start_n vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ holds sae_pulse low at rest
XM42 sae_pulse  sense_end     vss        vss sky130_fd_pr__nfet_01v8 w=0.70 l=0.15 ad=0.20 as=0.20 pd=1.98 ps=1.98  $ ends the sense pulse

* ============================================================================
* Amplifier end
* ============================================================================
* sense_done rises only once sae_pulse is low, so amp_end follows the fall
* of sae_pulse itself and not a second path from sense_end.

XM43 sense_end_n sense_end   vss         vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XM44 sense_end_n sense_end   vdd         vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ twice the NMOS
XM45 done_middle sae_pulse   vdd         vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ two in series, not timed
XM46 sense_done  sense_end_n done_middle vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ matches XM45
XM47 sense_done  sae_pulse   vss         vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XM48 sense_done  sense_end_n vss         vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum

XM49 amp_ramp sense_done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long channel, amp_end after sae_pulse at ff
XM50 amp_ramp sense_done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ reset
XC3  amp_ramp vss sky130_fd_pr__cap_mim_m3_1 w=1.00 l=1.00                                                $ sets sae_pulse fall to amp_end
XM51 amp_end  amp_ramp   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, squares the ramp
XM52 amp_end  amp_ramp   vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10  $ 15 fF of control input and three gates

* ============================================================================
* Precharge driver
* ============================================================================
* pre_n = clk or amp_end, so precharge returns only after clk falls and the
* reset has reached the last stage, whatever the clk high time.

XM53 amp_end_n amp_end   vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, not timed
XM54 amp_end_n amp_end   vdd     vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ starts the precharge, slow PMOS at fs
XM55 pre_n     clk_n     vdd     vdd sky130_fd_pr__pfet_01v8 w=3.00 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 80 fF well before wl_pulse rises
XM56 pre_n     amp_end_n vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ only holds pre_n after clk falls
XM57 pre_n     amp_end_n pre_mid vss sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ last to arrive, next to the output
XM58 pre_mid   clk_n     vss     vss sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ precharge on within 0.2 ns

.ends fessa_timing
