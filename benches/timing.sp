fessa timing bench
* ----------------------------------------------------------------------------
* timing.sp  pulse edges, order and energy of the timing chain
* ----------------------------------------------------------------------------

.include ../cells/fessa_timing.spice
.include ../cells/fessa_bias.spice

* ============================================================================
* Supplies
* ============================================================================

Vdd    vdd    0 {vdd}
Vbench vbench 0 {vdd}  $ clock buffer apart, so that energy is the chain's

* ============================================================================
* Clock
* ============================================================================
* Three cycles at 10 ns, and the middle one is measured.

Vclk clk_in 0 PWL(0 0  10n 0  10.1n {vdd}  15n {vdd}  15.1n 0
+                      20n 0  20.1n {vdd}  25n {vdd}  25.1n 0
+                      30n 0  30.1n {vdd}  35n {vdd}  35.1n 0)

Xclk_driver clk_in 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_4
Cclk        clk    0 10f  $ wire estimate

* ============================================================================
* Chain and loads
* ============================================================================

Xdut  clk wl_en vbias wl_pulse split_tap amp_start sae_pulse amp_end pre_n vdd 0 fessa_timing
Xbias vbias vbench 0 fessa_bias

Camp_start amp_start 0 15f  $ control gate inputs and wire
Cwl_pulse  wl_pulse  0 15f  $ control gate inputs and wire
Csae_pulse sae_pulse 0 15f  $ control gate inputs and wire
Csplit_tap split_tap 0 15f  $ control gate inputs and wire
Camp_end   amp_end   0 15f  $ control gate inputs and wire
Cpre_n     pre_n     0 80f  $ 48 precharge gates and wire

* wordline enable of a read, as the control logic forms it
Xwl_gate   split_tap wl_pulse 0 0 vbench vbench wl_gate sky130_fd_sc_hd__and2b_1
Xwl_driver wl_gate            0 0 vbench vbench wl_en   sky130_fd_sc_hd__buf_4
Cwl_en     wl_en     0 60f  $ row decoder inputs and wire

* ============================================================================
* Measures
* ============================================================================

.control
set num_threads=1
save v(clk) v(amp_start) v(wl_pulse) v(wl_en) v(split_tap) v(sae_pulse) v(amp_end) v(pre_n)
+ v(xdut.dummy_wordline) v(vdd) i(Vdd)
tran 5p 40n

let supply = v(vdd)[0]
let half   = supply/2
let start  = 19.5e-9
let stop   = 29.9e-9

* failed measures keep their sentinel and block the figures
let t_clk   = -1
let t_clk_f = -1
let t_pre_r = -1
let t_wl_r  = -1
let t_sae_r = -1
let t_sae_f = -1
let t_wl_f  = -1
let t_pre_f = -1
let t_split_r = -1
let t_amp_end_r = -1
let t_amp_r     = -1
let t_wl_en_f   = -1
meas tran t_clk   when v(clk)=$&half       rise=1 td=$&start
meas tran t_clk_f when v(clk)=$&half       fall=1 td=$&start
meas tran t_pre_r when v(pre_n)=$&half     rise=1 td=$&start
meas tran t_wl_r  when v(wl_pulse)=$&half  rise=1 td=$&start
meas tran t_sae_r when v(sae_pulse)=$&half rise=1 td=$&start
meas tran t_sae_f when v(sae_pulse)=$&half fall=1 td=$&start
meas tran t_wl_f  when v(wl_pulse)=$&half  fall=1 td=$&start
meas tran t_pre_f when v(pre_n)=$&half     fall=1 td=$&start
meas tran t_split_r   when v(split_tap)=$&half rise=1 td=$&start
meas tran t_amp_end_r when v(amp_end)=$&half   rise=1 td=$&start
meas tran t_amp_r     when v(amp_start)=$&half rise=1 td=$&start
meas tran t_wl_en_f   when v(wl_en)=$&half     fall=1 td=$&start

let found = min(min(t_clk, t_clk_f), min(t_pre_r, t_pre_f))
let found = min(found, min(min(t_wl_r, t_wl_f), min(t_sae_r, t_sae_f)))
let found = min(found, min(t_split_r, t_amp_end_r))
let found = min(found, min(t_amp_r, t_wl_en_f))
if found lt 0
  echo timing bench: an edge was not found
  quit 1
end

