fessa read waveforms
* ----------------------------------------------------------------------------
* waves.sp  far-slice read waveforms for the datasheet plot
* ----------------------------------------------------------------------------

.include harness.inc
.include array_init.inc

.options klu

* stimulus of the read bench up to the read of ones at 100 ns
* These lines are copied from read.sp, which tools/benches.py writes. Copy
* them again whenever `make benches` changes its stimulus.
Vrst_n rst_n_in 0 PWL(0 0 2n 0 2.1n {vdd})
Vclk clk_in 0 PWL(0 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0 30n 0 30.1n {vdd} 35n {vdd} 35.1n 0 40n 0 40.1n {vdd} 45n {vdd} 45.1n 0 50n 0 50.1n {vdd} 55n {vdd} 55.1n 0 60n 0 60.1n {vdd} 65n {vdd} 65.1n 0 70n 0 70.1n {vdd} 75n {vdd} 75.1n 0 80n 0 80.1n {vdd} 85n {vdd} 85.1n 0 90n 0 90.1n {vdd} 95n {vdd} 95.1n 0 100n 0 100.1n {vdd} 105n {vdd} 105.1n 0 110n 0 110.1n {vdd} 115n {vdd} 115.1n 0 120n 0 120.1n {vdd} 125n {vdd} 125.1n 0 130n 0 130.1n {vdd} 135n {vdd} 135.1n 0 140n 0 140.1n {vdd} 145n {vdd} 145.1n 0 150n 0 150.1n {vdd} 155n {vdd} 155.1n 0 160n 0 160.1n {vdd} 165n {vdd} 165.1n 0)
Vcs cs_in 0 PWL(0 0 6n 0 6.1n {vdd} 116n {vdd} 116.1n 0 156n 0 156.1n {vdd})
Vwe we_in 0 PWL(0 0 16n 0 16.1n {vdd} 46n {vdd} 46.1n 0 66n 0 66.1n {vdd} 86n {vdd} 86.1n 0 106n 0 106.1n {vdd} 116n {vdd} 116.1n 0)
Va0 a0_in 0 PWL(0 0 26n 0 26.1n {vdd} 46n {vdd} 46.1n 0 56n 0 56.1n {vdd} 66n {vdd} 66.1n 0 76n 0 76.1n {vdd} 86n {vdd} 86.1n 0 96n 0 96.1n {vdd} 106n {vdd} 106.1n 0)
Va1 a1_in 0 PWL(0 0 6n 0 6.1n {vdd} 16n {vdd} 16.1n 0 26n 0 26.1n {vdd} 46n {vdd} 46.1n 0 56n 0 56.1n {vdd} 66n {vdd} 66.1n 0 76n 0 76.1n {vdd} 86n {vdd} 86.1n 0 96n 0 96.1n {vdd})
Va2 a2_in 0 PWL(0 0 6n 0 6.1n {vdd} 16n {vdd} 16.1n 0 26n 0 26.1n {vdd} 46n {vdd} 46.1n 0 56n 0 56.1n {vdd} 66n {vdd} 66.1n 0 76n 0 76.1n {vdd} 86n {vdd} 86.1n 0 96n 0 96.1n {vdd})
Va3 a3_in 0 PWL(0 0 6n 0 6.1n {vdd} 16n {vdd} 16.1n 0 26n 0 26.1n {vdd} 46n {vdd} 46.1n 0 56n 0 56.1n {vdd} 66n {vdd} 66.1n 0 76n 0 76.1n {vdd} 86n {vdd} 86.1n 0 96n 0 96.1n {vdd})
Va4 a4_in 0 PWL(0 0 6n 0 6.1n {vdd} 16n {vdd} 16.1n 0 26n 0 26.1n {vdd} 46n {vdd} 46.1n 0 56n 0 56.1n {vdd} 66n {vdd} 66.1n 0 76n 0 76.1n {vdd} 86n {vdd} 86.1n 0 96n 0 96.1n {vdd})
Vd0 d0_in 0 PWL(0 0 16n 0 16.1n {vdd} 36n {vdd} 36.1n 0 76n 0 76.1n {vdd} 106n {vdd} 106.1n 0)
Vd1 d1_in 0 PWL(0 0 16n 0 16.1n {vdd} 36n {vdd} 36.1n 0 76n 0 76.1n {vdd} 106n {vdd} 106.1n 0)
Vd2 d2_in 0 PWL(0 0 16n 0 16.1n {vdd} 36n {vdd} 36.1n 0 76n 0 76.1n {vdd} 106n {vdd} 106.1n 0)
Vd3 d3_in 0 PWL(0 0 16n 0 16.1n {vdd} 36n {vdd} 36.1n 0 76n 0 76.1n {vdd} 106n {vdd} 106.1n 0)
Vd4 d4_in 0 PWL(0 0 16n 0 16.1n {vdd} 36n {vdd} 36.1n 0 76n 0 76.1n {vdd} 106n {vdd} 106.1n 0)
Vd5 d5_in 0 PWL(0 0 16n 0 16.1n {vdd} 36n {vdd} 36.1n 0 76n 0 76.1n {vdd} 106n {vdd} 106.1n 0)
Vd6 d6_in 0 PWL(0 0 16n 0 16.1n {vdd} 36n {vdd} 36.1n 0 76n 0 76.1n {vdd} 106n {vdd} 106.1n 0)
Vd7 d7_in 0 PWL(0 0 16n 0 16.1n {vdd} 36n {vdd} 36.1n 0 76n 0 76.1n {vdd} 106n {vdd} 106.1n 0)

* The drawn slice is flat, so its latch input is xsa_latch_in, which signoff
* does not rename inside .control or under xmacro.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) v(xmacro.sa_en) v(xmacro.xslice7.dl) v(xmacro.xslice7.dlb) v(xmacro.xslice7.xsa_latch_in) v(q7)
tran 20p 110n
wrdata waves.txt v(clk) v(xmacro.sa_en) v(xmacro.xslice7.dl) v(xmacro.xslice7.dlb) v(xmacro.xslice7.xsa_latch_in) v(q7)

* access of bit 7, as in the read bench
let half = 0.5 * v(vdd)[0]
let low  = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]
meas tran clock_zeros when v(clk)=$&half rise=1 td=59n
meas tran q_zeros     when v(q7)=$&low fall=1 td=59n
meas tran clock_ones  when v(clk)=$&half rise=1 td=99n
meas tran q_ones      when v(q7)=$&high rise=1 td=99n
let access_zeros = 1e9 * (q_zeros - clock_zeros)
let access_ones  = 1e9 * (q_ones - clock_ones)
echo "access_zeros_ns = $&access_zeros"
echo "access_ones_ns = $&access_ones"
quit
.endc

.end
