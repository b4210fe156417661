fessa rowdec bench
* ----------------------------------------------------------------------------
* rowdec.sp  row change then enable pulse on the row decoder
* ----------------------------------------------------------------------------

.include ../cells/fessa_rowdec.spice

* ============================================================================
* Supplies
* ============================================================================

Vdd    vdd    0 {vdd}
Vdrive vdrive 0 {vdd}  $ input drivers apart, so that energy is the decoder's

* ============================================================================
* Inputs
* ============================================================================
* Row 5 is selected first, then every row bit flips to row 10 while wl_en
* is low, which is the glitch case for the unselected rows.

Vrow3   row3_in   0 PWL(0 0      5n 0      5.1n {vdd})
Vrow2   row2_in   0 PWL(0 {vdd}  5n {vdd}  5.1n 0)
Vrow1   row1_in   0 PWL(0 0      5n 0      5.1n {vdd})
Vrow0   row0_in   0 PWL(0 {vdd}  5n {vdd}  5.1n 0)
Venable enable_in 0 PWL(0 0  1.5n 0  1.6n {vdd}  3n {vdd}  3.1n 0  7n 0  7.1n {vdd}  9n {vdd}  9.1n 0)

Xbuffer3      row3_in   0 0 vdrive vdrive row3  sky130_fd_sc_hd__buf_2
Xbuffer2      row2_in   0 0 vdrive vdrive row2  sky130_fd_sc_hd__buf_2
Xbuffer1      row1_in   0 0 vdrive vdrive row1  sky130_fd_sc_hd__buf_2
Xbuffer0      row0_in   0 0 vdrive vdrive row0  sky130_fd_sc_hd__buf_2
Xbuffer_wl_en enable_in 0 0 vdrive vdrive wl_en sky130_fd_sc_hd__buf_2

Crow3  row3  0 15f  $ wire estimate
Crow2  row2  0 15f  $ wire estimate
Crow1  row1  0 15f  $ wire estimate
Crow0  row0  0 15f  $ wire estimate
Cwl_en wl_en 0 15f  $ wire estimate

* ============================================================================
* Decoder and wordlines
* ============================================================================

Xdut row3 row2 row1 row0 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7
+ wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 fessa_rowdec

* 48 um of metal and 32 access gates on each wordline, rounded up
Cwl0  wl0  0 45f  $ wire estimate
Cwl1  wl1  0 45f  $ wire estimate
Cwl2  wl2  0 45f  $ wire estimate
Cwl3  wl3  0 45f  $ wire estimate
Cwl4  wl4  0 45f  $ wire estimate
Cwl5  wl5  0 45f  $ wire estimate
Cwl6  wl6  0 45f  $ wire estimate
Cwl7  wl7  0 45f  $ wire estimate
Cwl8  wl8  0 45f  $ wire estimate
Cwl9  wl9  0 45f  $ wire estimate
Cwl10 wl10 0 45f  $ wire estimate
Cwl11 wl11 0 45f  $ wire estimate
Cwl12 wl12 0 45f  $ wire estimate
Cwl13 wl13 0 45f  $ wire estimate
Cwl14 wl14 0 45f  $ wire estimate
Cwl15 wl15 0 45f  $ wire estimate

* ============================================================================
* Measures
* ============================================================================

.control
save v(wl_en) v(vdd) i(Vdd) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
tran 5p 11n

let supply = v(vdd)[0]
let half   = supply/2

* edges of the second pulse, on row 10
let enable_rise = -1
let enable_fall = -1
let wl10_rise   = -1
let wl10_fall   = -1
meas tran enable_rise when v(wl_en)=$&half rise=2
meas tran enable_fall when v(wl_en)=$&half fall=2
meas tran wl10_rise   when v(wl10)=$&half  rise=1 td=6n
meas tran wl10_fall   when v(wl10)=$&half  fall=1 td=8n

let found = min(min(enable_rise, enable_fall), min(wl10_rise, wl10_fall))
if found lt 0
  echo rowdec bench: an edge was not found
  quit 1
end

* unselected rows, from the row change on
let peak = 0
foreach row 0 1 2 3 4 5 6 7 8 9 11 12 13 14 15
  meas tran row_peak max v(wl$row) from=4.5n to=11n
  let peak = max(peak, row_peak)
end

* row 10 before it is selected
meas tran row_peak max v(wl10) from=4.5n to=6.9n
let peak = max(peak, row_peak)

* row change and one access
meas tran charge integ i(Vdd) from=4.5n to=11n

let wl_rise_ns = 1e9*(wl10_rise - enable_rise)
let wl_fall_ns = 1e9*(wl10_fall - enable_fall)
let glitch_mv  = 1e3*peak
let energy_pj  = -1e12*supply*charge

echo wl_rise_ns = $&wl_rise_ns
echo wl_fall_ns = $&wl_fall_ns
echo glitch_mv = $&glitch_mv
echo energy_pj = $&energy_pj
.endc

.end