* glitches, away from the intended edges
let guard      = 0.2e-9
let wl_before  = t_clk
let wl_after   = t_wl_f + guard
let sae_before = t_sae_r - guard
let sae_after  = t_sae_f + guard
let pre_high   = t_pre_r + 2.5*guard
let pre_fall   = t_pre_f - guard
let pre_low    = t_pre_f + 2.5*guard
meas tran wl_early   max v(wl_pulse)  from=$&start    to=$&wl_before
meas tran wl_late    max v(wl_pulse)  from=$&wl_after to=$&stop
meas tran sae_early  max v(sae_pulse) from=$&start     to=$&sae_before
meas tran sae_late   max v(sae_pulse) from=$&sae_after to=$&stop
meas tran pre_droop  min v(pre_n)     from=$&pre_high to=$&pre_fall
meas tran pre_late   max v(pre_n)     from=$&pre_low  to=$&stop

* split_tap held until clk falls, so that the wordline stays closed
let split_high = t_split_r + 2.5*guard
meas tran split_droop min v(split_tap) from=$&split_high to=$&t_clk_f

* far end of the dummy wordline, before wl_en falls and kicks it
meas tran dummy_peak max v(xdut.dummy_wordline) from=$&start to=$&t_wl_en_f

* one cycle of charge from the chain's own supply
let cycle_start = 19.9e-9
meas tran charge integ i(Vdd) from=$&cycle_start to=$&stop

let pre_n_rise_ns        = 1e9*(t_pre_r - t_clk)
let amp_start_rise_ns    = 1e9*(t_amp_r - t_clk)
let amp_start_to_wl_pulse_ns = 1e9*(t_wl_r - t_amp_r)
let wl_pulse_rise_ns     = 1e9*(t_wl_r - t_clk)
let split_tap_rise_ns    = 1e9*(t_split_r - t_clk)
let sae_rise_ns          = 1e9*(t_sae_r - t_clk)
let sae_fall_ns          = 1e9*(t_sae_f - t_clk)
let amp_end_rise_ns      = 1e9*(t_amp_end_r - t_clk)
let sae_to_amp_end_ns    = 1e9*(t_amp_end_r - t_sae_f)
let wl_pulse_fall_ns     = 1e9*(t_wl_f - t_clk)
let pre_n_fall_ns        = 1e9*(t_pre_f - t_clk)
let clk_fall_ns          = 1e9*(t_clk_f - t_clk)
let sae_to_wl_pulse_ns   = 1e9*(t_wl_f - t_sae_f)
let wl_pulse_to_pre_n_ns = 1e9*(t_pre_f - t_wl_f)
let sae_to_pre_n_ns      = 1e9*(t_pre_f - t_sae_f)
let pre_n_to_wl_pulse_ns = 1e9*(t_wl_r - t_pre_r)
let wl_pulse_to_sae_ns   = 1e9*(t_sae_r - t_wl_r)
let sae_width_ns         = 1e9*(t_sae_f - t_sae_r)
let dummy_peak_ratio     = dummy_peak/supply
let energy_pj            = -1e12*supply*charge

* The bench loads take 155 fF of CV2, which is not the chain's own.
let chain_energy_pj = energy_pj - 1e12*155e-15*supply*supply

let glitch = max(wl_early, wl_late)
let glitch = max(glitch, max(sae_early, sae_late))
let glitch = max(glitch, max(supply - pre_droop, pre_late))
let glitch = max(glitch, supply - split_droop)
let glitch_mv = 1e3*glitch

echo pre_n_rise_ns = $&pre_n_rise_ns
echo amp_start_rise_ns = $&amp_start_rise_ns
echo amp_start_to_wl_pulse_ns = $&amp_start_to_wl_pulse_ns
echo wl_pulse_rise_ns = $&wl_pulse_rise_ns
echo split_tap_rise_ns = $&split_tap_rise_ns
echo sae_rise_ns = $&sae_rise_ns
echo sae_fall_ns = $&sae_fall_ns
echo amp_end_rise_ns = $&amp_end_rise_ns
echo sae_to_amp_end_ns = $&sae_to_amp_end_ns
echo wl_pulse_fall_ns = $&wl_pulse_fall_ns
echo pre_n_fall_ns = $&pre_n_fall_ns
echo clk_fall_ns = $&clk_fall_ns
echo sae_to_wl_pulse_ns = $&sae_to_wl_pulse_ns
echo wl_pulse_to_pre_n_ns = $&wl_pulse_to_pre_n_ns
echo sae_to_pre_n_ns = $&sae_to_pre_n_ns
echo pre_n_to_wl_pulse_ns = $&pre_n_to_wl_pulse_ns
echo wl_pulse_to_sae_ns = $&wl_pulse_to_sae_ns
echo sae_width_ns = $&sae_width_ns
echo dummy_peak_ratio = $&dummy_peak_ratio
echo glitch_mv = $&glitch_mv
echo energy_pj = $&energy_pj
echo chain_energy_pj = $&chain_energy_pj
.endc

.end
