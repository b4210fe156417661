fessa amplifier noise bench
* ----------------------------------------------------------------------------
* noise.sp  input-referred noise of the first stage at balance
* ----------------------------------------------------------------------------

.include ../cells/fessa_slice.spice
.include ../cells/fessa_bias.spice

* slice and bias
Xslice bl0 blb0 bl1 blb1 pre_n col col_n wdata wd_en amp_en sa_en rst_n vbias q vpre vdd vss fessa_slice
Xbias  vbias vdd vss fessa_bias
Cq     q 0 12f

* supplies
Vdd  vdd  0 {vdd}
Vss  vss  0 0
Vpre vpre 0 {vpre}

* precharge off, column 0 selected, write off, latch open
Vpre_n  pre_n  0 {vdd}
Vcol    col    0 0
Vcol_n  col_n  0 {vdd}
Vwdata  wdata  0 0
Vwd_en  wd_en  0 0
Vamp_en amp_en 0 {vdd}
Vsa_en  sa_en  0 {vdd}
Vrst_n  rst_n  0 {vdd}

* bitlines about the rail, bl0 - blb0 = v(split)
Vsplit split 0 0 ac 1
Ebl0   bl0   vpre split 0  0.5
Eblb0  blb0  vpre split 0 -0.5
Vbl1   bl1   0 {vpre}
Vblb1  blb1  0 {vpre}

.control
set num_threads=1

* ============================================================================
* Balance
* ============================================================================
* The systematic offset differs by corner, so the split is set where stage1
* meets the mirror node before the small-signal runs.

dc Vsplit -0.02 0.02 1e-4
let difference = v(xslice.xsa.stage1) - v(xslice.xsa.mirror)
meas dc balance_v when difference=0 cross=1
alter Vsplit dc = $&balance_v
let balance_mv = 1e3 * balance_v
set balance_mv = "$&balance_mv"

* ============================================================================
* Gain
* ============================================================================

ac dec 20 1 10g
let gain     = mag(v(xslice.xsa.stage1) - v(xslice.xsa.mirror))
let gain_low = gain[0]
let gain_3db = gain_low / sqrt(2)
meas ac band_hz when gain=$&gain_3db fall=1
let band_mhz = 1e-6 * band_hz
set gain_low = "$&gain_low"
set band_mhz = "$&band_mhz"

* ============================================================================
* Noise
* ============================================================================
* The summary count of 1 keeps every generator's integrated output noise.
* generators.txt lists them, to check that none is negative or nan.

noise v(xslice.xsa.stage1, xslice.xsa.mirror) Vsplit dec 20 1 10g 1
print all > generators.txt

* own band, 1 Hz to 10 GHz at the output, referred by the low-frequency gain
let output_uv               = 1e6 * onoise_total
let input_uv                = output_uv / $gain_low
let stationary_six_sigma_mv = 6e-3 * input_uv

* bias resistor, both pieces of the kit's res_high_po
let resistor_v2        = onoise_total_r.xbias.xr1.x0.rbody ^ 2 + onoise_total_r.xbias.xr1.x0.rhead ^ 2
let resistor_uv        = 1e6 * sqrt(resistor_v2)
let resistor_share_ppm = 1e6 * resistor_v2 / onoise_total ^ 2
set output_uv               = "$&output_uv"
set input_uv                = "$&input_uv"
set stationary_six_sigma_mv = "$&stationary_six_sigma_mv"
set resistor_uv             = "$&resistor_uv"
set resistor_share_ppm      = "$&resistor_share_ppm"

* ============================================================================
* Decision window
* ============================================================================
* The first stage integrates its noise only from sa_en to the decision, far
* shorter than its 1/(2 pi band) time constant, so its white noise reaches
* the input over a band of 1/(2 window). Input noise below 1 MHz is added
* whole as slow offset. The window is sa_en to q at tt in the read waveform
* bench, 0.42 to 0.52 ns, rounded down.

setplot noise1
let window   = 0.4e-9
let floor_nv = 1e9 * vecmin(inoise_spectrum)
let slow_v2  = 0
let index    = 0
while frequency[index + 1] <= 1e6
  let step    = real(frequency[index + 1] - frequency[index])
  let slow_v2 = slow_v2 + 0.5 * step * (inoise_spectrum[index] ^ 2 + inoise_spectrum[index + 1] ^ 2)
  let index   = index + 1
end
let window_uv           = 1e6 * sqrt(slow_v2 + (1e-9 * floor_nv) ^ 2 / (2 * window))
let window_six_sigma_mv = 6e-3 * window_uv

echo "balance_split_mv = $balance_mv"
echo "gain_low = $gain_low"
echo "band_mhz = $band_mhz"
echo "output_noise_uv = $output_uv"
echo "input_noise_uv = $input_uv"
echo "input_floor_nv = $&floor_nv"
echo "input_noise_window_uv = $&window_uv"
echo "resistor_noise_uv = $resistor_uv"
echo "resistor_share_ppm = $resistor_share_ppm"
echo "noise_six_sigma_mv = $stationary_six_sigma_mv"
echo "noise_window_six_sigma_mv = $&window_six_sigma_mv"
.endc

.end
