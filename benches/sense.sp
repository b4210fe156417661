fessa sense bench
* ----------------------------------------------------------------------------
* sense.sp  slice decisions from the budget's split
* ----------------------------------------------------------------------------

.include ../cells/fessa_slice.spice
.include ../cells/fessa_bias.spice
.include ../cells/fessa_timing.spice

* ============================================================================
* Supplies
* ============================================================================

Vdd    vdd         0 {vdd}
Vbench vbench      0 {vdd}  $ drivers and bitline sources apart
Vpre   vpre_source 0 {vpre}
Rpre   vpre_source vpre 5

* ============================================================================
* Clock, reset and chain
* ============================================================================
* Four reads at 10 ns from the edge at 10 ns. The enables are gated from the
* chain's taps by kit cells as the control logic gates them on a read.

Vclk clk_in 0 PULSE(0 {vdd} 10n 0.1n 0.1n 4.9n 10n)
Vrst rst_in 0 PWL(0 0 2n 0 2.1n {vdd})

Xclk_driver clk_in 0 0 vbench vbench clk   sky130_fd_sc_hd__clkbuf_4
Xrst_driver rst_in 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2

Xtiming clk wl_en vbias wl_pulse split_tap amp_start sae_pulse amp_end pre_n vbench 0 fessa_timing

Xwl_gate    split_tap wl_pulse  0 0 vbench vbench wl_gate  sky130_fd_sc_hd__and2b_1
Xwl_driver  wl_gate             0 0 vbench vbench wl_en    sky130_fd_sc_hd__buf_4
Xamp_gate   amp_end   amp_start 0 0 vbench vbench amp_gate sky130_fd_sc_hd__and2b_1
Xamp_driver amp_gate            0 0 vbench vbench amp_en   sky130_fd_sc_hd__buf_2
Xsae_driver sae_pulse           0 0 vbench vbench sa_en    sky130_fd_sc_hd__buf_2
Cwl_en      wl_en     0 60f  $ row decoder and wire
Cpre_n      pre_n     0 60f  $ the other seven slices and wire
Cwl_pulse   wl_pulse  0 15f  $ control gate inputs and wire
Csplit_tap  split_tap 0 15f  $ control gate inputs and wire
Camp_start  amp_start 0 15f  $ control gate inputs and wire
Camp_end    amp_end   0 15f  $ control gate inputs and wire

* ============================================================================
* Bitlines
* ============================================================================
* Each selected bitline is a 16 fF line fed through 3 kohm from a source that
* holds the rail and moves by half the split while wl_pulse is high, from
* before wl_en rises to amp_end, as a floating bitline keeps its split after
* the wordline closes. The pair sees the split through the real mux. The
* sign alternates, so each decision follows the opposite one. The split is
* the need of the error budget, 54 mV, and the deck prints what reaches dl
* and dlb.

.param split = 54m
Vsign sign 0 PWL(0 1  15.5n 1  15.6n -1  25.5n -1  25.6n 1  35.5n 1  35.6n -1)
Bbl0  bl0_source  0 V = v(vpre_source) + 0.5*split*v(sign)*v(wl_pulse)/{vdd}
Bblb0 blb0_source 0 V = v(vpre_source) - 0.5*split*v(sign)*v(wl_pulse)/{vdd}
Rbl0  bl0_source  bl0  3k
Rblb0 blb0_source blb0 3k
Cbl0  bl0  0 16f
Cblb0 blb0 0 16f
Rbl1  vpre_source bl1  3k
Rblb1 vpre_source blb1 3k
Cbl1  bl1  0 16f
Cblb1 blb1 0 16f

* ============================================================================
* Slice
* ============================================================================
* Column 0 selected, write driver off.

Xbias  vbias vdd 0 fessa_bias
Xslice bl0 blb0 bl1 blb1 pre_n 0 vdd 0 0 amp_en sa_en rst_n vbias q vpre vdd 0 fessa_slice
Xq_load q 0 0 vbench vbench q_sink sky130_fd_sc_hd__buf_2
Cq      q 0 10f

.control
set num_threads=1
save v(q) v(sa_en) v(xslice.dl) v(xslice.dlb) v(vdd) i(Vdd)
tran 10p 50n

let supply = v(vdd)[0]
let half   = supply/2
let split_at_sense = v(xslice.dl) - v(xslice.dlb)
let correct = 0
let margin  = 1
let smallest_split = 1
let smallest_ratio = 100

* decisions
* q must have settled on the right side of half supply by the time sa_en
* falls, and the margin is the time from its crossing to that fall.
let k = 1
repeat 4
  let t_rise = 0
  let t_fall = 0
  meas tran t_rise when v(sa_en)=$&half rise=$&k
  meas tran t_fall when v(sa_en)=$&half fall=$&k
  meas tran q_read find v(q) at=$&t_fall
  meas tran split_now find split_at_sense at=$&t_rise
  let expected = (k % 2 eq 1)
  let right = (q_read gt half) eq expected
  let correct = correct + right
  let t_cross = t_rise
  if expected
    meas tran t_cross when v(q)=$&half rise=1 td=$&t_rise
  else
    meas tran t_cross when v(q)=$&half fall=1 td=$&t_rise
  end
  let this_margin = -1
  let this_ratio  = 0
  if right
    let this_margin = (t_fall - t_cross)*1e9
    let this_ratio  = (t_fall - t_rise)/(t_cross - t_rise)
  end
  echo pulse_over_decision_$&k = $&this_ratio
  let smallest_ratio = min(smallest_ratio, this_ratio)
  let margin = min(margin, this_margin)
  let smallest_split = min(smallest_split, abs(split_now))
  let k = k + 1
end

* slice and bias energy over the third read
meas tran charge integ i(Vdd) from=30n to=40n
let energy_fj = -1e15*supply*charge
let split_mv = 1e3*smallest_split
let decision_margin_ns = margin
let correct_decisions = correct
let pulse_over_decision = smallest_ratio
print correct_decisions decision_margin_ns split_mv energy_fj pulse_over_decision
.endc

.end
